amplifier current slew from idle, sourcing and sinking
.include benches/bias_loads.spice

.param vout=2.05 vstep=0.5

vdd vddh 0 {vdd}
* IB from the bias cell, its other consumers as in the chip
xbias vddh 0 iref ibla ibrs ibwc ibmd1 ibmd2 ibpc bias
xloads ibwc ibmd1 ibmd2 ibpc 0 bias_loads

* envelope step with a 1 ns edge through 50 ohm
venv env 0 pwl(0 {vout/2} 100n {vout/2} 101n {vout/2+vstep} 300n {vout/2+vstep})
renv env inp 50

xla inp fb outla repp repn rff1 rff2 vddh 0 ibla la
vmeter outla out 0
xdiv out fb 0 fbdiv
xrs repp repp repn repn out visns ith vddh 0 ibrs rsense
xstring ith 0 threshold_string
cvisns visns 0 0.3p  ; window comparator input
vrff1 rff1s 0 {vout}
rrff1 rff1s rff1 1  ; on-resistance of a stage
vrff2 rff2s 0 {vout}
rrff2 rff2s rff2 1

* output held near its level by 1 ohm, so the loop asks for far more current than it gets
rhold out hold 1
vhold hold 0 {vout}
cdec out 0 200p

.save i(vmeter)
.tran 0.1n 300n

.control
* slope from 5 to 25 mA, the range that tracking uses
let up = 0
let down = 0
foreach sign 1 -1
  alterparam vstep = $sign * 0.5
  reset
  run
  let ila = i(vmeter) * $sign
  let t1 = 0
  let t2 = 0
  meas tran t1 when ila=5m rise=1 td=100n > /dev/null
  meas tran t2 when ila=25m rise=1 td=100n > /dev/null
  if t2 > t1 and t1 > 100n
    if $sign > 0
      let up = 20m / (t2 - t1) * 1e-6
    else
      let down = 20m / (t2 - t1) * 1e-6
    end
  end
end
if up > 0 and down > 0
  echo "slew_up_ma_ns = $&up"
  echo "slew_down_ma_ns = $&down"
end
.endc
.end

amplifier current slew from idle, sourcing and sinking

.param ib=12u vout=2.05 vstep=0.5

vdd vddh 0 {vdd}
iibla vddh ibla {ib}
iibrs vddh ibrs {ib}

* envelope step with a 1 ns edge through 50 ohm
venv env 0 pwl(0 {vout/2} 100n {vout/2} 101n {vout/2+vstep} 300n {vout/2+vstep})
renv env inp 50

xla inp fb outla repp repn rff1 rff2 vddh 0 ibla la
vmeter outla out 0
xdiv out fb 0 fbdiv
xrs repp repp repn repn out visns vddh 0 ibrs rsense
cvisns visns 0 0.3p  ; window comparator input
vrff1 rff1 0 {vout}
vrff2 rff2 0 {vout}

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

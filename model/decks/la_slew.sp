amplifier current slew and current limits

.param ib=12u vout=2.05 vstep=0.5

vdd vddh 0 {vdd}
iibla vddh ibla {ib}
iibrs vddh ibrs {ib}

* envelope steps up and back down, 1 ns edges through 50 ohm
venv env 0 pwl(0 {vout/2} 100n {vout/2} 101n {vout/2+vstep} 600n {vout/2+vstep} 601n {vout/2-vstep} 1100n {vout/2-vstep})
renv env inp 50

xla inp fb outla repp repn rff1 rff2 vddh 0 ibla la
vmeter outla out 0
xdiv out fb 0 fbdiv
xrs repp repp repn repn out visns vddh 0 ibrs rsense
cvisns visns 0 0.3p  ; window comparator input
vrff1 rff1 0 {vout}
vrff2 rff2 0 {vout}

* output held near its level by 1 ohm, so the loop demands far more than the amplifier can give
rhold out hold 1
vhold hold 0 {vout}
cdec out 0 200p

.save i(vmeter)
.tran 0.1n 1100n

.control
run
let ila = i(vmeter)
let idle = 0
let isrc = 0
let isnk = 0
meas tran idle avg ila from=80n to=100n > /dev/null
meas tran isrc avg ila from=550n to=600n > /dev/null
meas tran isnk avg ila from=1050n to=1100n > /dev/null
let lo_up = idle + 0.2 * (isrc - idle)
let hi_up = idle + 0.8 * (isrc - idle)
let hi_dn = isrc + 0.2 * (isnk - isrc)
let lo_dn = isrc + 0.8 * (isnk - isrc)
let t1 = 0
let t2 = 0
let t3 = 0
let t4 = 0
meas tran t1 when ila=$&lo_up rise=1 td=100n > /dev/null
meas tran t2 when ila=$&hi_up rise=1 td=100n > /dev/null
meas tran t3 when ila=$&hi_dn fall=1 td=600n > /dev/null
meas tran t4 when ila=$&lo_dn fall=1 td=600n > /dev/null
if t2 > t1 and t1 > 100n and t4 > t3 and t3 > 600n
  let slew_up_ma_ns = 0.6 * (isrc - idle) / (t2 - t1) * 1e-6
  let slew_down_ma_ns = 0.6 * (isrc - isnk) / (t4 - t3) * 1e-6
  let source_limit_ma = isrc * 1e3
  let sink_limit_ma = isnk * 1e3
  echo "slew_up_ma_ns = $&slew_up_ma_ns"
  echo "slew_down_ma_ns = $&slew_down_ma_ns"
  echo "source_limit_ma = $&source_limit_ma"
  echo "sink_limit_ma = $&sink_limit_ma"
end
.endc
.end

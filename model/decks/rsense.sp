replica sensor transfer and delay, from amplifier output current to VISNS

.param ib=12u vout=2.05

vdd vddh 0 {vdd}
iibla vddh ibla {ib}
iibrs vddh ibrs {ib}

venv env 0 {vout/2}
renv env inp 50

xla inp fb outla repp repn rff1 rff2 vddh 0 ibla la
vmeter outla out 0
xdiv out fb 0 fbdiv
xrs repp repp repn repn out visns vddh 0 ibrs rsense
cvisns visns 0 0.3p  ; window comparator input
vrff1 rff1 0 {vout}
vrff2 rff2 0 {vout}

* 200 pF and a load current that steps by 10 mA with 1 ns edges
cdec out 0 200p
iload out 0 dc 0 pulse(0 10m 200n 1n 1n 300n 1u)

.save v(visns) i(vmeter)

.control
* static transfer, sourced current positive
dc iload -30m 50m 0.5m
let ila = i(vmeter)
let vis = v(visns)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata rsense_dc.dat ila vis

* delay of the step at half height
tran 0.05n 600n
let ila = i(vmeter)
let i0 = 0
let i1 = 0
let v0 = 0
let v1 = 0
meas tran i0 avg ila from=150n to=200n > /dev/null
meas tran i1 avg ila from=450n to=500n > /dev/null
meas tran v0 avg v(visns) from=150n to=200n > /dev/null
meas tran v1 avg v(visns) from=450n to=500n > /dev/null
let imid = (i0 + i1) / 2
let vmid = (v0 + v1) / 2
let ta = 0
let tb = 0
let tc = 0
let td = 0
meas tran ta when ila=$&imid rise=1 td=200n > /dev/null
meas tran tb when v(visns)=$&vmid rise=1 td=200n > /dev/null
meas tran tc when ila=$&imid fall=1 td=500n > /dev/null
meas tran td when v(visns)=$&vmid fall=1 td=500n > /dev/null
if tb > ta and ta > 200n and td > tc and tc > 500n
  let delay_rise_ns = (tb - ta) * 1e9
  let delay_fall_ns = (td - tc) * 1e9
  echo "delay_rise_ns = $&delay_rise_ns"
  echo "delay_fall_ns = $&delay_fall_ns"
end
.endc
.end

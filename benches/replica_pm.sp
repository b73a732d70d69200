replica_pm: drain loops of the pmos and nmos replicas
.include benches/board.spice

Vdd VDDH 0 {vdd}

* bias cell, with the input device of each other consumer on its outputs
xbias VDDH 0 iref ibla ibrs ibwc ibmd1 ibmd2 ibpc bias
xnwc ibwc ibwc 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58
xnmd1 ibmd1 ibmd1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnmd2 ibmd2 ibmd2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnpc ibpc ibpc 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

Venv env 0 {vout/2}
Rs env inp 50
xla inp fb out repp repn rff1 rff2 VDDH 0 ibla la
xdiv out fb 0 fbdiv
xrs repp repps repn repns out visns VDDH 0 ibrs rsense
Cvis visns 0 0.3p $ window comparator input
* stages off, as when the amplifier carries the load: the switch nodes float on the inductors
xl1 rff1 out phase_inductor
Csw1 rff1 0 2p
xl2 rff2 out phase_inductor
Csw2 rff2 0 2p
Isrc out 0 {isrc}

* probes, sense side on the right
Vprbp repps repp dc 0 ac {vacp}
Iprbp 0 repp dc 0 ac {iacp}
Vprbn repns repn dc 0 ac {vacn}
Iprbn 0 repn dc 0 ac {iacn}

.param vacp=1 iacp=0 vacn=0 iacn=0
.save v(repp) v(repps) v(repn) v(repns) i(vprbp) i(vprbn)

.control
ac dec 40 1 5g
alterparam vacp=0
alterparam iacp=1
reset
ac dec 40 1 5g
alterparam iacp=0
alterparam vacn=1
reset
ac dec 40 1 5g
alterparam vacn=0
alterparam iacn=1
reset
ac dec 40 1 5g

* Middlebrook's double injection for each loop
setplot ac4
let tvp = -ac1.v(repp)/ac1.v(repps)
let tip = (1 + ac2.i(vprbp))/(-ac2.i(vprbp))
let tp = (tvp*tip - 1)/(tvp + tip + 2)
let tvn = -ac3.v(repn)/ac3.v(repns)
let tin = (1 + ac4.i(vprbn))/(-ac4.i(vprbn))
let tn = (tvn*tin - 1)/(tvn + tin + 2)
let tdbp = db(tp)
let tphp = 180/pi*cph(tp)
let tdbn = db(tn)
let tphn = 180/pi*cph(tn)

* put the low-frequency phase of each loop in [-180, 180)
let tphp = tphp - 360*floor((tphp[0] + 180)/360)
let tphn = tphn - 360*floor((tphn[0] + 180)/360)

* first downward unity crossing, interpolated on log frequency
let f = frequency
let n = length(f)
let pmp = 0
let ugfp = 0
let pmn = 0
let ugfn = 0
let k = 1
while k < n
  let k0 = k - 1
  if (ugfp = 0) & (tdbp[k0] ge 0) & (tdbp[k] lt 0)
    let x = tdbp[k0]/(tdbp[k0] - tdbp[k])
    let ugfp = exp(ln(real(f[k0])) + x*(ln(real(f[k])) - ln(real(f[k0]))))/1e6
    let pmp = 180 + tphp[k0] + x*(tphp[k] - tphp[k0])
  end
  if (ugfn = 0) & (tdbn[k0] ge 0) & (tdbn[k] lt 0)
    let x = tdbn[k0]/(tdbn[k0] - tdbn[k])
    let ugfn = exp(ln(real(f[k0])) + x*(ln(real(f[k])) - ln(real(f[k0]))))/1e6
    let pmn = 180 + tphn[k0] + x*(tphn[k] - tphn[k0])
  end
  let k = k + 1
end

* A loop counts only if it is negative at low frequency and crosses unity with a margin between
* 0 and 180 degrees. Otherwise its margin reads -1, so an inverted or open loop fails the row.
let lfp = tphp[0]
let lfn = tphn[0]
if (abs(lfp) gt 20) | (ugfp = 0) | (pmp le 0) | (pmp ge 180)
  let pmp = -1
end
if (abs(lfn) gt 20) | (ugfn = 0) | (pmn le 0) | (pmn ge 180)
  let pmn = -1
end
let pm = pmp
if pmn < pmp
  let pm = pmn
end

echo "pm_deg = $&pm"
echo "pm_p_deg = $&pmp"
echo "pm_n_deg = $&pmn"
echo "ugf_p_mhz = $&ugfp"
echo "ugf_n_mhz = $&ugfn"
echo "lf_phase_p_deg = $&lfp"
echo "lf_phase_n_deg = $&lfn"
.endc
.end

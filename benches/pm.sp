pm: amplifier loop gain, 50 ohm and 200 pF load, and at 200 pF alone
.include benches/board.spice

* supplies and bias currents; each IB source stands in for a bias mirror
Vdd VDDH 0 {vdd}
Ibla VDDH iba 12u
Ibrs VDDH ibra 12u
Iblb VDDH ibb 12u
Ibrb VDDH ibrb 12u

* envelope at vout/2 behind the 50 ohm source
Venv env 0 {vout/2}
Rsa env inpa 50
Rsb env inpb 50

* Each switch node is a quiet source behind its 10 uH phase inductor. With lashare 0 the two
* phases carry the load current; with lashare 1 both stages are off, so the switch nodes float
* on the inductors (2 pF each) and follow VOUT, as they do with EN low.


* loaded copy
xlaa inpa inna outa reppa repna sw1a sw2a VDDH 0 iba la
xdiva outa fba 0 fbdiv
xrsa reppa reppa repna repna outa visnsa VDDH 0 ibra rsense
Cvisa visnsa 0 0.3p  ; window comparator input
xloada outa 0 pa_load
Vph1a ph1a 0 {vout*1.01}
Rph1a ph1a sw1a {1m + lashare*1e12}
xl1a sw1a outa phase_inductor
Csw1a sw1a 0 2p
Vph2a ph2a 0 {vout*1.01}
Rph2a ph2a sw2a {1m + lashare*1e12}
xl2a sw2a outa phase_inductor
Csw2a sw2a 0 2p
Vprba inna fba dc 0 ac {vac}
Iprba 0 fba dc 0 ac {iac}
Iz 0 outa dc 0 ac {zac}

* copy at 200 pF alone, phases as in the loaded copy with no load current
xlab inpb innb outb reppb repnb sw1b sw2b VDDH 0 ibb la
xdivb outb fbb 0 fbdiv
xrsb reppb reppb repnb repnb outb visnsb VDDH 0 ibrb rsense
Cvisb visnsb 0 0.3p  ; window comparator input
Cdecb outb 0 200p
Vph1b ph1b 0 {vout}
Rph1b ph1b sw1b {1m + lashare*1e12}
xl1b sw1b outb phase_inductor
Csw1b sw1b 0 2p
Vph2b ph2b 0 {vout}
Rph2b ph2b sw2b {1m + lashare*1e12}
xl2b sw2b outb phase_inductor
Csw2b sw2b 0 2p
Vprbb innb fbb dc 0 ac {vac}
Iprbb 0 fbb dc 0 ac {iac}

.param vac=1 iac=0 zac=0
.save v(fba) v(inna) v(fbb) v(innb) v(outa) i(vprba) i(vprbb)

.control
* voltage injection, current injection, then output impedance
ac dec 40 10k 2g
alterparam vac=0
alterparam iac=1
reset
ac dec 40 10k 2g
alterparam iac=0
alterparam zac=1
reset
ac dec 40 10k 2g

* Middlebrook's double injection: T = (Tv Ti - 1)/(Tv + Ti + 2)
setplot ac2
let tva = -ac1.v(fba)/ac1.v(inna)
let tia = (1 + ac2.i(vprba))/(-ac2.i(vprba))
let ta = (tva*tia - 1)/(tva + tia + 2)
let tvb = -ac1.v(fbb)/ac1.v(innb)
let tib = (1 + ac2.i(vprbb))/(-ac2.i(vprbb))
let tb = (tvb*tib - 1)/(tvb + tib + 2)
let tdba = db(ta)
let tpha = 180/pi*cph(ta)
let tdbb = db(tb)
let tphb = 180/pi*cph(tb)

* put the low-frequency phase of each loop in (-180, 180]
let tpha = tpha - 360*floor((tpha[0] + 180)/360)
let tphb = tphb - 360*floor((tphb[0] + 180)/360)

* first downward unity crossing, interpolated on log frequency
let f = frequency
let n = length(f)
let pm = 0
let ugf = 0
let pmb = 0
let zo = mag(ac3.v(outa))
let zout = 0
let k = 1
while k < n
  let k0 = k - 1
  if (ugf = 0) & (tdba[k0] ge 0) & (tdba[k] lt 0)
    let x = tdba[k0]/(tdba[k0] - tdba[k])
    let ugf = exp(ln(real(f[k0])) + x*(ln(real(f[k])) - ln(real(f[k0]))))/1e6
    let pm = 180 + tpha[k0] + x*(tpha[k] - tpha[k0])
  end
  if (pmb = 0) & (tdbb[k0] ge 0) & (tdbb[k] lt 0)
    let x = tdbb[k0]/(tdbb[k0] - tdbb[k])
    let pmb = 180 + tphb[k0] + x*(tphb[k] - tphb[k0])
  end
  if (real(f[k0]) le 8e6) & (real(f[k]) gt 8e6)
    let zout = zo[k0] + (zo[k] - zo[k0])*(8e6 - real(f[k0]))/(real(f[k]) - real(f[k0]))
  end
  let k = k + 1
end


echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf"
echo "pm_noload_deg = $&pmb"
echo "zout_8mhz_ohm = $&zout"
.endc
.end

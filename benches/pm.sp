pm: amplifier loop gain, 50 ohm and 200 pF load, and at 200 pF alone
.include benches/board.spice

* input devices of the other consumers of the bias cell
.subckt bias_loads IB_WC IB_MD1 IB_MD2 IB_PC VSS
xwcc IB_WC IB_WC wc wc sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xwcm wc IB_WC ws VSS sky130_fd_pr__nfet_g5v0d10v5 w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58
xwcr ws VSS VSS sky130_fd_pr__res_high_po w=2 l=153
xmd1 IB_MD1 IB_MD1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd2 IB_MD2 IB_MD2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc IB_PC IB_PC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bias_loads

Vdd VDDH 0 {vdd}

* envelope at vout/2 behind the 50 ohm source
Venv env 0 dc {vout/2} ac {eac}
Rsa env inpa 50
Rsb env inpb 50

* Each switch node is a quiet source behind its 10 uH phase inductor. With lashare 0 the two
* phases carry the load current; with lashare 1 both stages are off, so the switch nodes float
* on the inductors (2 pF each) and follow VOUT, as they do with EN low.

* loaded copy
* The reference output has no consumer in the top level and stays open, as there.
xbiasa VDDH 0 irefa iba ibra ibwa ibm1a ibm2a ibpa bias
xloadsa ibwa ibm1a ibm2a ibpa 0 bias_loads
xlaa inpa inna outa reppa repna sw1a sw2a VDDH 0 iba la
xdiva outa fba 0 fbdiv
xrsa reppa reppa repna repna outa visnsa VDDH 0 ibra rsense
Cvisa visnsa 0 0.3p $ window comparator input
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
xbiasb VDDH 0 irefb ibb ibrb ibwb ibm1b ibm2b ibpb bias
xloadsb ibwb ibm1b ibm2b ibpb 0 bias_loads
xlab inpb innb outb reppb repnb sw1b sw2b VDDH 0 ibb la
xdivb outb fbb 0 fbdiv
xrsb reppb reppb repnb repnb outb visnsb VDDH 0 ibrb rsense
Cvisb visnsb 0 0.3p $ window comparator input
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

.param vac=1 iac=0 zac=0 eac=0
.save v(fba) v(inna) v(fbb) v(innb) v(outa) i(vprba) i(vprbb)

.control
* voltage injection, current injection, output impedance, then the envelope
ac dec 40 1 2g
alterparam vac=0
alterparam iac=1
reset
ac dec 40 1 2g
alterparam iac=0
alterparam zac=1
reset
ac dec 40 1 2g
alterparam zac=0
alterparam eac=1
reset
ac dec 40 1 2g

* Middlebrook's double injection: T = (Tv Ti - 1)/(Tv + Ti + 2)
setplot ac2
let tva = -ac1.v(fba)/ac1.v(inna)
let tia = (1 + ac2.i(vprba))/(-ac2.i(vprba))
let ta = (tva*tia - 1)/(tva + tia + 2)
let tvb = -ac1.v(fbb)/ac1.v(innb)
let tib = (1 + ac2.i(vprbb))/(-ac2.i(vprbb))
let tb = (tvb*tib - 1)/(tvb + tib + 2)
let zo = ac3.v(outa)

* divider as loaded by the input pair while the loop tracks the envelope
let div = ac4.v(fba)/ac4.v(outa)

* figures come from benches/loop.py
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata pm.dat ta tb zo div
.endc
.end

pm: amplifier loop gain, 50 ohm and 200 pF load, and at 200 pF alone at four amplifier currents
.include benches/board.spice
.include benches/bias_loads.spice

Vdd VDDH 0 {vdd}
Vddl VDDL 0 {vddl}

* KLU halves the run time with the stages in, and gives the figures of the default solver
.options klu

* envelope at vout/2 behind the 50 ohm source
Venv env 0 dc {vout/2} ac {eac}
Rsa env inpa 50

* The stages sit on the switch nodes with EN low. A switching stage has no small-signal operating
* point, so where the phases carry the load's dc current (lashare 0) a quiet source behind 1 mohm
* stands in for each one, at the level that drives that current through its inductor. Where the
* phases idle (lashare 1) that source is cut off and the idle stages alone hold the switch nodes.

* loaded copy
* The reference output has no consumer in the top level and stays open, as there.
xbiasa VDDH 0 irefa iba ibra ibwa ibm1a ibm2a ibpa bias
xloadsa ibwa ibm1a ibm2a ibpa 0 bias_loads
xlaa inpa inna outa reppa repna sw1a sw2a VDDH 0 iba la
xdiva outa fba 0 fbdiv
xrsa reppa reppa repna repna outa visnsa itha VDDH 0 ibra rsense
xstringa itha 0 threshold_string
Cvisa visnsa 0 0.3p $ window comparator input
xloada outa 0 pa_load

* phases, c and en held low by kit buffers on vddl
xbca 0 0 0 VDDL VDDL ca sky130_fd_sc_hd__buf_2
xbena 0 0 0 VDDL VDDL ena sky130_fd_sc_hd__buf_2
xst1a ca ena sw1a VDDH VDDL 0 stage
xst2a ca ena sw2a VDDH VDDL 0 stage
Vph1a ph1a 0 {vout*1.01}
Rph1a ph1a sw1a {1m + lashare*1e12}
Vph2a ph2a 0 {vout*1.01}
Rph2a ph2a sw2a {1m + lashare*1e12}
xl1a sw1a outa phase_inductor
xl2a sw2a outa phase_inductor
cw_sw1a sw1a 0 0.5p
cw_sw2a sw2a 0 0.5p

* loop probes
Vprba inna fba dc 0 ac {vac}
Iprba 0 fba dc 0 ac {iac}
Iz 0 outa dc 0 ac {zac}

* copies at 200 pF alone
* The phases of each copy are offset so that its amplifier sources about iamp through the 1 ohm
* inductor resistance (a negative iamp sinks). With lashare 1 the stages idle and every copy
* carries only the divider current.
.subckt noload ENV VDDH VDDL iamp=0
xbias VDDH 0 iref ib ibr ibw ibm1 ibm2 ibp bias
xloads ibw ibm1 ibm2 ibp 0 bias_loads
Rs ENV inp 50
xla inp inn out repp repn sw1 sw2 VDDH 0 ib la
xdiv out fb 0 fbdiv
xrs repp repp repn repn out visns ith VDDH 0 ibr rsense
xstring ith 0 threshold_string
Cvis visns 0 0.3p $ window comparator input
Cdec out 0 200p

* phases, c and en held low by kit buffers on vddl
xbc 0 0 0 VDDL VDDL c sky130_fd_sc_hd__buf_2
xben 0 0 0 VDDL VDDL en sky130_fd_sc_hd__buf_2
xst1 c en sw1 VDDH VDDL 0 stage
xst2 c en sw2 VDDH VDDL 0 stage
Vph1 ph1 0 {vout - iamp/2}
Rph1 ph1 sw1 {1m + lashare*1e12}
Vph2 ph2 0 {vout - iamp/2}
Rph2 ph2 sw2 {1m + lashare*1e12}
xl1 sw1 out phase_inductor
xl2 sw2 out phase_inductor
cw_sw1 sw1 0 0.5p
cw_sw2 sw2 0 0.5p

* loop probes
Vprb inn fb dc 0 ac {vac}
Iprb 0 fb dc 0 ac {iac}
.ends noload

xb1 env VDDH VDDL noload iamp=-5m
xb2 env VDDH VDDL noload iamp=0
xb3 env VDDH VDDL noload iamp=5m
xb4 env VDDH VDDL noload iamp=20m

.param vac=1 iac=0 zac=0 eac=0
.save v(fba) v(inna) v(outa) i(vprba)
.save v(xb1.fb) v(xb1.inn) i(v.xb1.vprb) v(xb2.fb) v(xb2.inn) i(v.xb2.vprb)
.save v(xb3.fb) v(xb3.inn) i(v.xb3.vprb) v(xb4.fb) v(xb4.inn) i(v.xb4.vprb)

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
let tv1 = -ac1.v(xb1.fb)/ac1.v(xb1.inn)
let ti1 = (1 + ac2.i(v.xb1.vprb))/(-ac2.i(v.xb1.vprb))
let tb1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let tv2 = -ac1.v(xb2.fb)/ac1.v(xb2.inn)
let ti2 = (1 + ac2.i(v.xb2.vprb))/(-ac2.i(v.xb2.vprb))
let tb2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let tv3 = -ac1.v(xb3.fb)/ac1.v(xb3.inn)
let ti3 = (1 + ac2.i(v.xb3.vprb))/(-ac2.i(v.xb3.vprb))
let tb3 = (tv3*ti3 - 1)/(tv3 + ti3 + 2)
let tv4 = -ac1.v(xb4.fb)/ac1.v(xb4.inn)
let ti4 = (1 + ac2.i(v.xb4.vprb))/(-ac2.i(v.xb4.vprb))
let tb4 = (tv4*ti4 - 1)/(tv4 + ti4 + 2)
let zo = ac3.v(outa)

* divider as loaded by the input pair while the loop tracks the envelope
let div = ac4.v(fba)/ac4.v(outa)

* figures come from benches/loop.py
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata pm.dat ta tb1 tb2 tb3 tb4 zo div
.endc
.end

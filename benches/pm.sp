pm: amplifier loop gain, 50 ohm and 200 pF load, and at 200 pF alone at four amplifier currents
.include benches/board.spice
.include benches/bias_loads.spice
.include benches/amp_loop.spice

Vdd VDDH 0 {vdd}
Vddl VDDL 0 {vddl}

* KLU halves the run time with the stages in, and gives the figures of the default solver
.options klu

* envelope at vout/2 behind the 50 ohm source
Venv env 0 dc {vout/2} ac {eac}

* loaded copy
* With lashare 0 the phases carry the load's dc current. With lashare 1 their sources are cut
* off and the amplifier carries it.
.param rsource={1m+lashare*1e12}
xa env outa VDDH VDDL amp_loop iphase={vout/50} rphase={rsource}
xloada outa 0 pa_load
Iz 0 outa dc 0 ac {zac}

* copies at 200 pF alone
* The phases of each copy are offset so that its amplifier sources about the current given
* beside it through the 1 ohm inductor resistance (a negative one sinks). With lashare 1 the stages
* idle and every copy carries only the divider current.
xb1 env outb1 VDDH VDDL amp_loop iphase=5m rphase={rsource} $ -5 mA
Cdec1 outb1 0 200p
xb2 env outb2 VDDH VDDL amp_loop iphase=0 rphase={rsource} $ 0 mA
Cdec2 outb2 0 200p
xb3 env outb3 VDDH VDDL amp_loop iphase=-5m rphase={rsource} $ 5 mA
Cdec3 outb3 0 200p
xb4 env outb4 VDDH VDDL amp_loop iphase=-20m rphase={rsource} $ 20 mA
Cdec4 outb4 0 200p

.param vac=1 iac=0 zac=0 eac=0
.save v(xa.fb) v(xa.inn) v(outa) i(v.xa.vprb)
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
let tva = -ac1.v(xa.fb)/ac1.v(xa.inn)
let tia = (1 + ac2.i(v.xa.vprb))/(-ac2.i(v.xa.vprb))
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
let div = ac4.v(xa.fb)/ac4.v(outa)

* figures come from benches/loop.py
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata pm.dat ta tb1 tb2 tb3 tb4 zo div
.endc
.end

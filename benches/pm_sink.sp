pm_sink: amplifier loop gain, 50 ohm and 200 pF load, amplifier sinking isink while the phases carry the load
.include benches/board.spice
.include benches/bias_loads.spice
.include benches/amp_loop.spice

Vdd VDDH 0 {vdd}
Vddl VDDL 0 {vddl}

.options klu

Venv env 0 dc {vout/2}

* The phases carry the load's dc current and isink more, which the amplifier sinks, as on the
* falling slopes of tracking.
xa env outa VDDH VDDL amp_loop iphase={vout/50+isink}
xloada outa 0 pa_load

.param vac=1 iac=0
.save v(xa.fb) v(xa.inn) i(v.xa.vprb)

.control
* voltage injection, then current injection
ac dec 40 1 2g
alterparam vac=0
alterparam iac=1
reset
ac dec 40 1 2g

* Middlebrook's double injection: T = (Tv Ti - 1)/(Tv + Ti + 2)
setplot ac2
let tv = -ac1.v(xa.fb)/ac1.v(xa.inn)
let ti = (1 + ac2.i(v.xa.vprb))/(-ac2.i(v.xa.vprb))
let ta = (tv*ti - 1)/(tv + ti + 2)

* figures come from benches/loop.py
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata pm_sink.dat ta
.endc
.end

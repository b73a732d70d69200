la_ripple: share of the phase ripple that the feed-forward leaves at the output
.include benches/board.spice
.include benches/bias_loads.spice

Vdd VDDH 0 {vdd}
xbias VDDH 0 iref ibla ibrs ibwc ibmd1 ibmd2 ibpc bias
xloads ibwc ibmd1 ibmd2 ibpc 0 bias_loads

* amplifier at its window current, phases carrying the load through their inductors
Venv env 0 {vout/2}
Rs env inp 50
xla inp fb out repp repn sw1 sw2 VDDH 0 ibla la
xdiv out fb 0 fbdiv
xrs repp repp repn repn out visns ith VDDH 0 ibrs rsense
xstring ith 0 threshold_string
Cvis visns 0 0.3p $ window comparator input
xload out 0 pa_load
Vph1 ph1 0 dc {vout*1.01} ac {pac}
Rph1 ph1 sw1 1m
xl1 sw1 out phase_inductor
Csw1 sw1 0 2p
Vph2 ph2 0 dc {vout*1.01} ac {pac}
Rph2 ph2 sw2 1m
xl2 sw2 out phase_inductor
Csw2 sw2 0 2p
Iz 0 out dc 0 ac {zac}

.param pac=0 zac=1 vout=2.05
.save v(out)

.control
* closed-loop output impedance, then both switch nodes driven together
ac lin 3 5meg 15meg
alterparam zac=0
alterparam pac=1
reset
ac lin 3 5meg 15meg

* Without the feed-forward the output would carry the inductor current times the output
* impedance. The residue is what is left of that with it.
let zl = 1/(1/(1 + j(2*pi*frequency*10e-6)) + 1/12.98e3)
let bare = ac1.v(out)*2/zl
let residue = 100*mag(v(out)/bare)
let r5 = residue[0]
let r10 = residue[1]
let r15 = residue[2]
echo "ff_residue_5mhz_pct = $&r5"
echo "ff_residue_10mhz_pct = $&r10"
echo "ff_residue_15mhz_pct = $&r15"
.endc
.end

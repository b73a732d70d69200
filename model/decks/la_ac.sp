amplifier closed-loop source, output impedance and ripple feed-forward
.include benches/bias_loads.spice

.param vout=2.05 ila=0
.param vac=1 iac=0 fac1=0

vdd vddh 0 {vdd}
* IB from the bias cell, its other consumers as in the chip
xbias vddh 0 iref ibla ibrs ibwc ibmd1 ibmd2 ibpc bias
xloads ibwc ibmd1 ibmd2 ibpc 0 bias_loads

* envelope through 50 ohm
venv env 0 dc {vout/2} ac {vac}
renv env inp 50

xla inp fb outla repp repn rff1 rff2 vddh 0 ibla la
vmeter outla out 0
xdiv out fb 0 fbdiv
xrs repp repp repn repn out visns ith vddh 0 ibrs rsense
xstring ith 0 threshold_string
cvisns visns 0 0.3p  ; window comparator input

* switch nodes, driven hard by the stages
vrff1 rff1s 0 dc {vout} ac {fac1}
rrff1 rff1s rff1 1  ; on-resistance of a stage
vrff2 rff2s 0 dc {vout}
rrff2 rff2s rff2 1

* load: 200 pF, and 50 ohm behind a blocking capacitor so that the amplifier idles at its
* window current as in tracking, plus a dc current the phases would otherwise carry
cdec out 0 200p
rload out rl 50
cblock rl 0 1
iload out 0 dc {ila} ac {iac}

.save v(out) i(vmeter) v(visns)

.control
ac dec 20 100k 200meg
alterparam vac=0
alterparam iac=1
reset
ac dec 20 100k 200meg
alterparam iac=0
alterparam fac1=1
reset
ac dec 20 100k 200meg

* complex parts for the fits: envelope, current injection with its VISNS, feed-forward
let vr1 = real(ac1.v(out))
let vi1 = imag(ac1.v(out))
let ir1 = real(ac1.i(vmeter))
let ii1 = imag(ac1.i(vmeter))
let vr2 = real(ac2.v(out))
let vi2 = imag(ac2.v(out))
let ir2 = real(ac2.i(vmeter))
let ii2 = imag(ac2.i(vmeter))
let hr2 = real(ac2.v(visns))
let hi2 = imag(ac2.v(visns))
let vr3 = real(ac3.v(out))
let vi3 = imag(ac3.v(out))
let ir3 = real(ac3.i(vmeter))
let ii3 = imag(ac3.i(vmeter))
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata la_ac.dat vr1 vi1 ir1 ii1 vr2 vi2 ir2 ii2 hr2 hi2 vr3 vi3 ir3 ii3

* static transfer with the amplifier idle
dc venv 0.25 1.8 0.155
let vo = v(out)
wrdata la_dc.dat vo

* replica sensor transfer, sourced current positive
dc iload -30m 50m 4m
let ila = i(vmeter)
let vis = v(visns)
wrdata rsense_dc.dat ila vis
.endc
.end

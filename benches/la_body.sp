la_body: body current of the output pmos at 0.5 V and 5 mA
.include benches/board.spice
.include benches/bias_loads.spice

Vdd VDDH 0 {vdd}
xbias VDDH 0 iref ibla ibrs ibwc ibmd1 ibmd2 ibpc bias
xloads ibwc ibmd1 ibmd2 ibpc 0 bias_loads

* envelope at 0.25 V behind 50 ohm, 100 ohm load for 5 mA
Venv env 0 0.25
Rs env inp 50
xla inp fb outla repp repn sw1 sw2 VDDH 0 ibla la
Vmeas outla out 0
xdiv out fb 0 fbdiv
xrs repp repp repn repn out visns ith VDDH 0 ibrs rsense
xstring ith 0 threshold_string
Cvis visns 0 0.3p $ window comparator input
Rload out 0 100

* stages off, switch nodes on the inductors
xl1 sw1 out phase_inductor
Csw1 sw1 0 2p
xl2 sw2 out phase_inductor
Csw2 sw2 0 2p

.control
op
* the channel current and the impact-ionisation current leave the drain together
let ichannel = abs(@m.xla.xmpo.msky130_fd_pr__pfet_g5v0d10v5[id])
let ibody = abs(@m.xla.xmpo.msky130_fd_pr__pfet_g5v0d10v5[isub])
let idrain = ichannel + ibody
let share = 100*ibody/idrain
let ino = 1000*abs(@m.xla.xmno.msky130_fd_pr__nfet_g5v0d10v5[id])
let iout = 1000*i(vmeas)
let ipo = 1000*idrain
echo "body_share_pct = $&share"
echo "pmos_drain_ma = $&ipo"
echo "la_out_ma = $&iout"
echo "nmos_drain_ma = $&ino"
.endc
.end

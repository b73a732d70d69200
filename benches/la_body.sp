la_body: body current of the output pmos at 0.5 V and 5 mA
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
xbias VDDH 0 iref ibla ibrs ibwc ibmd1 ibmd2 ibpc bias
xloads ibwc ibmd1 ibmd2 ibpc 0 bias_loads

* envelope at 0.25 V behind 50 ohm, 100 ohm load for 5 mA
Venv env 0 0.25
Rs env inp 50
xla inp fb outla repp repn sw1 sw2 VDDH 0 ibla la
Vmeas outla out 0
xdiv out fb 0 fbdiv
xrs repp repp repn repn out visns VDDH 0 ibrs rsense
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

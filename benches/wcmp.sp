wcmp: thresholds and delays of the window comparator behind rsense
.param vout=2.05

Vdd VDDH 0 {vdd}
Vwc VDDH vddh_wc 0
Vddl VDDL 0 {vddl}

* bias cell, with the input device of each other consumer on its outputs
xbias VDDH 0 iref ibla ibrs ibwc ibmd1 ibmd2 ibpc bias
xnla ibla ibla 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnmd1 ibmd1 ibmd1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnmd2 ibmd2 ibmd2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnpc ibpc ibpc 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output level held by a low source impedance, as the amplifier holds it
Vout vout_src 0 {vout}
Rout vout_src out 2

* replica stand-ins
* Kit mirrors take the place of the amplifier replicas, so rsense sees high-impedance drains. The
* pmos one carries the stimulus and the nmos one a standing current. Each copies 1:4, as the four
* replica fingers carry 4/100 of the amplifier current.
xpin gp_in gp_in VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=26 l=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xrpin gp_in stim 0 sky130_fd_pr__res_high_po w=1 l=60 $ about 20 kohm
xprep repp_d gp_in VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=26 l=1 m=4 mult=4 ad=7.54 as=7.54 pd=52.58 ps=52.58
Vip repp_d repp 0
xnin gn_in gn_in 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrnin VDDH gn_in 0 sky130_fd_pr__res_high_po w=1 l=180 $ about 60 kohm, 70 uA
xnrep repn_d gn_in 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 m=4 mult=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
Vin repn repn_d 0

* slow sweep through both thresholds and back, then triangles at the slopes of the loop
* (0.2 mA/ns rising and 0.3 mA/ns falling, in amplifier current)
.param vtop={vdd-1.2} vbot={vdd-3.9}
Vstim stim_src 0 pwl(0 {vtop} 2u {vtop} 12u {vbot} 22u {vtop} 22.5u {vtop}
+ 22.56u {vbot} 22.6u {vtop} 22.66u {vbot} 22.7u {vtop} 22.76u {vbot} 22.8u {vtop})
Rstim stim_src stim 50

xrs repp repp repn repn out visns ith VDDH 0 ibrs rsense
xdut visns cm cmh ith vddh_wc VDDL 0 ibwc wcmp

* next stages: allocator input buffer on CM, pcmp select gates on CMH, and the top-level wires
xbuf cm 0 0 VDDL VDDL cm_buf sky130_fd_sc_hd__buf_2
cbuf cm_buf 0 5f
ccm cm 0 30f
ccmh cmh 0 50f
cvisns visns 0 40f

.save v(visns) v(cm) v(VDDL) i(vip) i(vin) i(vwc) v(ith) v(xdut.lower)
.tran 0.05n 22.8u 0 2n

.control
run
let half = v(vddl)[0]/2
let inet = 25*(i(vip) - i(vin))
let t_up = 0
let t_down = 0
meas tran t_up when v(cm)=$&half rise=1 td=2u > /dev/null
meas tran t_down when v(cm)=$&half fall=1 td=2u > /dev/null
if t_up < 2.1u or t_up > 12u or t_down < t_up or t_down > 22u
  echo "wcmp: CM did not switch once each way on the slow ramps"
  quit
end

* thresholds as amplifier current, 25 x the net replica current
meas tran upper_ma find inet at=$&t_up > /dev/null
meas tran lower_ma find inet at=$&t_down > /dev/null
meas tran upper_v find v(visns) at=$&t_up > /dev/null
meas tran lower_v find v(visns) at=$&t_down > /dev/null
let upper_ma = 1000*upper_ma
let lower_ma = 1000*lower_ma
let window_ma = upper_ma - lower_ma
let upper_mv = 1000*upper_v
let lower_mv = 1000*lower_v
meas tran idd avg i(vwc) from=21u to=22u > /dev/null
let iq_ua = 1e6*idd
echo "upper_ma = $&upper_ma"
echo "lower_ma = $&lower_ma"
echo "window_ma = $&window_ma"
echo "upper_mv = $&upper_mv"
echo "lower_mv = $&lower_mv"
echo "iq_ua = $&iq_ua"

* delays on the second triangle, from VISNS and from the replica current at each threshold
let iu = upper_ma/1000
let il = lower_ma/1000
let tr1 = 0
let tr2 = 0
let tr3 = 0
let tf1 = 0
let tf2 = 0
let tf3 = 0
meas tran tr1 when inet=$&iu rise=2 td=22.5u > /dev/null
meas tran tr2 when v(visns)=$&upper_v rise=2 td=22.5u > /dev/null
meas tran tr3 when v(cm)=$&half rise=2 td=22.5u > /dev/null
meas tran tf1 when inet=$&il fall=2 td=22.5u > /dev/null
meas tran tf2 when v(visns)=$&lower_v fall=2 td=22.5u > /dev/null
meas tran tf3 when v(cm)=$&half fall=2 td=22.5u > /dev/null
if tr1 = 0 or tr2 = 0 or tr3 < tr1 or tf1 = 0 or tf2 = 0 or tf3 < tf1
  echo "wcmp: CM missed an edge of the fast triangles"
  quit
end
let delay_rise_ns = 1e9*(tr3 - tr2)
let delay_fall_ns = 1e9*(tf3 - tf2)
let sense_rise_ns = 1e9*(tr3 - tr1)
let sense_fall_ns = 1e9*(tf3 - tf1)
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "sense_rise_ns = $&sense_rise_ns"
echo "sense_fall_ns = $&sense_fall_ns"
.endc
.end

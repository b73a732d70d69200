sense_step: delay of the sense chain from the amplifier current to VISNS and CM
.include benches/board.spice
.param vout=2.05

Vdd VDDH 0 {vdd}
Vddl VDDL 0 {vddl}

* bias cell, with the input device of each other consumer on its outputs
xbias VDDH 0 iref ibla ibrs ibwc ibmd1 ibmd2 ibpc bias
xnmd1 ibmd1 ibmd1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnmd2 ibmd2 ibmd2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnpc ibpc ibpc 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

Venv env 0 {vout/2}
Rs env inp 50
xla inp fb outla repp repn rff1 rff2 VDDH 0 ibla la
Vla outla out 0
xdiv out fb 0 fbdiv
xrs repp repp repn repn out visns ith VDDH 0 ibrs rsense
xwc visns cm cmh ith VDDH VDDL 0 ibwc wcmp
* stages off, as when the amplifier carries the load: the switch nodes float on the inductors
xl1 rff1 out phase_inductor
Csw1 rff1 0 2p
xl2 rff2 out phase_inductor
Csw2 rff2 0 2p
Cdec out 0 200p

* next stages: allocator input buffer on CM, pcmp select gates on CMH, and the top-level wires
xbuf cm 0 0 VDDL VDDL cm_buf sky130_fd_sc_hd__buf_2
cbuf cm_buf 0 5f
ccm cm 0 30f
ccmh cmh 0 50f
cvisns visns 0 40f
cith ith 0 40f

* load current through 200 ohm, amplifier current from -7.5 to +4.5 mA
* A slow ramp up and down finds both thresholds. Then 40 ns edges cross the window each way at
* 0.3 mA/ns, the slope that the phase ramps give the amplifier current.
.param rload=200 ilow=-7.5m ihigh=4.5m
.param vlow={vout - rload*ilow} vhigh={vout - rload*ihigh}
Vload load_src 0 pwl(0 {vlow} 1.5u {vlow} 2.5u {vhigh} 3.5u {vlow} 3.8u {vlow} 3.84u {vhigh}
+ 4.1u {vhigh} 4.14u {vlow} 4.4u {vlow})
Rload out load_src {rload}

.save v(visns) v(cm) v(VDDL) i(vla)
.tran 0.05n 4.4u 0 1n

.control
run
let half = v(vddl)[0]/2
let ila = i(vla)
let t_up = 0
let t_down = 0
meas tran t_up when v(cm)=$&half rise=1 td=1.5u > /dev/null
meas tran t_down when v(cm)=$&half fall=1 td=2.5u > /dev/null
if t_up < 1.6u or t_up > 2.5u or t_down < 2.6u or t_down > 3.5u
  echo "sense_step: CM did not switch once each way on the slow ramps"
  quit
end

* thresholds as amplifier current, and VISNS at each
meas tran upper_a find ila at=$&t_up > /dev/null
meas tran lower_a find ila at=$&t_down > /dev/null
meas tran upper_v find v(visns) at=$&t_up > /dev/null
meas tran lower_v find v(visns) at=$&t_down > /dev/null
let upper_ma = 1000*upper_a
let lower_ma = 1000*lower_a
let window_ma = upper_ma - lower_ma
echo "upper_ma = $&upper_ma"
echo "lower_ma = $&lower_ma"
echo "window_ma = $&window_ma"

* delays from the amplifier current crossing each threshold on the fast edges
let ti_r = 0
let tv_r = 0
let tc_r = 0
let ti_f = 0
let tv_f = 0
let tc_f = 0
meas tran ti_r when ila=$&upper_a rise=1 td=3.7u > /dev/null
meas tran tv_r when v(visns)=$&upper_v rise=1 td=3.7u > /dev/null
meas tran tc_r when v(cm)=$&half rise=1 td=3.7u > /dev/null
meas tran ti_f when ila=$&lower_a fall=1 td=4u > /dev/null
meas tran tv_f when v(visns)=$&lower_v fall=1 td=4u > /dev/null
meas tran tc_f when v(cm)=$&half fall=1 td=4u > /dev/null
if ti_r < 3.7u or tv_r < ti_r or tc_r < ti_r or tc_r > 4u or ti_f < 4u or tv_f < ti_f or tc_f < ti_f
  echo "sense_step: CM or VISNS missed an edge of the steps"
  quit
end
let visns_rise_ns = 1e9*(tv_r - ti_r)
let visns_fall_ns = 1e9*(tv_f - ti_f)
let cm_rise_ns = 1e9*(tc_r - ti_r)
let cm_fall_ns = 1e9*(tc_f - ti_f)
echo "visns_rise_ns = $&visns_rise_ns"
echo "visns_fall_ns = $&visns_fall_ns"
echo "cm_rise_ns = $&cm_rise_ns"
echo "cm_fall_ns = $&cm_fall_ns"
.endc
.end

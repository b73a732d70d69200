window: upper and lower threshold of the window comparator in amplifier output current
.include benches/board.spice
.include benches/bias_loads.spice
.param vout=2.05

Vdd VDDH 0 {vdd}
Vddl VDDL 0 {vddl}

* bias cell, with the input device of each other consumer on its outputs
xbias VDDH 0 iref ibla ibrs ibwc ibmd1 ibmd2 ibpc bias
xloads ibmd1 ibmd2 ibpc 0 bias_loads_phases

Venv env 0 {vout/2}
Rs env inp 50
xla inp fb outla repp repn rff1 rff2 VDDH 0 ibla la
Vmeas outla out 0
xdiv out fb 0 fbdiv
xrs repp repp repn repn out visns ith VDDH 0 ibrs rsense
xwc visns cm cmh ith VDDH VDDL 0 ibwc wcmp
* stages off, as when the amplifier carries the load: the switch nodes float on the inductors
xl1 rff1 out phase_inductor
Csw1 rff1 0 2p
xl2 rff2 out phase_inductor
Csw2 rff2 0 2p

* amplifier output current, up through both thresholds and back at 0.5 mA/us
* The sense path takes 8 to 11 ns from the amplifier current to CM (sense_step, extracted core), so
* each edge reads about 0.005 mA beyond its threshold, upward at the upper one and downward at the
* lower one.
Isrc out 0 pwl(0 -4m 1u -4m 11u 1m 21u -4m)

* next stages: allocator input buffer on CM, pcmp select gates on CMH, and the top-level wires
xbuf cm 0 0 VDDL VDDL cm_buf sky130_fd_sc_hd__buf_2
cbuf cm_buf 0 5f
ccm cm 0 30f
ccmh cmh 0 50f
cvisns visns 0 40f
cith ith 0 40f

.save i(vmeas) v(cm) v(VDDL)
.tran 10n 21u 0 20n

* Each threshold is the amplifier current at the CM edge that it sets, so the comparators' own
* offsets and the bias, offset and threshold currents, R_S, the string, the replicas and the
* mirrors of this sample are all in it.
.control
run
let half = v(vddl)[0]/2
let t_up = 0
let t_down = 0
meas tran t_up when v(cm)=$&half rise=1 > /dev/null
meas tran t_down when v(cm)=$&half fall=1 > /dev/null
if t_up < 1u or t_up > 11u or t_down < 11u
  echo "window: CM did not switch once each way on the ramps"
  quit
end
meas tran upper find i(vmeas) at=$&t_up > /dev/null
meas tran lower find i(vmeas) at=$&t_down > /dev/null
let window_upper_ma = 1000*upper
let window_lower_ma = 1000*lower
let window_ma = 1000*(upper - lower)
echo "window_upper_ma = $&window_upper_ma"
echo "window_lower_ma = $&window_lower_ma"
echo "window_ma = $&window_ma"
.endc
.end

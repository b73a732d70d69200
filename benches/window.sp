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
Isrc out 0 0

* next stages: allocator input buffer on CM, pcmp select gates on CMH
xbuf cm 0 0 VDDL VDDL cm_buf sky130_fd_sc_hd__buf_2
cbuf cm_buf 0 5f
ccmh cmh 0 50f

.options reltol=1e-6 abstol=1e-14 vntol=1e-9

* Each threshold is the amplifier current at which the first stage of its comparator balances,
* found from operating points of this sample. It holds the bias copies, the offset and threshold
* currents, R_S and the string, the replicas and mirrors, and the input pair and loads of each
* comparator. The second stages, whose offsets reach the input divided by the first stage's gain,
* and the loop delay's overshoot are not in it.
.control
* VISNS against amplifier current, and the threshold nodes
op
alter isrc dc = -4m
op
let slope = (v(visns) - op1.v(visns))/(i(vmeas) - op1.i(vmeas))
let upper_node = op1.i(vmeas) + (op1.v(ith) - op1.v(visns))/slope
let lower_node = op1.i(vmeas) + (op1.v(xwc.lower) - op1.v(visns))/slope
let divider = op1.i(vmeas)

* balance of each first stage, from two points 0.25 mA either side of its node
let target = op2.upper_node - op2.divider - 0.25m
alter isrc dc = $&target
op
let target = op2.upper_node - op2.divider + 0.25m
alter isrc dc = $&target
op
let target = op2.lower_node - op2.divider - 0.25m
alter isrc dc = $&target
op
let target = op2.lower_node - op2.divider + 0.25m
alter isrc dc = $&target
op
let du3 = op3.v(xwc.d1u) - op3.v(xwc.d2u)
let du4 = op4.v(xwc.d1u) - op4.v(xwc.d2u)
let dl5 = op5.v(xwc.d1l) - op5.v(xwc.d2l)
let dl6 = v(xwc.d1l) - v(xwc.d2l)
let upper = op3.i(vmeas) - du3*(op4.i(vmeas) - op3.i(vmeas))/(du4 - du3)
let lower = op5.i(vmeas) - dl5*(i(vmeas) - op5.i(vmeas))/(dl6 - dl5)
let window_upper_ma = 1000*upper
let window_lower_ma = 1000*lower
let window_ma = 1000*(upper - lower)
let upper_node_ma = 1000*op2.upper_node
let lower_node_ma = 1000*op2.lower_node
echo "window_upper_ma = $&window_upper_ma"
echo "window_lower_ma = $&window_lower_ma"
echo "window_ma = $&window_ma"
echo "upper_node_ma = $&upper_node_ma"
echo "lower_node_ma = $&lower_node_ma"
.endc
.end

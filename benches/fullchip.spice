* full circuit on its board, shared by the track, quiescent and overlap benches
.include rtl/alloc_model.spice

* supplies ramp in 1 us through their source resistance
vddh vddh_src 0 pwl(0 0 1u {vdd})
rddh vddh_src vddh 20m
vddl vddl_src 0 pwl(0 0 1u {vddl})
rddl vddl_src vddl 20m

* enable through 1 kohm with 2 ns edges, after the supplies settle
ven en_src 0 pulse(0 {vddl} 1u 2n 2n 10u 20u)
ren en_src en 1k

xdut vddh vddl 0 venv en vout_chip sw1 sw2 haytrack

* ammeters on the chip's VOUT pin and on each phase, then the inductors
vla vout_chip vout 0
vl1 sw1 sw1_board 0
vl2 sw2 sw2_board 0
xl1 sw1_board vout phase_inductor
xl2 sw2_board vout phase_inductor

* KLU cut a 2 us run at tt from 113 s to 80 s against the default sparse solver. reltol 2e-3
* cut another 20% and moved VOUT by at most 2.8 mV against 1e-3. A largest step of 1 ns in
* place of 0.5 ns saved 5% and moved it by 1.9 mV.
.options method=gear reltol=2e-3 abstol=1e-9 vntol=1e-5 klu
.save v(vout) v(venv) v(sw1) v(sw2) v(vddh_src) v(vddl_src) i(vddh) i(vddl) i(vla) i(vl1) i(vl2) v(xdut.c1) v(xdut.c2)

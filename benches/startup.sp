bias start-up from a 10 us supply ramp

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vddh 1

xdut vddh 0 iref ib_la ib_rs ib_wc ib_md1 ib_md2 ib_pc bias

* consumer input devices
vmeter iref iref_load 0
xnref iref_load iref_load 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnla ib_la ib_la 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnrs ib_rs ib_rs 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnwc ib_wc ib_wc 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnmd1 ib_md1 ib_md1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnmd2 ib_md2 ib_md2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnpc ib_pc ib_pc 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

.save i(vmeter) i(vsupply) v(vddh)
.tran 20n 20u uic

.control
run
meas tran iref_a avg i(vmeter) from=19.5u to=20u > /dev/null
meas tran isupply_a avg i(vsupply) from=19.5u to=20u > /dev/null
let iref_ua = iref_a * 1e6
let idd_ua = -isupply_a * 1e6
echo "iref_ua = $&iref_ua"
echo "idd_ua = $&idd_ua"
.endc
.end

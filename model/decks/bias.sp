bias current of the corner, for the block runs

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vddh 1

xbias vddh 0 iref ib_la ib_rs ib_wc ib_md1 ib_md2 ib_pc bias

* consumer input diodes
vmeter iref iref_load 0
xnref iref_load iref_load 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnla ib_la ib_la 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnrs ib_rs ib_rs 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnwc ib_wc ib_wc 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnmd1 ib_md1 ib_md1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnmd2 ib_md2 ib_md2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnpc ib_pc ib_pc 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.save i(vmeter)
.tran 20n 20u uic

.control
run
let iref_a = 0
meas tran iref_a avg i(vmeter) from=19.5u to=20u > /dev/null
let ib_ua = iref_a * 1e6
echo "ib_ua = $&ib_ua"
.endc
.end

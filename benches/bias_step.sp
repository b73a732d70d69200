bias currents under a VDDH step from the power stages
* The supply drops by 0.5 V in 5 ns and recovers 200 ns later, as it does when a phase draws its
* peak current through the package and board impedance.

vsupply supply 0 pwl(0 0 10u {vdd} 30u {vdd} 30.005u {vdd-0.5} 30.2u {vdd-0.5} 30.205u {vdd})
rsupply supply vddh 1

xdut vddh 0 iref ib_la ib_rs ib_wc ib_md1 ib_md2 ib_pc bias

* consumer input devices
vmeter ib_la ib_la_load 0
xnla ib_la_load ib_la_load 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnref iref iref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnrs ib_rs ib_rs 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnwc ib_wc ib_wc 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnmd1 ib_md1 ib_md1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnmd2 ib_md2 ib_md2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnpc ib_pc ib_pc 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

.save i(vmeter) v(vddh)
.tran 1n 31u 0 2n uic

.control
run
meas tran ib_a avg i(vmeter) from=29.5u to=30u > /dev/null
meas tran ib_max_a max i(vmeter) from=30u to=31u > /dev/null
meas tran ib_min_a min i(vmeter) from=30u to=31u > /dev/null
let ib_ua = ib_a*1e6
let dev_hi = 100*(ib_max_a/ib_a - 1)
let dev_lo = 100*(1 - ib_min_a/ib_a)
let ib_step_dev_pct = dev_hi
if dev_lo gt dev_hi
  let ib_step_dev_pct = dev_lo
end
echo "ib_ua = $&ib_ua"
echo "ib_step_dev_pct = $&ib_step_dev_pct"
.endc
.end

bias start-up from a 10 us supply ramp
.include benches/bias_loads.spice

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vddh 1

xdut vddh 0 iref ib_la ib_rs ib_wc ib_md1 ib_md2 ib_pc bias

* consumers
* iref has no consumer in the modulator, so a diode reads it. rsense's input device is read beside it.
vmeter iref iref_load 0
xnref iref_load iref_load 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
vmeter_rs ib_rs ib_rs_load 0
xcore ib_la ib_rs_load 0 bias_loads_core
xloads ib_wc ib_md1 ib_md2 ib_pc 0 bias_loads

.save i(vmeter) i(vmeter_rs) i(vsupply) v(vddh)
.tran 20n 20u uic

.control
run
meas tran iref_a avg i(vmeter) from=19.5u to=20u > /dev/null
meas tran ib_rs_a avg i(vmeter_rs) from=19.5u to=20u > /dev/null
meas tran isupply_a avg i(vsupply) from=19.5u to=20u > /dev/null
let iref_ua = iref_a * 1e6
let ib_rs_ua = ib_rs_a * 1e6
let idd_ua = -isupply_a * 1e6
echo "iref_ua = $&iref_ua"
echo "ib_rs_ua = $&ib_rs_ua"
echo "idd_ua = $&idd_ua"
.endc
.end

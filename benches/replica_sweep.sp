replica_sweep: ratio of the net replica current in R_S to the amplifier output current, swept over the current at three output levels
.include benches/board.spice
.include benches/bias_loads.spice

Vdd VDDH 0 {vdd}

* bias cell, with the input device of each other consumer on its outputs
xbias VDDH 0 iref ibla ibrs ibwc ibmd1 ibmd2 ibpc bias
xloads ibwc ibmd1 ibmd2 ibpc 0 bias_loads

Venv env 0 0.25
Rs env inp 50
xla inp fb outla repp_la repn_la rff1 rff2 VDDH 0 ibla la
Vmeas outla out 0
xdiv out fb 0 fbdiv
xrs repp_la repp_la repn_la repn_la out visns ith VDDH 0 ibrs rsense
xstring ith 0 threshold_string
Cvis visns 0 0.3p $ window comparator input
* stages off, as when the amplifier carries the load: the switch nodes float on the inductors
xl1 rff1 out phase_inductor
Csw1 rff1 0 2p
xl2 rff2 out phase_inductor
Csw2 rff2 0 2p
Isrc out 0 0

* current probes, as in the replica bench
Ersb rsb_copy 0 xrs.rsb 0 1 $ grounded segment of R_S, whole sense current
xrsb_copy rsb_copy 0 0 sky130_fd_pr__res_high_po w=2 l=4.92
Err3 rr3_copy 0 VDDH xrs.sp3 1 $ offset branch, all 25 units of Rr3
xrr3_copy rr3_copy 0 0 sky130_fd_pr__res_high_po w=2 l=153 m=25 mult=25

.control
* VOUT of 0.5, 2.05 and 3.6 V, each from 30 mA sunk to 100 mA sourced
dc isrc -30m 100m 5m venv 0.25 1.8 0.775

let irs = -i(ersb)
let ioff = -i(err3)
let ila = i(vmeas)
let vnominal = 2*v(env)
let err = 100*(100*(irs - ioff)/ila - 1)

* figures come from benches/replica_sweep.py
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata replica_sweep.dat ila vnominal err
.endc
.end

replica_core: ratio of the net replica current in R_S to the amplifier output current, on the schematic or the extracted core
.include benches/board.spice
.include benches/bias_loads.spice

Vdd VDDH 0 {vdd}

* bias cell, with the input device of each other consumer on its outputs
xbias VDDH 0 iref ibla ibrs ibwc ibmd1 ibmd2 ibpc bias
xloads ibwc ibmd1 ibmd2 ibpc 0 bias_loads

Venv env 0 {vout/2}
Rs env inp 50
xla inp fb outla repp_la repn_la rff1 rff2 VDDH 0 ibla la
Vmeas outla out 0
Vrepp repp_la repp 0
Vrepn repn repn_la 0
xdiv out fb 0 fbdiv
xrs repp repp repn repn out visns VDDH 0 ibrs rsense
Cvis visns 0 0.3p $ window comparator input
* stages off, as when the amplifier carries the load: the switch nodes float on the inductors
xl1 rff1 out phase_inductor
Csw1 rff1 0 2p
xl2 rff2 out phase_inductor
Csw2 rff2 0 2p
Isrc out 0 {isrc}

* current probes
* An extracted rsense has no device names to probe, so each current is read from a copy of the
* resistor that carries it, driven with the voltage across the original by a controlled source
* whose inputs draw nothing. The copies are single bodies of the same size, as drawn in the core.
Ersb rsb_copy 0 xrs.rsb 0 1 $ grounded segment of R_S, whole sense current
xrsb_copy rsb_copy 0 0 sky130_fd_pr__res_high_po w=2 l=4.92
Err3 rr3_copy 0 VDDH xrs.sp3 1 $ offset branch, all 25 units of Rr3
xrr3_copy rr3_copy 0 0 sky130_fd_pr__res_high_po w=2 l=153 m=25 mult=25

.control
op

* The grounded segment of R_S carries the whole sense current, clip included. The offset is the
* current that this sample's own offset branch delivers, so its spread is not counted as ratio error.
let irs = -i(ersb)
let ioff = -i(err3)
let ila = i(vmeas)
let err = 100*(100*(irs - ioff)/ila - 1)
echo "ratio_error_pct = $&err"

* the same ratio taken at the replica pins, before rsense
let irep = i(vrepp) - i(vrepn)
let laerr = 100*(100*irep/ila - 1)
let ioffua = 1e6*ioff
echo "replica_only_error_pct = $&laerr"
echo "offset_ua = $&ioffua"
.endc
.end

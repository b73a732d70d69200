replica: ratio of the net replica current in R_S to the amplifier output current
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
xrs repp repp repn repn out visns ith VDDH 0 ibrs rsense
xstring ith 0 threshold_string
Cvis visns 0 0.3p $ window comparator input
* stages off, as when the amplifier carries the load: the switch nodes float on the inductors
xl1 rff1 out phase_inductor
Csw1 rff1 0 2p
xl2 rff2 out phase_inductor
Csw2 rff2 0 2p
Isrc out 0 {isrc}

.control
op

* The grounded segment of R_S carries the whole sense current, clip included. The offset is the
* current that this sample's own offset branch delivers, so its spread is not counted as ratio error.
let irs = @r.xrs.xrsb.rbody[i]
let ioff = @m.xrs.xmr3.msky130_fd_pr__pfet_g5v0d10v5[id]
let ila = i(vmeas)
let err = 100*(100*(irs - ioff)/ila - 1)
echo "ratio_error_pct = $&err"

* the same ratio taken at the replica pins, before rsense
let irep = i(vrepp) - i(vrepn)
let laerr = 100*(25*irep/ila - 1)
let ioffua = 1e6*ioff
echo "replica_only_error_pct = $&laerr"
echo "offset_ua = $&ioffua"
.endc
.end

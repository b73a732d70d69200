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
xrs repp repp repn repn out visns ith VDDH 0 ibrs rsense
xstring ith 0 threshold_string
Cvis visns 0 0.3p $ window comparator input
* stages off, as when the amplifier carries the load: the switch nodes float on the inductors
xl1 rff1 out phase_inductor
Csw1 rff1 0 2p
xl2 rff2 out phase_inductor
Csw2 rff2 0 2p
Isrc out 0 {isrc}

* calibration currents into inner nets of rsense, off at the first operating point
* Each known current, into rsb, into VISNS or into sp3, moves the three nodes by amounts that obey
* one relation, a dV(rsb) + r dV(sp3) + g dV(VISNS) = I, with a = 1/Rsb and r = 1/Rr3 of this
* sample and g the conductance of the other sources on VISNS. Three injections give a, r and g.
Irsb 0 xrs.rsb 0
Ivisns 0 visns 0
Isp3 0 xrs.sp3 0

* differences of millivolts carry the reading
.options reltol=1e-6 abstol=1e-14 vntol=1e-9

.control
op
let vrsb = v(xrs.rsb)
let vsp3 = v(xrs.sp3)
let vddh = v(VDDH)
let vvis = v(visns)
let ila = i(vmeas)
let irep = i(vrepp) - i(vrepn)
alter irsb dc = 10u
op
let p1 = v(xrs.rsb) - op1.vrsb
let p2 = v(xrs.sp3) - op1.vsp3
let p3 = v(visns) - op1.vvis
alter irsb dc = 0
alter ivisns dc = 10u
op
let q1 = v(xrs.rsb) - op1.vrsb
let q2 = v(xrs.sp3) - op1.vsp3
let q3 = v(visns) - op1.vvis
alter ivisns dc = 0
alter isp3 dc = 10u
op
let s1 = v(xrs.rsb) - op1.vrsb
let s2 = v(xrs.sp3) - op1.vsp3
let s3 = v(visns) - op1.vvis
let p1 = op2.p1
let p2 = op2.p2
let p3 = op2.p3
let q1 = op3.q1
let q2 = op3.q2
let q3 = op3.q3
let det = p1*(q2*s3 - q3*s2) - p2*(q1*s3 - q3*s1) + p3*(q1*s2 - q2*s1)
let a = 10u*((q2*s3 - q3*s2) - p2*(s3 - q3) + p3*(s2 - q2))/det
let r = 10u*(p1*(s3 - q3) - (q1*s3 - q3*s1) + p3*(q1 - s1))/det
let irsb = a*op1.vrsb
let ioff = r*(op1.vddh - op1.vsp3)

* The grounded segment of R_S carries the whole sense current, clip included. The offset is the
* current that this sample's own offset branch delivers, so its spread is not counted as ratio error.
let err = 100*(100*(irsb - ioff)/op1.ila - 1)
echo "ratio_error_pct = $&err"

* the same ratio taken at the replica pins, before rsense
let laerr = 100*(25*op1.irep/op1.ila - 1)
let ioffua = 1e6*ioff
echo "replica_only_error_pct = $&laerr"
echo "offset_ua = $&ioffua"
.endc
.end

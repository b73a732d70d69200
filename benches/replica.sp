replica: ratio of the net replica current in R_S to the amplifier output current
.include benches/board.spice

Vdd VDDH 0 {vdd}
Ibla VDDH ibla 12u
Ibrs VDDH ibrs 12u

Venv env 0 {vout/2}
Rs env inp 50
xla inp fb outla repp repn rff1 rff2 VDDH 0 ibla la
Vmeas outla out 0
xdiv out fb 0 fbdiv
xrs repp repp repn repn out visns VDDH 0 ibrs rsense
Cvis visns 0 0.3p  ; window comparator input
* stages off, as when the amplifier carries the load: the switch nodes float on the inductors
xl1 rff1 out phase_inductor
Csw1 rff1 0 2p
xl2 rff2 out phase_inductor
Csw2 rff2 0 2p
Isrc out 0 {isrc}

.control
op
* The grounded segment of R_S carries the whole sense current, clip included. The offset is
* taken as designed (25 x IB), so its mismatch counts as error.
let irs = @r.xrs.xrsb.rbody[i]
let ila = i(vmeas)
let inet = irs - 25*12e-6
let err = 100*(100*inet/ila - 1)
echo "ratio_error_pct = $&err"
.endc
.end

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
Csw1 rff1 0 2p  ; switch node seen from the feed-forward pin
Csw2 rff2 0 2p
Rsw1 rff1 0 1meg
Rsw2 rff2 0 1meg
Isrc out 0 {isrc}

.control
op
* the grounded segment of R_S carries the whole sense current, clip included
let irs = @r.xrs.xrsb.rbody[i]

let ila = i(vmeas)
let inet = irs - 25*12e-6
let err = 100*(100*inet/ila - 1)
echo "ratio_error_pct = $&err"
.endc
.end

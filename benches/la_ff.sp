la_ff: ripple feed-forward of the amplifier against one 10 uH phase at 5 MHz
.include benches/board.spice

* Each phase inductor is split by superposition: an inductor from a quiet source at the DC
* switch-node level, which carries the load current and the response to VOUT, plus the ideal
* ripple of phase 1 as a triangle at the duty that vout sets.
.param per=200n duty={vout/vdd} dil={(vdd - vout)*duty*per/10u}

Vdd VDDH 0 {vdd}
Venv env 0 {vout/2}

* switch node of phase 1 behind 1 ohm of switch resistance, 1 ns edges
Vsw swsrc 0 pulse(0 {vdd} 0 1n 1n {duty*per - 1n} {per})
Rsw swsrc sw 1

* copy a: feed-forward from the switching node of phase 1
Iba VDDH iba 12u
Ibra VDDH ibra 12u
Rsa env inpa 50
xlaa inpa fba outa reppa repna sw q2a VDDH 0 iba la
xdiva outa fba 0 fbdiv
xrsa reppa reppa repna repna outa visnsa VDDH 0 ibra rsense
Cvisa visnsa 0 0.3p  ; window comparator input
xloada outa 0 pa_load
Vq1a q1a 0 {vout*1.01}
xl1a q1a outa phase_inductor
Vq2a q2a 0 {vout*1.01}
xl2a q2a outa phase_inductor
Irpa 0 outa pulse({-dil/2} {dil/2} 0 {duty*per} {(1 - duty)*per - 1p} 1p {per})

* copy b: the same ripple, feed-forward pins on the quiet nodes
Ibb VDDH ibb 12u
Ibrb VDDH ibrb 12u
Rsb env inpb 50
xlab inpb fbb outb reppb repnb q1b q2b VDDH 0 ibb la
xdivb outb fbb 0 fbdiv
xrsb reppb reppb repnb repnb outb visnsb VDDH 0 ibrb rsense
Cvisb visnsb 0 0.3p
xloadb outb 0 pa_load
Vq1b q1b 0 {vout*1.01}
xl1b q1b outb phase_inductor
Vq2b q2b 0 {vout*1.01}
xl2b q2b outb phase_inductor
Irpb 0 outb pulse({-dil/2} {dil/2} 0 {duty*per} {(1 - duty)*per - 1p} 1p {per})

.save v(outa) v(outb)

.control
tran 0.5n 3.2u
let t = time
let n = length(t)
let amax = -1e9
let amin = 1e9
let bmax = -1e9
let bmin = 1e9
let va = v(outa)
let vb = v(outb)
let k = 0
while k < n
  if t[k] ge 2.4e-6
    if va[k] gt amax
      let amax = va[k]
    end
    if va[k] lt amin
      let amin = va[k]
    end
    if vb[k] gt bmax
      let bmax = vb[k]
    end
    if vb[k] lt bmin
      let bmin = vb[k]
    end
  end
  let k = k + 1
end
let rff = 1000*(amax - amin)
let rnoff = 1000*(bmax - bmin)
let cancel = 100*(1 - rff/rnoff)
echo "ripple_ff_mv = $&rff"
echo "ripple_noff_mv = $&rnoff"
echo "ff_cancel_pct = $&cancel"
.endc
.end

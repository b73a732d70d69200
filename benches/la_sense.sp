la_sense: delay from the amplifier output current to VISNS for a 4 mA load step
.include benches/board.spice

Vdd VDDH 0 {vdd}
Iba VDDH iba 12u
Ibr VDDH ibr 12u

Venv env 0 {vout/2}
Rs env inp 50
xla inp fb ola repp repn q1 q2 VDDH 0 iba la
Vmeas ola out 0
xdiv out fb 0 fbdiv
xrs repp repp repn repn out visns VDDH 0 ibr rsense
Cvis visns 0 0.3p  ; window comparator input
xload out 0 pa_load

* both phases carry the load current from quiet switch nodes
Vq1 q1 0 {vout*1.01}
xl1 q1 out phase_inductor
Vq2 q2 0 {vout*1.01}
xl2 q2 out phase_inductor

* 4 mA more load with 1 ns edges
Istep out 0 pulse(0 4m 1u 1n 1n 1u 2u)

.save v(visns) i(vmeas)

.control
tran 0.1n 1.5u 0.9u
let t = time
let n = length(t)
let ila = i(vmeas)
let vs = v(visns)
let i0 = ila[0]
let v0 = vs[0]
let i1 = ila[n-1]
let v1 = vs[n-1]
let ih = (i0 + i1)/2
let vh = (v0 + v1)/2
let ti = 0
let tv = 0
let k = 1
while k < n
  let k0 = k - 1
  if (ti = 0) & (ila[k0] lt ih) & (ila[k] ge ih)
    let ti = t[k0] + (t[k] - t[k0])*(ih - ila[k0])/(ila[k] - ila[k0])
  end
  if (tv = 0) & (vs[k0] lt vh) & (vs[k] ge vh)
    let tv = t[k0] + (t[k] - t[k0])*(vh - vs[k0])/(vs[k] - vs[k0])
  end
  let k = k + 1
end
let delay = 1e9*(tv - ti)
let gain = (v1 - v0)/(1000*(i1 - i0))
echo "sense_delay_ns = $&delay"
echo "sense_gain_v_per_ma = $&gain"
echo "visns_idle_v = $&v0"
.endc
.end

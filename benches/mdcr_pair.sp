phase current sensors on the bias cell with the supply ramp and a moving output
.include benches/board.spice

* supplies ramp in 1 us through their source resistance
vddh vddh_src 0 pwl(0 0 1u {vdd})
rddh vddh_src vddh 20m
vddl vddl_src 0 pwl(0 0 1u {vddl})
rddl vddl_src vddl 20m

* bias cell, with the input diodes of la, rsense and wcmp as its other consumers
xbias vddh 0 iref ib_la ib_rs ib_wc ib_md1_out ib_md2 ib_pc bias
vmeter ib_md1_out ib_md1 0
xnref iref iref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnla ib_la ib_la 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnrs ib_rs ib_rs 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnwc ib_wc ib_wc 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* output: 1 MHz sine of 0.5 to 3.6 V through the amplifier output resistance, limited by the ramp
bvout vout_src 0 v = min(0.72 * v(vddh_src), 2.05 + 1.55 * sin(2 * pi * 1e6 * time))
rvout vout_src vout 0.5
xload vout 0 pa_load
cvout vout 0 1p

* phases: en rises at 2.2 us, so both sensors idle for one whole output cycle first
ven en_src 0 pwl(0 0 2.2u 0 2.202u {vddl})
ren en_src en 1k

* pwm at 5 MHz in antiphase, each duty near vout/vdd, offset in opposite directions
* so that I1 - I2 swings through zero several times
vtri1 tri1 0 pulse(0 1 0 {100n-1p} {100n-1p} 2p 200n)
vtri2 tri2 0 pulse(0 1 100n {100n-1p} {100n-1p} 2p 200n)
bc1 c1_src 0 v = {vddl} * (1 + tanh(((v(vout_src) + 0.3 * sin(2 * pi * 0.37e6 * time)) / {vdd} - v(tri1)) * 300)) / 2
bc2 c2_src 0 v = {vddl} * (1 + tanh(((v(vout_src) - 0.3 * sin(2 * pi * 0.37e6 * time)) / {vdd} - v(tri2)) * 300)) / 2
rc1 c1_src c1 1k
rc2 c2_src c2 1k

* half bridges into the phase inductors
xst1 c1 en sw1 vddh vddl 0 stage
xst2 c2 en sw2 vddh vddl 0 stage
csw1 sw1 0 0.5p
csw2 sw2 0 0.5p
vl1 sw1 sw1_board 0
vl2 sw2 sw2_board 0
xl1 sw1_board vout phase_inductor
xl2 sw2_board vout phase_inductor

* sensors and comparator
xmd1 sw1 vout isns1 vddh 0 ib_md1 mdcr
xmd2 sw2 vout isns2 vddh 0 ib_md2 mdcr
xpc isns1 isns2 vout cmh lt_out duty vddh vddl 0 ib_pc pcmp
cisns1 isns1 0 40f
cisns2 isns2 0 40f

* cmh from the wcmp output inverter, held low
vcmh cmh_src 0 0
rcmh cmh_src cmh 1k
ccmh cmh 0 30f

* next stages: allocator input buffers, and the top-level wires
xbuflt lt_out 0 0 vddl vddl lt_buf sky130_fd_sc_hd__buf_2
xbufdt duty 0 0 vddl vddl duty_buf sky130_fd_sc_hd__buf_2
cbuflt lt_buf 0 5f
cbufdt duty_buf 0 5f
clt lt_out 0 30f
cduty duty 0 30f

.options method=gear reltol=1e-3 abstol=1e-9 vntol=1e-5
.save v(vout) v(isns1) v(isns2) i(vl1) i(vl2) v(lt_out) v(vddl) i(vmeter)
.tran 1n 6u

.control
run
linearize v(vout) v(isns1) v(isns2) i(vl1) i(vl2) v(lt_out) v(vddl) i(vmeter)

* idle: supplies settled, en low, both phase currents zero, vout over one whole cycle
let ia = 1200
let ib = 2199
let s1 = v(isns1)[ia,ib]
let s2 = v(isns2)[ia,ib]
let idle_min = vecmin(s1)
let idle_max = vecmax(s1)
if vecmin(s2) < idle_min
  let idle_min = vecmin(s2)
end
if vecmax(s2) > idle_max
  let idle_max = vecmax(s2)
end
let ib_md_ua = mean(i(vmeter)[ia,ib]) * 1e6
echo "idle_min_v = $&idle_min"
echo "idle_max_v = $&idle_max"
echo "ib_md_ua = $&ib_md_ua"

* switching: gain and level from a fit of each output to its phase current
let ia = 2700
let ib = length(time) - 1
let vo = v(vout)[ia,ib]
foreach phase 1 2
  if $phase = 1
    let il = i(vl1)[ia,ib]
    let vs = v(isns1)[ia,ib]
  else
    let il = i(vl2)[ia,ib]
    let vs = v(isns2)[ia,ib]
  end
  let mi = mean(il)
  let mv = mean(vs)
  let gain = mean((il - mi) * (vs - mv)) / mean((il - mi) * (il - mi))
  let vref = mv - gain * mi
  let err = abs((vs - vref) / gain - il)
  let err_ma = vecmax(err) * 1000
  let irange_ma = (vecmax(il) - vecmin(il)) * 1000
  echo "gain{$phase}_v_per_a = $&gain"
  echo "vref{$phase}_v = $&vref"
  echo "track_err{$phase}_ma = $&err_ma"
  echo "irange{$phase}_ma = $&irange_ma"
end

* lt must be high while I1 < I2, judged where the currents differ by more than 15 mA
let half = mean(v(vddl)[ia,ib]) / 2
let vlt = v(lt_out)[ia,ib]
let lt_high = vlt gt half
let i1 = i(vl1)[ia,ib]
let i2 = i(vl2)[ia,ib]
let want = i1 lt i2
let clear = abs(i1 - i2) gt 0.015
let lt_wrong_pct = 100 * mean(clear * abs(lt_high - want)) / mean(clear)
let lt_clear_pct = 100 * mean(clear)
echo "lt_wrong_pct = $&lt_wrong_pct"
echo "lt_clear_pct = $&lt_clear_pct"
.endc
.end

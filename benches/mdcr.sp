phase current sensor gain, delay and tracking

.param vout=0.5
.param dstart={max(0.02, (vout - 0.6) / vdd)} dstop={min(0.97, (vout + 1.2) / vdd)}
.param fsw=5meg

vvddh vddh 0 {vdd}

* bias cell on its own supply, so iq is the sensor alone
* other consumers: their input devices
vbias vddh_bias 0 {vdd}
xbias vddh_bias 0 iref ib_la ib_rs ib_wc ib ib_md2 ib_pc bias
xnla ib_la ib_la 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnrs ib_rs ib_rs 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnwc ib_wc ib_wc 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58
xnmd2 ib_md2 ib_md2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnpc ib_pc ib_pc 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* switch node: pwm with a slowly rising duty, 1 ns edges, 2 ohm source
vtri tri 0 pulse(0 1 0 {0.5/fsw-1p} {0.5/fsw-1p} 2p {1/fsw})
vduty duty 0 pwl(0 {vout/vdd} 0.2u {vout/vdd} 1u {dstart} 21u {dstop})
bpwm swsrc 0 v = time < 1u ? {vdd} * v(duty) : {vdd} * (1 + tanh((v(duty) - v(tri)) * 300)) / 2
rsw swsrc swd 2
vac swd sw dc 0 ac 1
vmeter sw swl 0
xl swl vout phase_inductor

* output held through the amplifier output impedance, with the pa load
vvout voutsrc 0 {vout}
rvout voutsrc vout 1
xload vout 0 pa_load

xdut sw vout isns vddh 0 ib mdcr

* next stage: one input of the pcmp phase comparator, with the top-level wire
cnext isns 0 60f

.include benches/board.spice

.save i(vmeter) v(isns) v(xdut.cx) v(xdut.ref) i(vvddh)
.tran 0.5n 21u

.control
foreach level 1 2
  set name = lo
  if $level = 2
    set name = hi
    alterparam vout = 3.6
    reset
  end
  run
  meas tran iq avg i(vvddh) from=1u to=21u > /dev/null
  let iq_ua = -iq * 1e6
  set iq_text = "$&iq_ua"
  linearize i(vmeter) v(isns)
  let n = length(time)
  let istart = floor(n / 21)
  let il = i(vmeter)[istart,n-1]
  let vs = v(isns)[istart,n-1]
  let mi = mean(il)
  let mv = mean(vs)
  let gain = mean((il - mi) * (vs - mv)) / mean((il - mi) * (il - mi))
  let vref = mv - gain * mi
  let err = abs((vs - vref) / gain - il)
  let err_ma = vecmax(err) * 1000
  let imin_ma = vecmin(il) * 1000
  let imax_ma = vecmax(il) * 1000
  echo "gain_{$name}_v_per_a = $&gain"
  echo "vref_{$name}_v = $&vref"
  echo "track_err_{$name}_ma = $&err_ma"
  echo "imin_{$name}_ma = $&imin_ma"
  echo "imax_{$name}_ma = $&imax_ma"
  echo "iq_{$name}_ua = $iq_text"
end

ac dec 20 100k 1g
let h = v(isns) / (v(xdut.cx) - v(xdut.ref))
let hmag = abs(h)
let h3 = hmag[0] * 0.7071
let f3db = 0
meas ac f3db when hmag=$&h3 fall=1 > /dev/null
meas ac ph10 find vp(h) at=10meg > /dev/null
let bandwidth_mhz = f3db / 1e6
let delay_ns = -ph10 / (2 * pi * 10e6) * 1e9
echo "bandwidth_mhz = $&bandwidth_mhz"
echo "delay_ns = $&delay_ns"
.endc
.end

phase and duty comparator thresholds, offset and delays

vvddh vddh 0 {vdd}
vvddl vddl 0 {vddl}

* bias cell on its own supply, so iq is the comparators alone
* other consumers: their input devices
vbias vddh_bias 0 {vdd}
xbias vddh_bias 0 iref ib_la ib_rs ib_wc ib_md1 ib_md2 ib bias
xnla ib_la ib_la 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnrs ib_rs ib_rs 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnwc ib_wc ib_wc 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58
xnmd1 ib_md1 ib_md1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnmd2 ib_md2 ib_md2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vout through the amplifier output impedance: slow ramps with cmh high, then low, then held between the thresholds
vvout voutsrc 0 pwl(0 {0.36*vdd} 0.5u {0.36*vdd} 5.5u {0.58*vdd} 6u {0.58*vdd} 6.5u {0.36*vdd} 7u {0.36*vdd} 12u {0.58*vdd} 12.5u {0.58*vdd} 13u {0.47*vdd} 20u {0.47*vdd})
rvout voutsrc vout 1

* cmh from the wcmp output inverter
vcmh cmhsrc 0 pwl(0 {vdd} 6.6u {vdd} 6.601u 0 14u 0 14.001u {vdd} 14.5u {vdd} 14.501u 0 15u 0)
rcmh cmhsrc cmh 1k

* isns through the mdcr output resistance: slow ramp of isns2 across isns1, then 50 mV steps, at three levels
.param vc1=1.7 vc2=0.6 vc3=4.0
visns1 isns1src 0 pwl(0 {vc1} 15.5u {vc1} 15.501u {vc2} 17.5u {vc2} 17.501u {vc3} 20u {vc3})
visns2 isns2src 0 pwl(0 {vc1-0.05} 13u {vc1-0.05} 15u {vc1+0.05}
+ 15.1u {vc1+0.05} 15.101u {vc1-0.05} 15.3u {vc1-0.05} 15.301u {vc1+0.05} 15.5u {vc1+0.05}
+ 15.501u {vc2-0.05} 15.6u {vc2-0.05} 17.5u {vc2+0.05} 17.501u {vc3-0.05} 17.6u {vc3-0.05} 19.6u {vc3+0.05} 20u {vc3+0.05})
risns1 isns1src isns1 60k
risns2 isns2src isns2 60k

xdut isns1 isns2 vout cmh lt duty vddh vddl 0 ib pcmp

* next stages: allocator input buffers, and the top-level wires
xbuflt lt 0 0 vddl vddl lt_buf sky130_fd_sc_hd__buf_2
xbufdt duty 0 0 vddl vddl duty_buf sky130_fd_sc_hd__buf_2
cbuflt lt_buf 0 5f
cbufdt duty_buf 0 5f
clt lt 0 30f
cduty duty 0 30f
cisns1 isns1 0 40f
cisns2 isns2 0 40f
ccmh cmh 0 30f

.save v(vddh) v(vout) v(cmh) v(lt) v(duty) v(isns1) v(isns2) v(vddl) i(vvddh) i(vvddl)
.tran 1n 20u

.control
run
let half = v(vddl)[0] / 2
let hhalf = v(vddh)[0] / 2
meas tran idd avg i(vvddh) from=0.3u to=0.5u > /dev/null
meas tran iddl avg i(vvddl) from=0.3u to=0.5u > /dev/null
let iq_ua = -idd * 1e6
let iql_ua = -iddl * 1e6
echo "iq_ua = $&iq_ua"
echo "iql_ua = $&iql_ua"

let t1 = 0
let t2 = 0
meas tran t1 when v(duty)=$&half rise=1 > /dev/null
meas tran t2 when v(duty)=$&half rise=1 td=7u > /dev/null
if t1 > 0.5u and t1 < 5.5u and t2 > 7u and t2 < 12u
  meas tran duty_th_high_v find v(vout) at=$&t1 > /dev/null
  meas tran duty_th_low_v find v(vout) at=$&t2 > /dev/null
  echo "duty_th_high_v = $&duty_th_high_v"
  echo "duty_th_low_v = $&duty_th_low_v"
end

let c1 = 0
let c2 = 0
let c3 = 0
let c4 = 0
meas tran c1 when v(cmh)=$&hhalf rise=1 td=13.9u > /dev/null
meas tran c2 when v(duty)=$&half rise=1 td=13.9u > /dev/null
meas tran c3 when v(cmh)=$&hhalf fall=1 td=14.4u > /dev/null
meas tran c4 when v(duty)=$&half fall=1 td=14.4u > /dev/null
if c2 > 14u and c2 < 14.5u and c4 > 14.5u and c4 < 15u
  let cmh_to_duty_rise_ns = (c2 - c1) * 1e9
  let cmh_to_duty_fall_ns = (c4 - c3) * 1e9
  echo "cmh_to_duty_rise_ns = $&cmh_to_duty_rise_ns"
  echo "cmh_to_duty_fall_ns = $&cmh_to_duty_fall_ns"
end

let diff = v(isns2) - v(isns1)
let l1 = 0
let l2 = 0
let l3 = 0
meas tran l1 when v(lt)=$&half rise=1 td=12.9u > /dev/null
meas tran l2 when v(lt)=$&half rise=1 td=15.6u > /dev/null
meas tran l3 when v(lt)=$&half rise=1 td=17.7u > /dev/null
if l1 > 13u and l1 < 15u and l2 > 15.6u and l2 < 17.5u and l3 > 17.7u and l3 < 19.6u
  meas tran o1 find diff at=$&l1 > /dev/null
  meas tran o2 find diff at=$&l2 > /dev/null
  meas tran o3 find diff at=$&l3 > /dev/null
  let lt_offset_mv = o1 * 1000
  let lt_offset_lowcm_mv = o2 * 1000
  let lt_offset_highcm_mv = o3 * 1000
  echo "lt_offset_mv = $&lt_offset_mv"
  echo "lt_offset_lowcm_mv = $&lt_offset_lowcm_mv"
  echo "lt_offset_highcm_mv = $&lt_offset_highcm_mv"
end

let d1 = 0
let d2 = 0
let d3 = 0
let d4 = 0
meas tran d1 when diff=0 fall=1 td=15.05u > /dev/null
meas tran d2 when v(lt)=$&half fall=1 td=15.05u > /dev/null
meas tran d3 when diff=0 rise=1 td=15.25u > /dev/null
meas tran d4 when v(lt)=$&half rise=1 td=15.25u > /dev/null
if d2 > 15.1u and d2 < 15.3u and d4 > 15.3u and d4 < 15.5u
  let lt_delay_fall_ns = (d2 - d1) * 1e9
  let lt_delay_rise_ns = (d4 - d3) * 1e9
  echo "lt_delay_rise_ns = $&lt_delay_rise_ns"
  echo "lt_delay_fall_ns = $&lt_delay_fall_ns"
end
.endc
.end

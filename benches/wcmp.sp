window comparator thresholds and delays

.param ib=12u
.param vu={1.525*ib/12u} vl={1.325*ib/12u}
.param od1=0.05 od2=0.005

vvddh vddh 0 {vdd}
vvddl vddl 0 {vddl}
iib vddh ib {ib}

* V0 made as rsense makes it: 25 x IB in a copy of R_S
iv0 0 v0_in {25*ib}
vv0 v0_in v0 0
xrsa v0 rsb 0 sky130_fd_pr__res_high_po w=2 l=23.38
xrsb rsb 0 0 sky130_fd_pr__res_high_po w=2 l=4.92

* slow ramps for the thresholds, then steps around them
vsrc src 0 pwl(0 {0.9*ib/12u} 0.5u {0.9*ib/12u} 11.5u {2.0*ib/12u} 12u {2.0*ib/12u} 23u {0.9*ib/12u} 23.5u {0.9*ib/12u}
+ 23.501u {vu-od1} 23.8u {vu-od1} 23.801u {vu+od1} 24.1u {vu+od1} 24.101u {vl+od1} 24.4u {vl+od1} 24.401u {vl-od1}
+ 24.7u {vl-od1} 24.701u {vu-od2} 25u {vu-od2} 25.001u {vu+od2} 25.3u {vu+od2} 25.301u {vl+od2} 25.6u {vl+od2} 25.601u {vl-od2} 26u {vl-od2})
rsrc src visns 1k

xdut visns cm cmh vddh vddl 0 ib wcmp

* next stages: allocator input buffer on CM, pcmp select gates on CMH, and the top-level wires
xbuf cm 0 0 vddl vddl cm_buf sky130_fd_sc_hd__buf_2
cbuf cm_buf 0 5f
ccm cm 0 30f
ccmh cmh 0 50f
cvisns visns 0 40f

.save v(v0) i(vv0) v(visns) v(cm) v(cmh) v(vddl) i(vvddh) i(vvddl)
.tran 1n 26u

.control
run
let half = v(vddl)[0]/2
let t_up = 0
let t_down = 0
meas tran t_up when v(cm)=$&half rise=1 > /dev/null
meas tran t_down when v(cm)=$&half fall=1 > /dev/null
meas tran idd avg i(vvddh) from=23.2u to=23.5u > /dev/null
meas tran iddl avg i(vvddl) from=23.2u to=23.5u > /dev/null
if t_up = 0 or t_down = 0
  echo "wcmp: CM did not switch on the ramps"
  quit
end
meas tran v_up find v(visns) at=$&t_up > /dev/null
meas tran v_down find v(visns) at=$&t_down > /dev/null
let upper_mv = v_up * 1000
let lower_mv = v_down * 1000
meas tran v0 avg v(v0) from=23u to=23.5u > /dev/null
meas tran i0 avg i(vv0) from=23u to=23.5u > /dev/null
let v0_mv = v0 * 1000
let upper_rel_mv = upper_mv - v0_mv
let lower_rel_mv = lower_mv - v0_mv

* thresholds as LA current, through R_S = V0 / (25 IB) and the 100:1 replicas
let ma_per_mv = abs(i0) / v0 * 100
let upper_ma = upper_rel_mv * ma_per_mv
let lower_ma = lower_rel_mv * ma_per_mv
let iq_ua = -idd * 1e6
let iql_ua = -iddl * 1e6
echo "upper_mv = $&upper_mv"
echo "lower_mv = $&lower_mv"
echo "v0_mv = $&v0_mv"
echo "upper_rel_mv = $&upper_rel_mv"
echo "lower_rel_mv = $&lower_rel_mv"
echo "upper_ma = $&upper_ma"
echo "lower_ma = $&lower_ma"
echo "iq_ua = $&iq_ua"
echo "iql_ua = $&iql_ua"
set vus = "$&v_up"
set vls = "$&v_down"
alterparam vu = $vus
alterparam vl = $vls
reset
run
let half = v(vddl)[0]/2
let tr1 = 0
let tr2 = 0
let tf1 = 0
let tf2 = 0
let tr3 = 0
let tr4 = 0
let tf3 = 0
let tf4 = 0
meas tran tr1 when v(visns)=$vus rise=1 td=23.7u > /dev/null
meas tran tr2 when v(cm)=$&half rise=1 td=23.7u > /dev/null
meas tran tf1 when v(visns)=$vls fall=1 td=24.3u > /dev/null
meas tran tf2 when v(cm)=$&half fall=1 td=24.3u > /dev/null
meas tran tr3 when v(visns)=$vus rise=1 td=24.9u > /dev/null
meas tran tr4 when v(cm)=$&half rise=1 td=24.9u > /dev/null
meas tran tf3 when v(visns)=$vls fall=1 td=25.5u > /dev/null
meas tran tf4 when v(cm)=$&half fall=1 td=25.5u > /dev/null
if tr2 < 23.8u or tr2 > 24.1u or tf2 < 24.4u or tf2 > 24.7u
  echo "wcmp: CM missed a 50 mV step"
  quit
end
let delay_rise_ns = (tr2 - tr1) * 1e9
let delay_fall_ns = (tf2 - tf1) * 1e9
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
if tr4 > 25u and tr4 < 25.3u and tf4 > 25.6u and tf4 < 26u
  let delay_rise_5mv_ns = (tr4 - tr3) * 1e9
  let delay_fall_5mv_ns = (tf4 - tf3) * 1e9
  echo "delay_rise_5mv_ns = $&delay_rise_5mv_ns"
  echo "delay_fall_5mv_ns = $&delay_fall_5mv_ns"
end
.endc
.end

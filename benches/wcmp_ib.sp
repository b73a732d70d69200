window comparator thresholds against V0 over the bias current

.param ib=7u

vvddh vddh 0 {vdd}
vvddl vddl 0 {vddl}
iib vddh ib {ib}

* V0 made as rsense makes it: 25 x IB in a copy of R_S
iv0 0 v0_in {25*ib}
vv0 v0_in v0 0
xrsa v0 rsb 0 sky130_fd_pr__res_high_po w=2 l=23.38
xrsb rsb 0 0 sky130_fd_pr__res_high_po w=2 l=4.92

* slow ramp up through both thresholds and back, scaled with IB
vsrc src 0 pwl(0 {0.8*ib/12u} 0.5u {0.8*ib/12u} 10.5u {1.7*ib/12u} 11u {1.7*ib/12u} 21u {0.8*ib/12u})
rsrc src visns 1k

xdut visns cm cmh vddh vddl 0 ib wcmp

* next stages: allocator input buffer on CM, pcmp select gates on CMH, and the top-level wires
xbuf cm 0 0 vddl vddl cm_buf sky130_fd_sc_hd__buf_2
cbuf cm_buf 0 5f
ccm cm 0 30f
ccmh cmh 0 50f
cvisns visns 0 40f

.save v(v0) v(visns) v(cm) v(vddl)
.tran 2n 21u

.control
* each threshold against its ideal share of V0, (25 + 0.4167) / 25 and (25 - 2.9167) / 25
foreach current 7u 16u
  alterparam ib = $current
  reset
  run
  let half = v(vddl)[0] / 2
  let t_up = 0
  let t_down = 0
  meas tran t_up when v(cm)=$&half rise=1 > /dev/null
  meas tran t_down when v(cm)=$&half fall=1 > /dev/null
  if t_up < 0.5u or t_down < t_up
    echo "wcmp_ib: CM did not switch on the ramps"
    quit
  end
  meas tran v_up find v(visns) at=$&t_up > /dev/null
  meas tran v_down find v(visns) at=$&t_down > /dev/null
  meas tran v0 find v(v0) at=$&t_up > /dev/null
  let upper_rel_mv = (v_up - v0) * 1000
  let lower_rel_mv = (v_down - v0) * 1000
  let upper_err_mv = upper_rel_mv - v0 * 1000 / 60
  let lower_err_mv = lower_rel_mv + v0 * 1000 * 0.116667
  set tag = ib{$current}
  echo "upper_rel_mv_$tag = $&upper_rel_mv"
  echo "lower_rel_mv_$tag = $&lower_rel_mv"
  echo "upper_err_mv_$tag = $&upper_err_mv"
  echo "lower_err_mv_$tag = $&lower_err_mv"
end
.endc
.end

allocator delay from CM to C1 and C2

vvddl vddl 0 {vddl}
vbuf vbuf 0 {vddl}

* cm pulses with lt high, so phase 1 leads; duty low, en high
vcm cm_src 0 pwl(0 0 100n 0 101n {vddl} 150n {vddl} 151n 0 200n 0 201n {vddl} 250n {vddl} 251n 0)
ven en_src 0 pwl(0 0 20n 0 21n {vddl})
rcm cm_src cm_a 1k
ren en_src en_a 1k
xbcm cm_a 0 0 vbuf vbuf cm sky130_fd_sc_hd__buf_2
xben en_a 0 0 vbuf vbuf en sky130_fd_sc_hd__buf_2
vlt lt 0 {vddl}
vduty duty 0 0

xdut cm lt duty en c1 c2 vddl 0 alloc

* next stage: level-shifter inputs of a power stage, and the top-level wires
cc1 c1 0 60f
cc2 c2 0 60f

.save v(cm) v(c1) v(c2) v(vddl)
.tran 0.02n 300n

.control
run
let half = v(vddl)[0] / 2
let ta = 0
let tb = 0
let tc = 0
let td = 0
meas tran ta when v(cm)=$&half rise=2 > /dev/null
meas tran tb when v(c1)=$&half rise=2 > /dev/null
meas tran tc when v(cm)=$&half fall=2 > /dev/null
meas tran td when v(c1)=$&half fall=2 > /dev/null
if tb > ta and ta > 0 and td > tc and tc > 0
  let delay_rise_ns = (tb - ta) * 1e9
  let delay_fall_ns = (td - tc) * 1e9
  echo "delay_rise_ns = $&delay_rise_ns"
  echo "delay_fall_ns = $&delay_fall_ns"
end
.endc
.include rtl/alloc_model.spice
.end

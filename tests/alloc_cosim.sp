allocator rtl inside ngspice through d_cosim

* supplies
vvddl vddl 0 {vddl}

* controls, vddl-level pulses with 1 ns edges behind 1 kohm
vcm cm_src 0 pulse(0 {vddl} 10n 1n 1n 19n 40n)
vlt lt_src 0 pulse(0 {vddl} 20n 1n 1n 39n 80n)
vduty duty_src 0 pwl(0 0 330n 0 331n {vddl})
ven en_src 0 pwl(0 0 5n 0 6n {vddl})
rcm cm_src cm 1k
rlt lt_src lt 1k
rduty duty_src duty 1k
ren en_src en 1k

xalloc cm lt duty en c1 c2 vddl 0 alloc
.include rtl/alloc_model.spice

* each output drives the c input of a stage, about 50 fF of shifter and inverter gates
cload1 c1 0 50f
cload2 c2 0 50f

.save v(cm) v(c1) v(c2) v(vddl) i(vvddl)
.tran 20p 650n

.control
run
meas tran vl avg v(vddl) from=50n to=610n
let half = vl / 2
let window = 240e-9

* a failed meas keeps the old value, so every figure starts out impossible
let delay_rise = -1
let delay_fall = -1
let on1 = -1
let on2 = -1
let both_low = -1
let both_high = -1
let either_high = -1
let iddl = -1
meas tran delay_rise trig v(cm) val=$&half rise=2 targ v(c1) val=$&half td=45n rise=1
meas tran delay_fall trig v(cm) val=$&half fall=2 targ v(c1) val=$&half td=65n fall=1
let c1 = v(c1)
let c2 = v(c2)
let both = v(c1) * v(c2)
let any_on = v(c1) + v(c2) - both / vl
meas tran on1 integ c1 from=50n to=290n
meas tran on2 integ c2 from=50n to=290n
meas tran both_low integ both from=50n to=290n
meas tran both_high integ both from=370n to=610n
meas tran either_high integ any_on from=370n to=610n
let i_logic = -i(vvddl)
meas tran iddl avg i_logic from=50n to=610n

let delay_rise_ns = delay_rise * 1e9
let delay_fall_ns = delay_fall * 1e9
let c1_low_duty_pct = 100 * on1 / (vl * window)
let c2_low_duty_pct = 100 * on2 / (vl * window)
let both_low_duty_pct = 100 * both_low / (vl * vl * window)
let both_high_duty_pct = 100 * both_high / (vl * vl * window)
let either_high_duty_pct = 100 * either_high / (vl * window)
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "c1_low_duty_pct = $&c1_low_duty_pct"
echo "c2_low_duty_pct = $&c2_low_duty_pct"
echo "both_low_duty_pct = $&both_low_duty_pct"
echo "both_high_duty_pct = $&both_high_duty_pct"
echo "either_high_duty_pct = $&either_high_duty_pct"
let iddl_ua = iddl * 1e6
echo "iddl_ua = $&iddl_ua"
.endc
.end

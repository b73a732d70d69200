power stage with level shifters, dead time and drivers at 5 MHz

.include benches/board.spice

* supplies
vvddh vddh 0 {vdd}
vvddl vddl 0 {vddl}
vbuf vbuf 0 {vddl}
vidle vddh_idle 0 {vdd}
vidlel vddl_idle 0 {vddl}

* c at 5 MHz and 41.5% duty. The first pulse is long, so the inductor starts near its
* mean current. En falls during the last pulse and must keep the low side off after c falls.
vc c_src 0 pwl(0 0 100n 0 101n {vddl} 280n {vddl} 281n 0
+ 400n 0 401n {vddl} 483n {vddl} 484n 0 600n 0 601n {vddl} 683n {vddl} 684n 0
+ 800n 0 801n {vddl} 883n {vddl} 884n 0 1000n 0 1001n {vddl} 1083n {vddl} 1084n 0)
ven en_src 0 pwl(0 0 50n 0 51n {vddl} 1040n {vddl} 1041n 0)
rc c_src c_a 1k
ren en_src en_a 1k

* kit buffers on vddl, as the allocator drives c and en
xbc c_a 0 0 vbuf vbuf c sky130_fd_sc_hd__buf_2
xben en_a 0 0 vbuf vbuf en sky130_fd_sc_hd__buf_2
xbc2 c_a 0 0 vbuf vbuf c_idle sky130_fd_sc_hd__buf_2
xben2 en_a 0 0 vbuf vbuf en_idle sky130_fd_sc_hd__buf_2

* switching stage into the phase inductor, vout held near 2 V with the pa load
xstage c en sw vddh vddl 0 stage
xl sw vout phase_inductor
xload vout 0 pa_load
rhold vout vout_src 0.5
vhold vout_src 0 2.0

* second stage with an open switch node, for the drive current alone
xidle c_idle en_idle sw_idle vddh_idle vddl_idle 0 stage

.save v(c) v(en) v(sw) v(vddh) v(vddl) v(xstage.gh) v(xstage.gl) i(vidle) i(vidlel)
.save @m.xstage.xhs.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xstage.xls.msky130_fd_pr__nfet_g5v0d10v5[id]
.tran 20p 1.1u

.control
run
meas tran vh avg v(vddh) from=600n to=1000n
meas tran vl avg v(vddl) from=600n to=1000n
let half_l = vl / 2
let half_h = vh / 2

* each switch carries about 1 mA with its gate 1 V from the off rail
let gate_on = 1.0
let gate_off = vh - 1.0

* a failed meas keeps the old value, so every figure starts out impossible. End events
* start apart from start events, so that a difference of two failures is impossible too.
let c_rise = -1
let c_fall = -1
let sw_rise = -2
let sw_fall = -2
let gl_off = -1
let gh_on = -2
let gh_off = -1
let gl_on = -2
let shoot = -1
let shoot_peak = -1
let idd = -1
let iddl = -1
let en_fall = -1
let en_gh_off = -2
let en_gl_max = -1

* edges of the fourth pulse, 800 ns to 883 ns
meas tran c_rise when v(c)=$&half_l rise=1 td=790n
meas tran c_fall when v(c)=$&half_l fall=1 td=790n
meas tran sw_rise when v(sw)=$&half_h rise=1 td=790n
meas tran sw_fall when v(sw)=$&half_h fall=1 td=870n
meas tran gl_off when v(xstage.gl)=$&gate_on fall=1 td=790n
meas tran gh_on when v(xstage.gh)=$&gate_off fall=1 td=790n
meas tran gh_off when v(xstage.gh)=$&gate_off rise=1 td=870n
meas tran gl_on when v(xstage.gl)=$&gate_on rise=1 td=870n

* shoot-through is the current that flows through both switches at once. The kit
* reports both drain currents positive in reverse conduction too, so each counts only
* while the switch node lets it flow from vddh towards vss.
let i_high = @m.xstage.xhs.msky130_fd_pr__pfet_g5v0d10v5[id] * (v(sw) lt vh)
let i_low = @m.xstage.xls.msky130_fd_pr__nfet_g5v0d10v5[id] * (v(sw) gt 0)
let i_both = (i_high + i_low - abs(i_high - i_low)) / 2
let i_shoot = (i_both + abs(i_both)) / 2
meas tran shoot integ i_shoot from=600n to=1000n
meas tran shoot_peak max i_shoot from=600n to=1000n

* en low turns both switches off
meas tran en_fall when v(en)=$&half_l fall=1 td=1030n
meas tran en_gh_off when v(xstage.gh)=$&gate_off rise=1 td=1030n
meas tran en_gl_max max v(xstage.gl) from=1050n to=1100n

let i_idle = -i(vidle)
let i_logic = -i(vidlel)
meas tran idd avg i_idle from=600n to=1000n
meas tran iddl avg i_logic from=600n to=1000n

let delay_rise_ns = (sw_rise - c_rise) * 1e9
let delay_fall_ns = (sw_fall - c_fall) * 1e9
let deadtime_rise_ns = (gh_on - gl_off) * 1e9
let deadtime_fall_ns = (gl_on - gh_off) * 1e9
let shoot_charge_pc = shoot / 2 * 1e12
let shoot_peak_ma = shoot_peak * 1e3
let en_off_ns = (en_gh_off - en_fall) * 1e9
let supply_ma = (idd + iddl) * 1e3
let iddl_ua = iddl * 1e6
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "deadtime_rise_ns = $&deadtime_rise_ns"
echo "deadtime_fall_ns = $&deadtime_fall_ns"
echo "shoot_charge_pc = $&shoot_charge_pc"
echo "shoot_peak_ma = $&shoot_peak_ma"
echo "en_off_ns = $&en_off_ns"
echo "en_low_gl_max_v = $&en_gl_max"
echo "supply_ma = $&supply_ma"
echo "iddl_ua = $&iddl_ua"
.endc
.end

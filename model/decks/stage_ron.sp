power stage on-resistances of the high and the low side

.param iload=0.1

vvddh vddh 0 {vdd}
vvddl vddl 0 {vddl}
vbuf vbuf 0 {vddl}

* c high on one stage, low on the other, en high on both, through kit buffers
vhi hi_src 0 pwl(0 0 20n 0 21n {vddl})
vlo lo_src 0 0
ven en_src 0 pwl(0 0 10n 0 11n {vddl})
rhi hi_src hi_a 1k
rlo lo_src lo_a 1k
ren en_src en_a 1k
xbhi hi_a 0 0 vbuf vbuf chi sky130_fd_sc_hd__buf_2
xblo lo_a 0 0 vbuf vbuf clo sky130_fd_sc_hd__buf_2
xben en_a 0 0 vbuf vbuf en sky130_fd_sc_hd__buf_2

xhigh chi en swh vddh vddl 0 stage
xlow clo en swl vddh vddl 0 stage

* each switch carries iload toward the output
vmh swh swh_load 0
vml swl_load swl 0
ih swh_load 0 {iload}
il vddh swl_load {iload}
ch swh 0 1n
cl swl 0 1n

.save v(swh) v(swl) v(vddh) i(vmh) i(vml)
.tran 0.1n 300n

.control
run
let vh = 0
let vl = 0
let vs = 0
let ih = 0
let il = 0
meas tran vh avg v(swh) from=250n to=300n > /dev/null
meas tran vl avg v(swl) from=250n to=300n > /dev/null
meas tran vs avg v(vddh) from=250n to=300n > /dev/null
meas tran ih avg i(vmh) from=250n to=300n > /dev/null
meas tran il avg i(vml) from=250n to=300n > /dev/null
let r_high_ohm = (vs - vh) / ih
let r_low_ohm = vl / il
echo "r_high_ohm = $&r_high_ohm"
echo "r_low_ohm = $&r_low_ohm"
.endc
.end

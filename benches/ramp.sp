haytrack slow envelope ramp through VDDH/2
.include cells/haytrack.spice
.include benches/board.spice
.include benches/fullchip.spice

* envelope ramps from 0.9 to 1.6 V in 8 us, so VOUT crosses VDDH/2 at 0.175 V/us
venv venv_src 0 pwl(0 0.9 3u 0.9 11u 1.6 12u 1.6)
renv venv_src venv 50

xload vout 0 pa_load

.control
set num_threads=1
tran 0.2n 12u 0 0.5n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata ramp.dat v(vout) v(venv) v(sw1) v(sw2) v(vddh_src) v(vddl_src) i(vddh) i(vddl) i(vla) i(vl1) i(vl2) v(xdut.c1) v(xdut.c2)
.endc
.end

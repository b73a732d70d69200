haytrack DC output stepped through VDDH/2
.include cells/haytrack.spice
.include benches/board.spice
.include benches/fullchip.spice

* envelope steps of 1.5 us from 1.05 to 1.35 V, so VOUT crosses VDDH/2 at tt and ss
venv venv_src 0 pwl(0 1.05 3u 1.05 3.01u 1.12 4.5u 1.12 4.51u 1.17 6u 1.17 6.01u 1.2 7.5u 1.2
+ 7.51u 1.23 9u 1.23 9.01u 1.27 10.5u 1.27 10.51u 1.35 12u 1.35)
renv venv_src venv 50

xload vout 0 pa_load

.control
set num_threads=1
tran 0.2n 12u 0 0.5n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata dcstep.dat v(vout) v(venv) v(sw1) v(sw2) v(vddh_src) v(vddl_src) i(vddh) i(vddl) i(vla) i(vl1) i(vl2) v(xdut.c1) v(xdut.c2)
.endc
.end

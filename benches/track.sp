haytrack tracking of a 1 MHz sine envelope
.include cells/haytrack.spice
.include benches/board.spice
.include benches/fullchip.spice

* envelope 0.25 to 1.8 V at 1 MHz through 50 ohm
venv venv_src 0 sin(1.025 0.775 1meg 0 0 0)
renv venv_src venv 50

xload vout 0 pa_load

.control
set num_threads=1
tran 0.2n 5u 0 1n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata track.dat v(vout) v(venv) v(sw1) v(sw2) v(vddh_src) v(vddl_src) i(vddh) i(vddl) i(vla) i(vl1) i(vl2) v(xdut.c1) v(xdut.c2)
.endc
.end

haytrack quiescent current at 2 V with no resistive load
.include cells/haytrack.spice
.include benches/board.spice
.include benches/fullchip.spice

* envelope held at 1.0 V through 50 ohm
venv venv_src 0 1.0
renv venv_src venv 50

cdec vout 0 200p

.control
set num_threads=1
tran 0.2n 5u 0 1n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata quiescent.dat v(vout) v(venv) v(sw1) v(sw2) v(vddh_src) v(vddl_src) i(vddh) i(vddl) i(vla) i(vl1) i(vl2) v(xdut.c1) v(xdut.c2)
.endc
.end

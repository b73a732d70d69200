rsense_ramp: core and bias under the supply ramp, 1 MHz envelope, phase current from 1 us
.include benches/board.spice

* supplies ramp in 1 us as in the full circuit
vddh vddh_src 0 pwl(0 0 1u {vdd})
rddh vddh_src VDDH 20m

* bias, with a diode load in place of each other consumer
xbias VDDH 0 iref ib_la ib_rs ib_wc ib_md1 ib_md2 ib_pc bias
xdrf iref iref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdwc ib_wc ib_wc 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdm1 ib_md1 ib_md1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdm2 ib_md2 ib_md2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdpc ib_pc ib_pc 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* envelope 0.25 to 1.8 V at 1 MHz through 50 ohm
venv venv_src 0 sin(1.025 0.775 1meg 0 0 0)
renv venv_src venv 50

* core, amplifier current measured at its pin
xla venv fb la_out repp repn sw1 sw2 VDDH 0 ib_la la
vla la_out vout 0
xdiv vout fb 0 fbdiv
xrs repp repp repn repn vout visns VDDH 0 ib_rs rsense
cvis visns 0 0.3p  ; window comparator input
xload vout 0 pa_load

* stages off: the switch nodes float on the inductors
xl1 sw1 vout phase_inductor
csw1 sw1 0 2p
xl2 sw2 vout phase_inductor
csw2 sw2 0 2p

* The phases are a bench current that takes over at 1 us: the load current less 1 mA plus a
* 10 MHz ripple of 4 mA peak to peak, so the amplifier works in its window while VOUT follows
* the envelope at up to 10 V/us.
ven en 0 pwl(0 0 1u 0 1.02u 1)
vtri tri 0 pulse(-2m 2m 0 49.9n 49.9n 0.1n 100n)
bph 0 vout i = v(en)*(2*v(venv_src)/50 + 400p*ddt(v(venv_src)) - 1m + v(tri))

.options method=gear reltol=1e-3 abstol=1e-9 vntol=1e-5
.save v(vout) v(repp) v(repn) v(visns) i(vla) @r.xrs.xrsb.rbody[i] @m.xrs.xmr3.msky130_fd_pr__pfet_g5v0d10v5[id]

.control
tran 0.25n 3u 0 0.5n
linearize v(vout) v(repp) v(repn) v(visns) i(vla) @r.xrs.xrsb.rbody[i] @m.xrs.xmr3.msky130_fd_pr__pfet_g5v0d10v5[id]
let t = time
let ila = i(vla)
let vs = v(visns)
let irs = @r.xrs.xrsb.rbody[i]
let ioff = @m.xrs.xmr3.msky130_fd_pr__pfet_g5v0d10v5[id]
let ep = v(repp) - v(vout)
let en = v(repn) - v(vout)

* R_S from its own current once the supply has settled, then the error of VISNS read back as
* amplifier current against the offset that the cell actually makes
let wr = (t ge 1.0e-6)
let rs = mean(wr*vs)/mean(wr*irs)
let err = 100*(vs/rs - ioff) - ila

* drain loops over the last 200 ns before the phases start, and VISNS just after
let ws = (t ge 0.8e-6) & (t le 0.99e-6)
let stp = 1000*vecmax(abs(ws*ep))
let stn = 1000*vecmax(abs(ws*en))
let we = (t ge 1.05e-6) & (t le 1.2e-6)
let sts = 1000*vecmax(abs(we*err))

* amplifier in its window while VOUT follows the envelope
let w = (t ge 1.2e-6)
let trms = 1000*sqrt(mean(w*err*err)/mean(w))
let tpk = 1000*vecmax(abs(w*err))
let trp = 1000*vecmax(abs(w*ep))
let trn = 1000*vecmax(abs(w*en))
let rsk = rs/1000

echo "rs_kohm = $&rsk"
echo "start_sense_err_ma = $&sts"
echo "start_repp_mv = $&stp"
echo "start_repn_mv = $&stn"
echo "track_sense_rms_ma = $&trms"
echo "track_sense_peak_ma = $&tpk"
echo "track_repp_mv = $&trp"
echo "track_repn_mv = $&trn"
.endc
.end

noise: estimate of the amplifier's output noise at VOUT from .noise, 50 ohm and 200 pF load, VOUT at 2.05 V
.include benches/board.spice
.include benches/bias_loads.spice

Vdd VDDH 0 {vdd}

* bias cell, with the input device of each other consumer on its outputs
* The reference output has no consumer in the top level and stays open, as there.
xbias VDDH 0 iref ibla ibrs ibwc ibmd1 ibmd2 ibpc bias
xloads ibwc ibmd1 ibmd2 ibpc 0 bias_loads

* envelope behind its 50 ohm source
Venv env 0 dc 1.025 ac 1
Rs env inp 50

* amplifier, divider and replica sensing
xla inp fb out repp repn sw1 sw2 VDDH 0 ibla la
xdiv out fb 0 fbdiv
xrs repp repp repn repn out visns ith VDDH 0 ibrs rsense
xstring ith 0 threshold_string
Cvis visns 0 0.3p $ window comparator input
xload out 0 pa_load

* switch nodes
* With held 0 the switch nodes float on the inductors (2 pF each), and each phase's share of the
* load current enters its switch node from a current source. While tracking, the hysteretic loop
* sets the inductor currents from the amplifier current, so the phases look like current sources
* from VOUT and the amplifier stands near zero output current. With held 1 each switch node is a
* quiet source behind its inductor, as in the pm bench, and the inductors shunt VOUT below a few MHz.
.param held=0
.param iphase={2.05/50/2}
Vph1 ph1 0 {1.01*2.05}
Rph1 ph1 sw1 {1m + (1 - held)*1e12}
Iph1 0 sw1 {(1 - held)*iphase}
xl1 sw1 out phase_inductor
Csw1 sw1 0 2p
Vph2 ph2 0 {1.01*2.05}
Rph2 ph2 sw2 {1m + (1 - held)*1e12}
Iph2 0 sw2 {(1 - held)*iphase}
xl2 sw2 out phase_inductor
Csw2 sw2 0 2p

* Leave klu out of this deck, because KLU breaks .noise.
.control
* 100 kHz steps, so that 1 and 30 MHz lie on the grid
noise v(out) venv lin 291 1meg 30meg 1

* spectra, then every generator's share integrated over the band
* figures come from benches/noise.py
set wr_singlescale
set wr_vecnames
option numdgt=9
setplot noise1
wrdata noise.dat onoise_spectrum inoise_spectrum
setplot noise2
wrdata noise_parts.dat all
.endc
.end

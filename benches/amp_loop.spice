* amplifier loop with its own bias and the idle stages, probed between FB and INN
* A quiet source behind rphase at each switch node stands in for a conducting phase, because a
* switching stage has no small-signal operating point. Across the 1 ohm DCRs the two carry iphase
* into OUT. A large rphase cuts them off, and the idle stages alone hold the switch nodes.
.subckt amp_loop ENV OUT VDDH VDDL iphase=0 rphase=1m
xbias VDDH 0 iref ib ibr ibw ibm1 ibm2 ibp bias $ iref has no consumer in the top level either
xloads ibw ibm1 ibm2 ibp 0 bias_loads
Rs ENV inp 50
xla inp inn OUT repp repn sw1 sw2 VDDH 0 ib la
xdiv OUT fb 0 fbdiv
xrs repp repp repn repn OUT visns ith VDDH 0 ibr rsense
xstring ith 0 threshold_string
Cvis visns 0 0.3p $ window comparator input

* phases, c and en held low by kit buffers on vddl
xbc 0 0 0 VDDL VDDL c sky130_fd_sc_hd__buf_2
xben 0 0 0 VDDL VDDL en sky130_fd_sc_hd__buf_2
xst1 c en sw1 VDDH VDDL 0 stage
xst2 c en sw2 VDDH VDDL 0 stage
Vph1 ph1 0 {vout + iphase/2}
Rph1 ph1 sw1 {rphase}
Vph2 ph2 0 {vout + iphase/2}
Rph2 ph2 sw2 {rphase}
xl1 sw1 OUT phase_inductor
xl2 sw2 OUT phase_inductor
cw_sw1 sw1 0 0.5p
cw_sw2 sw2 0 0.5p

* loop probes
Vprb inn fb dc 0 ac {vac}
Iprb 0 fb dc 0 ac {iac}
.ends amp_loop

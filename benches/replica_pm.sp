replica_pm: drain loops of the pmos and nmos replicas
.include benches/board.spice
.include benches/bias_loads.spice

Vdd VDDH 0 {vdd}

* bias cell, with the input device of each other consumer on its outputs
xbias VDDH 0 iref ibla ibrs ibwc ibmd1 ibmd2 ibpc bias
xloads ibwc ibmd1 ibmd2 ibpc 0 bias_loads

Venv env 0 {vout/2}
Rs env inp 50
xla inp fb out repp repn rff1 rff2 VDDH 0 ibla la
xdiv out fb 0 fbdiv
xrs repp repps repn repns out visns ith VDDH 0 ibrs rsense
xstring ith 0 threshold_string
Cvis visns 0 0.3p $ window comparator input
* stages off, as when the amplifier carries the load: the switch nodes float on the inductors
xl1 rff1 out phase_inductor
Csw1 rff1 0 2p
xl2 rff2 out phase_inductor
Csw2 rff2 0 2p
Isrc out 0 {isrc}

* probes, sense side on the right
Vprbp repps repp dc 0 ac {vacp}
Iprbp 0 repp dc 0 ac {iacp}
Vprbn repns repn dc 0 ac {vacn}
Iprbn 0 repn dc 0 ac {iacn}

.param vacp=1 iacp=0 vacn=0 iacn=0
.save v(repp) v(repps) v(repn) v(repns) i(vprbp) i(vprbn)

.control
ac dec 40 1 5g
alterparam vacp=0
alterparam iacp=1
reset
ac dec 40 1 5g
alterparam iacp=0
alterparam vacn=1
reset
ac dec 40 1 5g
alterparam vacn=0
alterparam iacn=1
reset
ac dec 40 1 5g

* Middlebrook's double injection for each loop
setplot ac4
let tvp = -ac1.v(repp)/ac1.v(repps)
let tip = (1 + ac2.i(vprbp))/(-ac2.i(vprbp))
let tp = (tvp*tip - 1)/(tvp + tip + 2)
let tvn = -ac3.v(repn)/ac3.v(repns)
let tin = (1 + ac4.i(vprbn))/(-ac4.i(vprbn))
let tn = (tvn*tin - 1)/(tvn + tin + 2)

* figures come from benches/loop.py
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata replica_pm.dat tp tn
.endc
.end

.subckt la INP INN OUT REPP REPN RFF1 RFF2 VDDH VSS IB

* bias from IB, 6 uA units
XMb0 nb0 IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit nmos mirror
XMb0c IB vcn nb0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit nmos cascode, drain of Mb0 matches the sinks
XMb1 nb1 IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb1c vbp IB nb1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide so its gate can sit on IB
XMb2 nb2 vbp VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 m=2 mult=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit pmos mirror
XMb2c vbp vcp nb2 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 m=2 mult=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit pmos cascode
XMb3 vcn vbp VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ unit W/L at l = 4, the 2 um bin draws body current with 3.8 V across
XMb4 vcn vcn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ puts 0.3 V across the nmos mirrors
XMb5 vcp IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb6 vcp vcp VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ puts 0.3 V across the pmos mirrors

* input pair
XMt t1 vbp VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 m=128 mult=128 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 768 uA tail
XMtc tail vcp t1 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 m=128 mult=128 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM1 fl INN tail tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 m=12 mult=12 ad=29 as=29 pd=200.58 ps=200.58 $ moderate inversion, gm sets the crossover
XM2 fr INP tail tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 m=12 mult=12 ad=29 as=29 pd=200.58 ps=200.58

* folded cascode
XMn3 fl IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 m=114 mult=114 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 684 uA sinks, 300 uA left for each folded branch
XMn4 fr IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 m=114 mult=114 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMn5 dl vcn fl VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=50 mult=50 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit density at 300 uA
XMn6 xn vcn fr VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=50 mult=50 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp7 sl dlp VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=6 l=1 m=50 mult=50 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit W/L at l = 1, a quarter of the gate for the mirror pole
XMp8 sr dlp VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=6 l=1 m=50 mult=50 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMp9 dlp vcp sl VDDH sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 m=50 mult=50 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMp10 xp vcp sr VDDH sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 m=50 mult=50 ad=3.48 as=3.48 pd=24.58 ps=24.58

* floating source and class-AB control
XMfp dl vabp dlp VDDH sky130_fd_pr__pfet_g5v0d10v5 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ copy of Mabp
XMfn dlp vabn dl VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ copy of Mabn
XMabp xn vabp xp VDDH sky130_fd_pr__pfet_g5v0d10v5 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ density of Mqp2 at half the branch current
XMabn xp vabn xn VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ density of Mqn2 at half the branch current
XMqp1 q1 q1 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=9.75 l=0.6 ad=2.83 as=2.83 pd=20.08 ps=20.08 $ one output pmos finger
XMqp2 vabp vabp q1 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMqs nqs IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 30 uA, 3 mA standing in the output stage
XMqsc vabp vcn nqs VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMqsp nqsp vbp VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 m=5 mult=5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 30 uA
XMqspc vabn vcp nqsp VDDH sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 m=5 mult=5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMqn2 vabn vabn q2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMqn1 q2 q2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one output nmos finger

* output stage and replicas
XMpo OUT xp VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=9.75 l=0.6 m=100 mult=100 ad=2.83 as=2.83 pd=20.08 ps=20.08 $ 3.6 V at 80 mA from 4.5 V, l = 0.6 um for a light gate and low body current
XMno OUT xn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.6 m=100 mult=100 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.4 um2 fingers, a larger gate slows the loop
XMpr REPP xp VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=9.75 l=0.6 m=4 mult=4 ad=2.83 as=2.83 pd=20.08 ps=20.08 $ 4/100 replica, four fingers for matching area
XMnr REPN xn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.6 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/100 replica, four fingers for matching area

* cascoded miller compensation
* The capacitors return to the cascode sources instead of the output gates, so the output pole
* sits near (1/50 ohm + gm2 Cc/Cgate)/200 pF and no right-half-plane zero needs a nulling resistor.
* The small series resistors damp the cascode nodes and were worth 3 degrees at ff. Keep both
* short, because the zero of each with its capacitor lifts the loop above unity again near
* 100 MHz while the output device on its side carries tens of milliamperes: Rzp while the
* amplifier sources into 200 pF alone, Rzn while it sinks on the falling slopes of tracking.
XCcp sr ccp sky130_fd_pr__cap_mim_m3_1 w=53 l=53 $ 5.6 pF
XRzp ccp OUT VSS sky130_fd_pr__res_high_po w=4 l=0.51 $ about 0.15 kohm
XCcn fr ccn sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7 $ 4.0 pF
XRzn ccn OUT VSS sky130_fd_pr__res_high_po w=8 l=0.51 $ about 75 ohm, the peak stays under 0.75 sinking 40 mA at ss

* ripple feed-forward
* OUT enters the mirror side of the fold through two copies of a switch-node branch, so the gate
* integrates V(SW1) + V(SW2) - 2 VOUT and the envelope does not leak into the ripple path.
* The weight is gm2 L / Cgate, with the output gates alone at xp because the miller current
* returns through the cascodes. On the extracted core the la_ripple bench leaves 16 to 18% of
* the inductor ripple at 5 to 15 MHz (tt).
XCf1 RFF1 f1 sky130_fd_pr__cap_mim_m3_1 w=57.5 l=57.5 $ 6.6 pF
XRf1 f1 xp VSS sky130_fd_pr__res_high_po w=1 l=440 $ 144 kohm
XCf2 RFF2 f2 sky130_fd_pr__cap_mim_m3_1 w=57.5 l=57.5
XRf2 f2 xp VSS sky130_fd_pr__res_high_po w=1 l=440
XCfo OUT fo sky130_fd_pr__cap_mim_m3_1 w=57.5 l=57.5 m=2 mult=2
XRfo fo dl VSS sky130_fd_pr__res_high_po w=1 l=440 m=2 mult=2 $ enters inverted through Mp7 and Mp8
.ends la

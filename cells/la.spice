.subckt la INP INN OUT REPP REPN RFF1 RFF2 VDDH VSS IB

* bias from IB, 6 uA units
XMb0 nb0 IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; unit nmos mirror
XMb0c IB vcn nb0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; unit nmos cascode, drain of Mb0 matches the sinks
XMb1 nb1 IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb1c vbp IB nb1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; wide so its gate can sit on IB
XMb2 nb2 vbp VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 m=2 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; unit pmos mirror
XMb2c vbp vcp nb2 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 m=2 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; unit pmos cascode
XMb3 vcn vbp VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMb4 vcn vcn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; puts 0.3 V across the nmos mirrors
XMb5 vcp IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb6 vcp vcp VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; puts 0.3 V across the pmos mirrors

* input pair
XMt t1 vbp VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 m=48 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; 288 uA tail
XMtc tail vcp t1 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 m=48 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM1 fl INN tail tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 m=4 ad=29 as=29 pd=200.58 ps=200.58  ; weak inversion for gm, offset near 1 mV
XM2 fr INP tail tail sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 m=4 ad=29 as=29 pd=200.58 ps=200.58

* folded cascode
XMn3 fl IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 m=49 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 294 uA sinks, 150 uA left for each folded branch
XMn4 fr IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 m=49 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMn5 dl vcn fl VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=25 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; unit density at 150 uA
XMn6 xn vcn fr VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp7 sl dlp VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 m=25 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; 150 uA, so the output gates slew at the 1 MHz envelope
XMp8 sr dlp VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 m=25 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMp9 dlp vcp sl VDDH sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 m=25 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMp10 xp vcp sr VDDH sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 m=25 ad=3.48 as=3.48 pd=24.58 ps=24.58

* floating source and class-AB control
XMfp dl vabp dlp VDDH sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58  ; copy of Mabp
XMfn dlp vabn dl VSS sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58  ; copy of Mabn
XMabp xn vabp xp VDDH sky130_fd_pr__pfet_g5v0d10v5 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58  ; strong inversion keeps the idle side low
XMabn xp vabn xn VSS sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMqp1 q1 q1 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=26 l=1.6 ad=7.54 as=7.54 pd=52.58 ps=52.58  ; 1/100 of the output pmos
XMqp2 vabp vabp q1 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMqs nqs IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 30 uA
XMqsc vabp vcn nqs VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMqsp nqsp vbp VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 m=5 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; 30 uA
XMqspc vabn vcp nqsp VDDH sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 m=5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMqn2 vabn vabn q2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMqn1 q2 q2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; 1/100 of the output nmos

* output stage and replicas
XMpo OUT xp VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=26 l=1.6 m=100 ad=7.54 as=7.54 pd=52.58 ps=52.58  ; 3.6 V at 80 mA from 4.5 V
XMno OUT xn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 m=100 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; fingers drawn as the replica
XMpr REPP xp VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=26 l=1.6 ad=7.54 as=7.54 pd=52.58 ps=52.58  ; 1/100 replica
XMnr REPN xn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; 1/100 replica

* miller compensation
XCcp xp ccp sky130_fd_pr__cap_mim_m3_1 w=45 l=45  ; 4.1 pF
XRzp ccp OUT VSS sky130_fd_pr__res_high_po w=2 l=10  ; 1.8 kohm, zero near the load pole
XCcn xn ccn sky130_fd_pr__cap_mim_m3_1 w=12 l=12  ; small, the nmos gate follows xp through the class-AB pair
XRzn ccn OUT VSS sky130_fd_pr__res_high_po w=2 l=10

* ripple feed-forward
* OUT enters the mirror side of the fold through two copies of a switch-node branch, so the gate
* integrates V(SW1) + V(SW2) - 2 VOUT and the envelope does not leak into the ripple path.
* the branches run at a quarter of the full weight, because at full weight the OUT branch drew
* more than a folded branch carries while VOUT followed the 1 MHz envelope, and the loop let go
XCf1 RFF1 f1 sky130_fd_pr__cap_mim_m3_1 w=57.5 l=57.5  ; 6.6 pF
XRf1 f1 xp VSS sky130_fd_pr__res_high_po w=1 l=440  ; 144 kohm, a quarter of the full weight gm2 L / (Cgate + Cc)
XCf2 RFF2 f2 sky130_fd_pr__cap_mim_m3_1 w=57.5 l=57.5
XRf2 f2 xp VSS sky130_fd_pr__res_high_po w=1 l=440
XCfo OUT fo sky130_fd_pr__cap_mim_m3_1 w=57.5 l=57.5 m=2
XRfo fo dl VSS sky130_fd_pr__res_high_po w=1 l=440 m=2  ; enters inverted through Mp7 and Mp8

cw_xp xp VSS 0.3p  ; wire load estimate
cw_xn xn VSS 0.1p  ; wire load estimate
cw_out OUT VSS 1p  ; wire load estimate
.ends la

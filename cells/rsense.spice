.subckt rsense REPP REPPS REPN REPNS VOUT VISNS ITH VDDH VSS IB

* reference from IB, degenerated so the offset ratio rests on resistor matching
XMr0 x0 IB sr0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ long, 80 um2, and light on IB
XMr0c IB IB x0 x0 sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide, gate on IB, sets the drain of Mr0 as Mr1c sets Mr1
XRr0 sr0 VSS VSS sky130_fd_pr__res_high_po w=2 l=153 $ 25 kohm

* offset current, 25 x IB
XMr1 x1 IB sr1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMr1c vbo IB x1 x1 sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRr1 sr1 VSS VSS sky130_fd_pr__res_high_po w=2 l=153
XMr2c vbo vcq o2 o2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ density of Mr3c
XMr2 o2 vbo sp2 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit, 32 um2 keeps vbo near 2 pF
XRr2 VDDH sp2 VSS sky130_fd_pr__res_high_po w=2 l=153 $ 25 kohm
XMr3 o3 vbo sp3 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 m=25 mult=25 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRr3 VDDH sp3 VSS sky130_fd_pr__res_high_po w=2 l=153 m=25 mult=25 $ 25 units of Rr2, so width bias cancels
XMr3c VISNS vcq o3 o3 sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ one device, light on VISNS
* threshold current of wcmp, 2 x IB, two more units of the offset array
* The window's position in amplifier current then rests on the matching of units of one array.
XMth cth vbo sth VDDH sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 m=2 mult=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRth VDDH sth VSS sky130_fd_pr__res_high_po w=2 l=153 m=2 mult=2
XMthc ITH vcq cth cth sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ density of Mr3c

* bias lines, 6 uA units
XMr4 x4 IB sr4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMr4c vbp IB x4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRr4 sr4 VSS VSS sky130_fd_pr__res_high_po w=0.5 l=38
XMr5 vbp vbp VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 m=2 mult=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit pmos
XMr6 vbn vbp VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 m=2 mult=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMr7 vbn vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit nmos
XMr8 vcn vbp VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMr9 vcn vcn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ nmos cascode gates near 1.2 V
XMr10 vcp vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMr11 vcp vcp VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pmos cascode gates near VDDH - 1.6 V
XMr12 vcq vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 24 uA, vcq follows the VDDH ramp and settles from cascode kicks in a few ns
XMr13 vcq vcq VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=5 m=4 mult=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ near VDDH - 2.1 V, so Mpdc stays saturated and Mpd sees the drain voltage of Mpm
XMr18 vcs vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMr19 vcs vcs VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ near VDDH - 1.8 V, leaves REPP room up to VDDH - 0.9 V
XMr16 vcl vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMr17 vcl vcl VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clip gate near VDDH - 3.2 V

* cascode gate of the replica sinks
* A follower drives vcr, because a diode alone charged the M1c and M2c gates in 2 us after the
* supply ramp and let REPP swings kick vcr by a volt. Mr15b matches Mr20, so vcr = Vgs(Mr15) + 0.2 V.
XMr14 vcrg vbp VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 m=2 mult=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMr15b vcrg vcrg vcrm vcrm sky130_fd_pr__nfet_g5v0d10v5 w=9 l=2 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMr15 vcrm vcrm nvr nvr sky130_fd_pr__nfet_g5v0d10v5 w=9 l=2 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ M1c density at 0.8 mA
XRvr nvr VSS VSS sky130_fd_pr__res_high_po w=1 l=50 $ 17 kohm, 0.2 V keeps M1c saturated at 0.8 mA and 85 C with REPP at 0.5 V
XMr20 VDDH vcrg vcr vcr sky130_fd_pr__nfet_g5v0d10v5 w=9 l=2 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMr21 vcr vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCvr vcr VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF against kicks from a1 and a2

* drain loop amplifier, pmos replica side, complementary inputs folded into one output
XMtpp tpp vbp VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMpap bap REPPS tpp tpp sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low end of the VOUT range
XMpbp bbp VOUT tpp tpp sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMtnp tnp vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnap tap REPPS tnp VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ high end of the VOUT range
XMnbp tbp VOUT tnp VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMstap tap vbp VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 m=2 mult=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMstbp tbp vbp VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 m=2 mult=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMcpap oap vcp tap VDDH sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 m=2 mult=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMcpbp gp vcp tbp VDDH sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 m=2 mult=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMcnap oap vcn bap VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=3 mult=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcnbp gp vcn bbp VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=3 mult=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsap bap oap VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 m=3 mult=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsbp bbp oap VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 m=3 mult=3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* drain loop amplifier, nmos replica side, complementary inputs folded into one output
XMtpn tpn vbp VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMpan ban REPNS tpn tpn sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low end of the VOUT range
XMpbn bbn VOUT tpn tpn sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMtnn tnn vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnan tan REPNS tnn VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ high end of the VOUT range
XMnbn tbn VOUT tnn VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMstan tan vbp VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 m=2 mult=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMstbn tbn vbp VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 m=2 mult=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMcpan oan vcp tan VDDH sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 m=2 mult=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMcpbn gn vcp tbn VDDH sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1 m=2 mult=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMcnan oan vcn ban VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=3 mult=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcnbn gn vcn bbn VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=3 mult=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsan ban oan VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 m=3 mult=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsbn bbn oan VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 m=3 mult=3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Cascodes in the sense paths sit in their own wells (isolated p-wells for nmos) with body on source,
* so impact-ionization current at high drain voltage returns through the mirror instead of adding to it.

* pmos replica sink and its copy
XM1 a1 gp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=170 l=2.8 m=4 mult=4 ad=49.3 as=49.3 pd=340.58 ps=340.58 $ four units of M2, W/L 61 in triode at 0.8 mA a unit, 476 um2 a unit for the copy ratio at 5 mA
XM1c REPP vcr a1 a1 sky130_fd_pr__nfet_g5v0d10v5 w=450 l=1.5 m=4 mult=4 ad=130.5 as=130.5 pd=900.58 ps=900.58 $ saturated at 0.8 mA a unit with REPP at 0.5 V, l = 1.5 for low drain feedback
XM2 a2 gp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=170 l=2.8 ad=49.3 as=49.3 pd=340.58 ps=340.58
XM2c pd vcr a2 a2 sky130_fd_pr__nfet_g5v0d10v5 w=450 l=1.5 ad=130.5 as=130.5 pd=900.58 ps=900.58
XMgc VSS vcn gp gp sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds gp below about 2.2 V
XCmp gp zp sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7 $ 4 pF against the 2,400 um2 of M1 and M2, holds the 80 mA crossover below the pole of M1 in triode
XRzp zp REPP VSS sky130_fd_pr__res_high_po w=1 l=9 $ 3 kohm, the gain above the zero stays under unity at ss, 5.5 V, -30 C
XMpd e1 pd VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58 $ W/L 50, 0.8 mA within 0.9 V, 200 um2 keeps the pole of pd near 1 ns at the window current
XMpdc pd vcq e1 e1 sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58 $ W/L of Mpd, short so e1 and vcq carry little gate
XMpm e2 pd VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58
XMpmc VISNS vcq e2 e2 sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58

* standing current into REPP
* The replica alone carries a few uA while the amplifier sinks, which let REPP fall behind VOUT at
* 10 V/us and cut M1 off. Eight units into REPP keep M1 and the copy conducting, and leave the
* sense mirrors 24 uA, which holds their poles fast when the replica turns on from its minimum.
* Their twin on the NMOS side takes the same current out of VISNS.
XMib1 c1 vbo si1 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 m=8 mult=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRib1 VDDH si1 VSS sky130_fd_pr__res_high_po w=2 l=153 m=8 mult=8
XMib1c REPP vcs c1 c1 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nmos replica source and its copy
XM3 b3 gn VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 m=4 mult=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ four units of M4, each saturated with 0.3 V at 0.25 mA
XM3c REPN vcp b3 b3 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 m=4 mult=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM4 b4 gn VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM4c nd vcp b4 b4 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMgcn VDDH vcp gn gn sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds gn above about VDDH - 2.4 V
XCmn gn zn sky130_fd_pr__cap_mim_m3_1 w=31.7 l=31.7 $ 2 pF against the four M3 units
XRzn zn REPN VSS sky130_fd_pr__res_high_po w=1 l=12 $ 4 kohm, the gain above the zero sits under unity and rises with IB at ss, 5.5 V
XMnd f1 nd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ W/L 5, 20 um2 keeps the pole of nd near 1 ns
XMndc nd vcn f1 f1 sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMnm f2 nd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMnmc VISNS vcn f2 f2 sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* standing current out of REPN, equal to the one into REPP
XMsd c3 vbo si3 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 m=8 mult=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRsd VDDH si3 VSS sky130_fd_pr__res_high_po w=2 l=153 m=8 mult=8
XMsdc vsn vcs c3 c3 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsnd vsn vsn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 m=8 mult=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMsn REPN vsn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=8 m=8 mult=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ long, saturated from REPN = 0.5 V

* sense resistor and clip
XRsa VISNS rsb VSS sky130_fd_pr__res_high_po w=2 l=23.38 $ 4 kohm
XRsb rsb VSS VSS sky130_fd_pr__res_high_po w=2 l=4.92 $ 1 kohm, also returns the clip current
XMcl rsb vcl VISNS VISNS sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58 $ holds VISNS near VDDH - 1.6 V
.ends rsense

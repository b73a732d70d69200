.subckt mdcr SW VOUT ISNS VDDH VSS IB

* inductor replica and reference
* Both halves are divided by two toward mid, so the pair sees V(VOUT)/2 + 0.35 V plus half the DCR drop
* and stays in its common-mode range at VOUT = 3.6 V. The level of mid cancels in the difference.
* The divider capacitors go to VDDH and VSS in the ratio of mid, never to mid itself. On mid they
* coupled 10 pF of VOUT into a 47 kohm node, which swung mid and casc with VOUT and pulled ISNS
* down to 0.1 V with no phase current.
xrx SW cx VSS sky130_fd_pr__res_high_po_0p35 l=1002.3 $ 1 Mohm, Rx Cx = L/DCR = 10 us
xra cx mid VSS sky130_fd_pr__res_high_po_0p35 l=1002.3 $ equal to xrx for a ratio of one half
xcx1 cx VOUT sky130_fd_pr__cap_mim_m3_1 w=70.55 l=70.55 $ 10 pF
xcx2h cx VDDH sky130_fd_pr__cap_mim_m3_1 w=26.31 l=26.31 $ 1.4 pF, with xcx2l equal to xcx1, split as mid is
xcx2l cx VSS sky130_fd_pr__cap_mim_m3_1 w=65.42 l=65.42 $ 8.6 pF
xrtop VOUT ref VSS sky130_fd_pr__res_high_po_0p35 l=1002.3 $ copy of the replica network on VOUT
xrbot ref mid VSS sky130_fd_pr__res_high_po_0p35 l=1002.3
xctop ref VOUT sky130_fd_pr__cap_mim_m3_1 w=70.55 l=70.55
xcboth ref VDDH sky130_fd_pr__cap_mim_m3_1 w=26.31 l=26.31
xcbotl ref VSS sky130_fd_pr__cap_mim_m3_1 w=65.42 l=65.42
xrmid1 VDDH mid VSS sky130_fd_pr__res_high_po_0p35 l=345.8 $ mid at 0.14 VDDH, 12 uA
xrmid2 mid VSS VSS sky130_fd_pr__res_high_po_0p35 l=55.2

* bias
xnib IB IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 12 uA input diode
xnpb pbias IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xppb pbias pbias VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 12 uA unit
xcpb VDDH pbias sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF

* output cascode gate
* casc sits one cascode Vsg and 0.9 V below VDDH, so the output sources keep their headroom at
* 4.5 V and -30 C. Taken from a fixed fraction of VDDH it left them 0.2 V and cost a fifth of the gain.
xncs casc IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 12 uA
xpcr casc casc csrc VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4.5 l=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ xpcas at its density
xrcs VDDH csrc VSS sky130_fd_pr__res_high_po_0p35 l=74.27 $ 75 kohm, 0.9 V for the vov of xpoff and xpm2o

* degenerated input pair
xps1 s1 pbias VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 48 uA, covers the 0.6 A end
xps2 s2 pbias VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp1 d1 cx s1 s1 sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 $ wide for gm against xrdeg, own well
xp2 d2 ref s2 s2 sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
xrdeg s1 s2 VSS sky130_fd_pr__res_high_po_0p35 l=5.72 $ 6.7 kohm, gain = 2 xrload / xrdeg

* current outputs
xn1 d1 d1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ long, the output swings 4 V
xn2 d2 d2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn1o ISNS d1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn2o m2 d2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpm2 m2 m2 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ vov 0.35 V at 48 uA
xpm2o top m2 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58

* output level
xpoff top pbias VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4 m=2 mult=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 36 uA sets 1.8 V at zero current
* The output sources share one cascode. Without it their drain conductance at -30 C cost a tenth of the gain.
xpcas ISNS casc top VDDH sky130_fd_pr__pfet_g5v0d10v5 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ short, small drain load on ISNS
xccasc VDDH casc sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
xrload ISNS VSS VSS sky130_fd_pr__res_high_po_0p35 l=51.19 $ 52 kohm, 30 MHz into the pcmp input and its wire

cw_cx cx VSS 0.03p $ wire load estimate
cw_ref ref VSS 0.03p $ wire load estimate
cw_mid mid VSS 0.04p $ wire load estimate
cw_pbias pbias VSS 0.02p $ wire load estimate
cw_casc casc VSS 0.02p $ wire load estimate
cw_top top VSS 0.02p $ wire load estimate
.ends mdcr

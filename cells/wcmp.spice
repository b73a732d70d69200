.subckt wcmp VISNS CM CMH ITH VDDH VDDL VSS IB

* bias, degenerated as in rsense
xnibc IB IB xib xib sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide cascode, sets the drain of xnib as xnpbc sets xnpb
xnib xib IB sib VSS sky130_fd_pr__nfet_g5v0d10v5 w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ strong inversion, 500 um2 for the tail ratio
xrib sib VSS VSS sky130_fd_pr__res_high_po w=2 l=153 $ 25 kohm, 0.3 V at 12 uA
xnpbc pbias IB xpb xpb sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xnpb xpb IB spb VSS sky130_fd_pr__nfet_g5v0d10v5 w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58
xrpb spb VSS VSS sky130_fd_pr__res_high_po w=2 l=153
xppb pbias pbias VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 12 uA unit of the comparator sources
xcpb VDDH pbias sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF

* thresholds
* ITH, two units of the offset array of rsense, enters the string at its top, so the port is the
* upper threshold node itself, and both thresholds follow the offset of VISNS.
* R_S of rsense is two heads in 5 kohm, so the string is built of 2.5 kohm units of the same width
* and keeps that ratio of heads to body over corners and temperature. Each node sits at
* (25 IB + I/100) x R_S for its LA current I, with I_U = -0.875 mA and I_L = -2.125 mA at 12 uA of IB.
xrw1 ITH lower VSS sky130_fd_pr__res_high_po w=2 l=14.792 $ 1.042 units, window 62.5 mV at 12 uA
xrl1 lower l1 VSS sky130_fd_pr__res_high_po w=2 l=14.15 $ 2.5 kohm unit, half of R_S
xrl2 l1 l2 VSS sky130_fd_pr__res_high_po w=2 l=14.15
xrl3 l2 l3 VSS sky130_fd_pr__res_high_po w=2 l=14.15
xrl4 l3 l4 VSS sky130_fd_pr__res_high_po w=2 l=14.15
xrl5 l4 l5 VSS sky130_fd_pr__res_high_po w=2 l=14.15
xrl6 l5 l6 VSS sky130_fd_pr__res_high_po w=2 l=14.15
xrl7 l6 l7 VSS sky130_fd_pr__res_high_po w=2 l=14.15
xrl8 l7 l8 VSS sky130_fd_pr__res_high_po w=2 l=14.15
xrl9 l8 l9 VSS sky130_fd_pr__res_high_po w=2 l=14.15
xrl10 l9 l10 VSS sky130_fd_pr__res_high_po w=2 l=14.15
xrl11 l10 l11 VSS sky130_fd_pr__res_high_po w=2 l=14.15
xrl12 l11 l12 VSS sky130_fd_pr__res_high_po w=2 l=14.15
xrl13 l12 l13 VSS sky130_fd_pr__res_high_po w=2 l=14.15
xrl14 l13 l14 VSS sky130_fd_pr__res_high_po w=2 l=14.15
xrl15 l14 l15 VSS sky130_fd_pr__res_high_po w=2 l=14.15
xrl16 l15 l16 VSS sky130_fd_pr__res_high_po w=2 l=14.15
xrl17 l16 l17 VSS sky130_fd_pr__res_high_po w=2 l=14.15
xrl18 l17 l18 VSS sky130_fd_pr__res_high_po w=2 l=14.15
xrl19 l18 l19 VSS sky130_fd_pr__res_high_po w=2 l=14.15
xrl20 l19 l20 VSS sky130_fd_pr__res_high_po w=2 l=14.15
xrl21 l20 l21 VSS sky130_fd_pr__res_high_po w=2 l=14.15
xrl22 l21 l22 VSS sky130_fd_pr__res_high_po w=2 l=14.15
xrl23 l22 VSS VSS sky130_fd_pr__res_high_po w=2 l=17.677 $ 1.229 units, lower 23.229 units = 1.394 V at 12 uA
xcupper ITH VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF against kickback
xclower lower VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF against kickback

* upper comparator
xput tailu pbias VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 m=24 mult=24 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 288 uA tail
xpu1 d1u VISNS tailu tailu sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ four units, short for speed, 2.7 mV sigma a side
xpu2 d2u ITH tailu tailu sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnu1 d1u d1u VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode loads keep the swing small, four units as the pair
xnu2 d2u d2u VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnu5 d1u d2u VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 m=4 mult=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ cross pair at 3/4 of the diodes, gain without hysteresis
xnu6 d2u d1u VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 m=4 mult=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnu3 mu d1u VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half of the four diode units
xpu3 mu mu VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpu4 set_n mu VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnu4 set_n d2u VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* set_n balances at the level of mu, 1.5 V above where a logic gate trips, which left 18 mV of
* offset. A second stage that copies the mu branch trips exactly at that balance.
xpu5 set set_n VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of xpu3
xnu7 set d1u VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of xnu3

* lower comparator
xplt taill pbias VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 m=24 mult=24 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 288 uA tail
xpl1 d1l lower taill taill sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as the upper comparator
xpl2 d2l VISNS taill taill sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnl1 d1l d1l VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnl2 d2l d2l VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnl5 d1l d2l VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 m=4 mult=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnl6 d2l d1l VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 m=4 mult=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnl3 ml d1l VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpl3 ml ml VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpl4 reset_n ml VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnl4 reset_n d2l VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpl5 reset reset_n VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnl7 reset d1l VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* set-reset latch
xpq1 nq set VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nor gates, pmos stack at twice the nmos
xpq2 latch_n latch nq VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnq1 latch_n set VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnq2 latch_n latch VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpqb1 nqb reset VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpqb2 latch latch_n nqb VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnqb1 latch reset VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnqb2 latch latch_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* outputs
xpcmh CMH latch_n VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the pcmp select line
xncmh CMH latch_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcm CM latch_n VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ down shift, wide for 1.62 V of drive
xncm CM latch_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

cw_ith ITH VSS 0.04p $ wire load estimate
cw_lower lower VSS 0.04p $ wire load estimate
cw_pbias pbias VSS 0.03p $ wire load estimate
cw_set set VSS 0.02p $ wire load estimate
cw_reset reset VSS 0.02p $ wire load estimate
cw_latch_n latch_n VSS 0.02p $ wire load estimate
.ends wcmp

.subckt wcmp VISNS CM CMH VDDH VDDL VSS IB

* bias
xnib IB IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 12 uA input diode
xnpt pthresh IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xppt pthresh pthresh VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long, sets the threshold current
xnpb pbias IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xppb pbias pbias VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 12 uA unit of the comparator sources
* The threshold current has its own gate line. On a shared line the switching comparators
* moved both thresholds by 20 to 30 mV.
xcpt VDDH pthresh sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF
xcpb VDDH pbias sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF

* thresholds
xpth upper pthresh VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 24 uA into the string
xrwin upper lower VSS sky130_fd_pr__res_high_po_1p41 l=26.85 $ window, 200 mV at 12 uA of IB
xrlow lower VSS VSS sky130_fd_pr__res_high_po_1p41 l=225.6 $ lower threshold, 1.325 V at 12 uA of IB
xcupper upper VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF against kickback
xclower lower VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF against kickback

* upper comparator
xput tailu pbias VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 72 uA tail
xpu1 d1u VISNS tailu tailu sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ short for speed, 5 mV sigma
xpu2 d2u upper tailu tailu sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnu1 d1u d1u VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode loads keep the swing small
xnu2 d2u d2u VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnu5 d1u d2u VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ cross pair at 3/4 of the diodes, gain without hysteresis
xnu6 d2u d1u VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnu3 mu d1u VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x output mirror
xpu3 mu mu VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpu4 set_n mu VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnu4 set_n d2u VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* lower comparator
xplt taill pbias VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 72 uA tail
xpl1 d1l lower taill taill sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as the upper comparator
xpl2 d2l VISNS taill taill sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnl1 d1l d1l VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnl2 d2l d2l VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnl5 d1l d2l VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnl6 d2l d1l VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnl3 ml d1l VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpl3 ml ml VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpl4 reset_n ml VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnl4 reset_n d2l VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* set-reset latch
xpq1 latch set_n VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum nand gates
xpq2 latch latch_n VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnq1 latch set_n nq VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnq2 nq latch_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpqb1 latch_n reset_n VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpqb2 latch_n latch VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnqb1 latch_n reset_n nqb VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnqb2 nqb latch VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* outputs
xpcmh CMH latch_n VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the pcmp select line
xncmh CMH latch_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcm CM latch_n VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ down shift, wide for 1.62 V of drive
xncm CM latch_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends wcmp

.subckt stage C EN SW VDDH VDDL VSS

* complements on vddl
xincn cb C VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xincp cb C VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 V pfet at 1.62 V gate drive
xinenn enb EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xinenp enb EN VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 V pfet at 1.62 V gate drive

* level shifters
xlscn1 cx C VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 8x the pull-up at 1.62 V gate drive
xlscn2 cy cb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 8x the pull-up at 1.62 V gate drive
xlscp1 cx cy VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak cross-coupled load
xlscp2 cy cx VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak cross-coupled load
xlsen1 ex EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 8x the pull-up at 1.62 V gate drive
xlsen2 ey enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 8x the pull-up at 1.62 V gate drive
xlsep1 ex ey VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak cross-coupled load
xlsep2 ey ex VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak cross-coupled load

* shifter buffers
* cy falls first when c falls and cx when c rises, so each switch is turned off by a fast edge
xbc1n con_b cy VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light load on the shifter
xbc1p con_b cy VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ light load on the shifter
xbc2n con con_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives one gate input
xbc2p con con_b VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives one gate input
xbc3n coff_b cx VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light load on the shifter
xbc3p coff_b cx VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ light load on the shifter
xbc4n coff coff_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives one gate input
xbc4p coff coff_b VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives one gate input
xbe1n en_h ex VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives two gate inputs
xbe1p en_h ex VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives two gate inputs

* non-overlap gates
xghn1 hs_b con ghm1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3x stack, drives the high-side chain
xghn2 ghm1 en_h ghm2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3x stack
xghn3 ghm2 lsoff_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3x stack
xghp1 hs_b con VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the first high-side inverter
xghp2 hs_b en_h VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the first high-side inverter
xghp3 hs_b lsoff_d VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the first high-side inverter
xgln1 ls_b coff glm1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 3x stack, drives the low-side chain
xgln2 glm1 en_h glm2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 3x stack
xgln3 glm2 hsoff_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 3x stack
xglp1 ls_b coff VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ matches the first low-side inverter
xglp2 ls_b en_h VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ matches the first low-side inverter
xglp3 ls_b hsoff_d VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ matches the first low-side inverter

* high-side driver
xhd1n hd1 hs_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper 4
xhd1p hd1 hs_b VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ taper 4
xhd2n hd2 hd1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ taper 4
xhd2p hd2 hd1 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ taper 4
xhd3n hd3 hd2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=28 l=0.5 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ taper 4
xhd3p hd3 hd2 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=56 l=0.5 nf=3 ad=16.24 as=16.24 pd=57.74 ps=57.74 $ taper 4
xhd4n gh hd3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=110 l=0.5 nf=6 ad=31.9 as=31.9 pd=113.48 ps=113.48 $ turns the high side on in 0.3 ns
xhd4p gh hd3 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=220 l=0.5 nf=11 ad=63.8 as=63.8 pd=226.38 ps=226.38 $ holds gh against the switch-node edge

* low-side driver
xld1n ld1 ls_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ taper 4
xld1p ld1 ls_b VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ taper 4
xld2n ld2 ld1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ taper 4
xld2p ld2 ld1 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=28 l=0.5 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ taper 4
xld3n gl ld2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=70 l=0.5 nf=4 ad=20.3 as=20.3 pd=72.32 ps=72.32 $ holds gl low when the switch node rises
xld3p gl ld2 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=110 l=0.5 nf=6 ad=31.9 as=31.9 pd=113.48 ps=113.48 $ turns the low side on in 0.3 ns

* power switches
xhs SW gh VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2100 l=0.5 nf=105 ad=609 as=609 pd=2160.9 ps=2160.9 $ 2.4 ohm at tt, 20 um fingers
xls SW gl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=800 l=0.5 nf=40 ad=232 as=232 pd=823.2 ps=823.2 $ 2.2 ohm at tt, 20 um fingers

* gate sensing
xsln lsoff gl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ trips near 1 V, about 1 mA in the low side
xslp lsoff gl VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, long
xshn hson gh VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, long
xshp hson gh VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ trips 1.3 V below vddh, about 1 mA in the high side

* dead-time delays
xdl1n dla lsoff VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xdl1p dla lsoff VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum
xrdl dla dlb VSS sky130_fd_pr__res_high_po_0p35 l=3.5 $ 4.4 kohm
xcdl dlb VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, rc of 0.45 ns
xdl2n lsoff_d dlb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xdl2p lsoff_d dlb VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum
xdh1n dha hson VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xdh1p dha hson VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum
xrdh dha dhb VSS sky130_fd_pr__res_high_po_0p35 l=3.5 $ 4.4 kohm
xcdh dhb VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, rc of 0.45 ns
xdh2n hson_d dhb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xdh2p hson_d dhb VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum
xdh3n hsoff_d hson_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xdh3p hsoff_d hson_d VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum

cw_gh gh VSS 60f $ wire load estimate
cw_gl gl VSS 40f $ wire load estimate
cw_sw SW VSS 150f $ wire load estimate

.ends stage

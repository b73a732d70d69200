* input devices of the consumers of the bias cell that a bench does not place itself
.subckt bias_loads IB_WC IB_MD1 IB_MD2 IB_PC VSS
xwcc IB_WC IB_WC wc wc sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xwcm wc IB_WC ws VSS sky130_fd_pr__nfet_g5v0d10v5 w=25 l=20 ad=7.25 as=7.25 pd=50.58 ps=50.58
xwcr ws VSS VSS sky130_fd_pr__res_high_po w=2 l=153
xmd1 IB_MD1 IB_MD1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd2 IB_MD2 IB_MD2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc IB_PC IB_PC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bias_loads

* the same for benches that place wcmp
.subckt bias_loads_phases IB_MD1 IB_MD2 IB_PC VSS
xmd1 IB_MD1 IB_MD1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd2 IB_MD2 IB_MD2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc IB_PC IB_PC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bias_loads_phases

* input devices of la and rsense, for benches that place neither
* Each line lands on its cell's input device, and one device of the same unit carries the gate
* area of the copies that the line drives, which sets how fast the line charges at start-up.
.subckt bias_loads_core IB_LA IB_RS VSS
xla IB_LA IB_LA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ Mb0 of la
xlag VSS IB_LA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 m=236 mult=236 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gates of Mb1, Mb5, Mqs, Mn3 and Mn4
xlagc VSS IB_LA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gate of Mb1c
xrsc IB_RS IB_RS rs rs sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ Mr0c of rsense
xrsm rs IB_RS rss VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ Mr0
xrsr rss VSS VSS sky130_fd_pr__res_high_po w=2 l=153 $ Rr0
xrsg VSS IB_RS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gates of Mr1 and Mr4
xrsgc VSS IB_RS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 m=2 mult=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gates of Mr1c and Mr4c
.ends bias_loads_core

* the threshold string of wcmp on ITH, for benches that place rsense without wcmp
.subckt threshold_string ITH VSS
xr1 ITH n1 VSS sky130_fd_pr__res_high_po w=2 l=14.15 $ 2.5 kohm unit, as xrw1 to xrl22 of wcmp
xr2 n1 n2 VSS sky130_fd_pr__res_high_po w=2 l=14.15
xr3 n2 n3 VSS sky130_fd_pr__res_high_po w=2 l=14.15
xr4 n3 n4 VSS sky130_fd_pr__res_high_po w=2 l=3.894
xr5 n4 n5 VSS sky130_fd_pr__res_high_po w=2 l=14.15
xr6 n5 n6 VSS sky130_fd_pr__res_high_po w=2 l=14.15
xr7 n6 n7 VSS sky130_fd_pr__res_high_po w=2 l=14.15
xr8 n7 n8 VSS sky130_fd_pr__res_high_po w=2 l=14.15
xr9 n8 n9 VSS sky130_fd_pr__res_high_po w=2 l=14.15
xr10 n9 n10 VSS sky130_fd_pr__res_high_po w=2 l=14.15
xr11 n10 n11 VSS sky130_fd_pr__res_high_po w=2 l=14.15
xr12 n11 n12 VSS sky130_fd_pr__res_high_po w=2 l=14.15
xr13 n12 n13 VSS sky130_fd_pr__res_high_po w=2 l=14.15
xr14 n13 n14 VSS sky130_fd_pr__res_high_po w=2 l=14.15
xr15 n14 n15 VSS sky130_fd_pr__res_high_po w=2 l=14.15
xr16 n15 n16 VSS sky130_fd_pr__res_high_po w=2 l=14.15
xr17 n16 n17 VSS sky130_fd_pr__res_high_po w=2 l=14.15
xr18 n17 n18 VSS sky130_fd_pr__res_high_po w=2 l=14.15
xr19 n18 n19 VSS sky130_fd_pr__res_high_po w=2 l=14.15
xr20 n19 n20 VSS sky130_fd_pr__res_high_po w=2 l=14.15
xr21 n20 n21 VSS sky130_fd_pr__res_high_po w=2 l=14.15
xr22 n21 n22 VSS sky130_fd_pr__res_high_po w=2 l=14.15
xr23 n22 n23 VSS sky130_fd_pr__res_high_po w=2 l=14.15
xr24 n23 n24 VSS sky130_fd_pr__res_high_po w=2 l=14.15
xr25 n24 n25 VSS sky130_fd_pr__res_high_po w=2 l=14.15
xr26 n25 VSS VSS sky130_fd_pr__res_high_po w=2 l=15.433
.ends threshold_string

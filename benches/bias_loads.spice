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

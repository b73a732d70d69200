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


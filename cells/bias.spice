.subckt bias VDDH VSS IREF IB_LA IB_RS IB_WC IB_MD1 IB_MD2 IB_PC

* beta multiplier
xn1 ngate ngate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ moderate inversion, flattens the corner spread
xn2 pgate ngate degen VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 m=4 mult=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ ratio 4 to xn1
xrb degen VSS VSS sky130_fd_pr__res_high_po_1p41 l=25 $ 6 kohm sets 11.3 uA at tt
xp1 pgate pgate VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ vov 0.3 V, long for output resistance
xp2 ngate pgate VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to xp1

* outputs
xpref IREF pgate VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1:1 copies of xp1
xpla IB_LA pgate VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xprs IB_RS pgate VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpwc IB_WC pgate VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpmd1 IB_MD1 pgate VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpmd2 IB_MD2 pgate VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xppc IB_PC pgate VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* start-up
* kick is pulled up while done is low, so xnst pulls pgate down until the loop conducts. Then xpdone
* raises done and xnkick clears kick, after which no branch of the start-up carries current.
xnst pgate kick VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, limits the start-up surge
xpkick kick done VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, only charges a gate
xnkick kick ngate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 1.5 uA once running
xpdone done pgate VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 3 uA once running
xcdone done VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF, holds done low through the ramp

* gate line decoupling
* Each gate line is held to its own rail, so a VDDH step from the power stages leaves the mirror
* currents nearly still: a 0.5 V step moves IB_LA by 16 to 27% with the capacitors and by 47 to 88%
* without them (bias_step bench).
xcng ngate VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF
xcpg VDDH pgate sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF, dominates the pgate wiring and drain load
.ends bias

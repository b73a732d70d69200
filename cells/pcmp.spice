.subckt pcmp ISNS1 ISNS2 VOUT CMH LT DUTY VDDH VDDL VSS IB

* bias
xnib IB IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 12 uA input diode, also the nmos tail reference
xnpb pbias IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xppb pbias pbias VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 12 uA unit
xcpb VDDH pbias sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF

* duty dividers
xrv1 VOUT half VSS sky130_fd_pr__res_high_po_0p35 l=200 $ 200 kohm each, 9 uA from VOUT at 3.6 V
xrv2 half VSS VSS sky130_fd_pr__res_high_po_0p35 l=200
xrh1 VDDH taphi VSS sky130_fd_pr__res_high_po_0p35 l=298.5 $ taps at 0.26 and 0.21 of VDDH, 12 uA
xrh2 taphi taplo VSS sky130_fd_pr__res_high_po_0p35 l=19.27
xrh3 taplo VSS VSS sky130_fd_pr__res_high_po_0p35 l=84
xctaphi taphi VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, the tap holds while the select switches
xctaplo taplo VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* threshold select
* CMH high selects taplo (VOUT threshold VDDH/2 - 0.4 V), CMH low selects taphi (VDDH/2 + 0.1 V).
xpcmhb cmh_n CMH VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncmhb cmh_n CMH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsello taplo CMH thresh VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ transmission gates, minimum
xpsello taplo cmh_n thresh VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnselhi taphi cmh_n thresh VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpselhi taphi CMH thresh VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phase current comparator
xltpt lttp pbias VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 48 uA tail
xltp1 lta ISNS2 lttp lttp sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pmos pair for inputs up to 3.4 V
xltp2 ltb ISNS1 lttp lttp sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xltnt lttn IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 48 uA tail
xltn1 lte ISNS2 lttn VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ nmos pair for inputs above 1.3 V
xltn2 ltf ISNS1 lttn VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xltpe lte lte VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ folds the nmos pair onto a and b
xltpf ltf ltf VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xltpfa lta ltf VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xltpeb ltb lte VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xltna lta lta VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long, their drains sit 1 to 3 V apart
xltnb ltb ltb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xltnbc ltc ltb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xltpc ltc ltc VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xltpco lto ltc VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xltnao lto lta VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xltpinv ltob lto VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum inverter
xltninv ltob lto VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xltpout LT ltob VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ down shift, wide for 1.62 V of drive
xltnout LT ltob VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* duty comparator
xdtpt dttp pbias VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdtp1 dta half dttp dttp sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdtp2 dtb thresh dttp dttp sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdtnt dttn IB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdtn1 dte half dttn VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdtn2 dtf thresh dttn VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdtpe dte dte VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdtpf dtf dtf VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdtpfa dta dtf VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdtpeb dtb dte VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdtna dta dta VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdtnb dtb dtb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdtnbc dtc dtb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdtpc dtc dtc VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdtpco dto dtc VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdtnao dto dta VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdtpinv dtob dto VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdtninv dtob dto VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdtpout DUTY dtob VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdtnout DUTY dtob VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

cw_half half VSS 0.03p $ wire load estimate
cw_taphi taphi VSS 0.02p $ wire load estimate
cw_taplo taplo VSS 0.02p $ wire load estimate
cw_thresh thresh VSS 0.02p $ wire load estimate
cw_pbias pbias VSS 0.03p $ wire load estimate
.ends pcmp

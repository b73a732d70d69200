.subckt fbdiv OUT FB VSS

* upper leg, four 12.5 kohm segments interleaved with the lower leg
XRu1 OUT u1 VSS sky130_fd_pr__res_high_po w=1 l=37.29
XRu2 u1 u2 VSS sky130_fd_pr__res_high_po w=1 l=37.29
XRu3 u2 u3 VSS sky130_fd_pr__res_high_po w=1 l=37.29
XRu4 u3 FB VSS sky130_fd_pr__res_high_po w=1 l=37.29

* lower leg
XRd1 FB d1 VSS sky130_fd_pr__res_high_po w=1 l=37.29
XRd2 d1 d2 VSS sky130_fd_pr__res_high_po w=1 l=37.29
XRd3 d2 d3 VSS sky130_fd_pr__res_high_po w=1 l=37.29
XRd4 d3 VSS VSS sky130_fd_pr__res_high_po w=1 l=37.29

* pole cancellation: upper cap covers the lower cap plus the amplifier input
XCu OUT FB sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCd FB VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

cw_fb FB VSS 0.02p  ; wire load estimate
.ends fbdiv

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

* pole cancellation
* The divider corner (25 kohm against 20 pF, near 0.3 MHz) lies inside the envelope band, so
* Cu must equal Cd plus the load at FB. That load is the input pair as it is while tracking
* and varies with corner, so both capacitors are large to keep it a small part. Cd is set on
* the extracted core, whose FB carries about 0.5 pF of wiring and plate capacitance to VSS.
XCu OUT FB sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 9.8 pF
XCd FB VSS sky130_fd_pr__cap_mim_m3_1 w=68.3 l=68.3
.ends fbdiv

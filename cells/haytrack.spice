.subckt haytrack VDDH VDDL VSS VENV EN VOUT SW1 SW2

* bias
xbias VDDH VSS iref ib_la ib_rs ib_wc ib_md1 ib_md2 ib_pc bias

* linear amplifier, divider and replica sensing
* the replica loops close through repp and repn here, so a bench can open them
xla VENV fb VOUT repp repn SW1 SW2 VDDH VSS ib_la la
xdiv VOUT fb VSS fbdiv
xrs repp repp repn repn VOUT visns ith VDDH VSS ib_rs rsense

* hysteretic control
xwc visns cm cmh ith VDDH VDDL VSS ib_wc wcmp

* phase current sensing and comparators
xmd1 SW1 VOUT isns1 VDDH VSS ib_md1 mdcr
xmd2 SW2 VOUT isns2 VDDH VSS ib_md2 mdcr
xpc isns1 isns2 VOUT cmh lt duty VDDH VDDL VSS ib_pc pcmp

* allocation
xal cm lt duty EN c1 c2 VDDL VSS alloc

* power stages
xst1 c1 EN SW1 VDDH VDDL VSS stage
xst2 c2 EN SW2 VDDH VDDL VSS stage

* wire load estimates between blocks
cw_fb fb VSS 20f
cw_visns visns VSS 40f
cw_ith ith VSS 40f
cw_cm cm VSS 30f
cw_cmh cmh VSS 30f
cw_isns1 isns1 VSS 40f
cw_isns2 isns2 VSS 40f
cw_lt lt VSS 30f
cw_duty duty VSS 30f
cw_c1 c1 VSS 40f
cw_c2 c2 VSS 40f
cw_sw1 SW1 VSS 0.5p
cw_sw2 SW2 VSS 0.5p
cw_vout VOUT VSS 1p

* wire load estimates of the lines between drawn cells
* 0.1 fF/um, a 0.4 um met2 track at the high-cap figures of Magic's sky130 extraction (23.5 aF/um2
* and 46 aF/um each edge). Lengths take la and rsense beside the bias cell: the replica lines cross
* la, about 400 um, and the bias lines run about 500 um to la and rsense and 1 mm to the others.
cw_repp repp VSS 40f
cw_repn repn VSS 40f
cw_ib_la ib_la VSS 50f
cw_ib_rs ib_rs VSS 50f
cw_ib_wc ib_wc VSS 100f
cw_ib_md1 ib_md1 VSS 100f
cw_ib_md2 ib_md2 VSS 100f
cw_ib_pc ib_pc VSS 100f
.ends haytrack

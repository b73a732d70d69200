.subckt alloc CM LT DUTY EN C1 C2 VDDL VSS

* input buffers
xbcm CM VSS VSS VDDL VDDL cm_buf sky130_fd_sc_hd__buf_2
xblt LT VSS VSS VDDL VDDL lt_buf sky130_fd_sc_hd__buf_2
xbduty DUTY VSS VSS VDDL VDDL duty_buf sky130_fd_sc_hd__buf_2
xben EN VSS VSS VDDL VDDL en_buf sky130_fd_sc_hd__buf_2

* allocator rtl
* alloc_logic is defined in rtl/alloc_model.spice, at the top level of the deck
aadc [en_buf duty_buf lt_buf cm_buf] [en_d duty_d lt_d cm_d] alloc_adc
acosim [en_d duty_d lt_d cm_d] [c2_d c1_d] alloc_logic
adac [c1_d c2_d] [c1_logic c2_logic] alloc_dac

* output buffers
xbc1 c1_logic VSS VSS VDDL VDDL C1 sky130_fd_sc_hd__buf_2
xbc2 c2_logic VSS VSS VDDL VDDL C2 sky130_fd_sc_hd__buf_2

* bridges
* the buffers swing rail to rail, so one narrow window serves every corner
.model alloc_adc adc_bridge (in_low=0.8 in_high=1.0 rise_delay=10p fall_delay=10p)
* the dac follows the logic supply so that the output buffers see a full swing
.model alloc_dac dac_bridge (out_low=0 out_high={vddl} out_undef={vddl/2}
+ input_load=1f t_rise=100p t_fall=100p)

.ends alloc

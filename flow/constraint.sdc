current_design alloc

set period 20.0
create_clock -name cm -period $period [get_ports cm]

# environment
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.05 [all_outputs] ;# c input of a stage
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# lt is sampled on both edges, so it has a delay against each. It moves only after the
# phases answer a cm edge, which takes longer than the 1 ns minimum.
set_input_delay -clock cm -max 2.0 [get_ports lt]
set_input_delay -clock cm -min 1.0 [get_ports lt]
set_input_delay -clock cm -clock_fall -add_delay -max 2.0 [get_ports lt]
set_input_delay -clock cm -clock_fall -add_delay -min 1.0 [get_ports lt]

# duty and en are comparator and enable levels with no clock of their own
set_input_delay -clock cm 0.0 [get_ports {duty en}]
set_output_delay -clock cm 0.0 [get_ports {c1 c2}]

# level decode from cm, duty and en, inside the loop delay
set_max_delay 1.5 -from [get_ports {cm duty en}] -to [get_ports {c1 c2}]

# en may rise at any level of cm, and a release near an edge loads a valid phase
# either way, so its removal check is dropped
set_false_path -hold -from [get_ports en] -to [all_registers]

# cm to c1 and c2 through the routed allocator, one library for each simulation corner
set results $::env(RESULTS_DIR)
set library_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# The worst decode reads slower at -40 C than at 100 C in the 1.60, 1.80 and 1.95 V libraries,
# so tt_025C and ss_n40C lie on the slow side of 27 C and -30 C. ff_100C_1v95 is 15 C hot
# but 30 mV low, and interpolated between the ff libraries the voltage outweighs the
# temperature (about 5 ps against 1 ps).
set libraries {
  tt sky130_fd_sc_hd__tt_025C_1v80
  ss sky130_fd_sc_hd__ss_n40C_1v60
  ff sky130_fd_sc_hd__ff_100C_1v95
}

# other libraries, for comparison
if {[info exists ::env(DECODE_LIBRARIES)]} {
  set libraries $::env(DECODE_LIBRARIES)
}

define_corners {*}[dict keys $libraries]
dict for {corner library} $libraries {
  read_liberty -corner $corner $library_dir/$library.lib
}
read_verilog $results/6_final.v
link_design alloc
read_spef $results/6_final.spef
report_parasitic_annotation

# environment of the flow's constraints, without the clock, so that cm is timed as data
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.05 [all_outputs]

dict for {corner library} $libraries {
  puts "corner $corner library $library"
  foreach output {c1 c2} {
    foreach edge {-rise_from -fall_from} {
      report_checks -path_delay max $edge [get_ports cm] -to [get_ports $output] \
        -unconstrained -corner $corner -fields {input_pins} -digits 4
    }
  }
}

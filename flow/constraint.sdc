# CLOCK
create_clock -name clk -period 10.0 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__dfrtp_1 -pin Q [get_ports {launched hit}]
set_driving_cell -lib_cell sky130_fd_sc_hd__dfxtp_1 -pin Q [get_ports {taps[*]}]
set_load 0.02 [all_outputs]
set_input_delay 2.0 -clock clk [all_inputs -no_clocks]
set_output_delay 2.0 -clock clk [all_outputs]

# DERATE
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# CROSSINGS
# PD and RST_N set the power-down synchroniser asynchronously, and their release passes its two stages.
set_false_path -from [get_ports {rst_n pd}]
# LAUNCHED and HIT come from the START and STOP flops and enter two-flop synchronisers.
set_false_path -from [get_ports {launched hit}]
# TAPS are read only after HIT has crossed its synchroniser, so the tap flops have held them for over two cycles.
set_false_path -from [get_ports {taps[*]}]

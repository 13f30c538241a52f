current_design sar_logic

# CLOCK
create_clock -name clk -period 100000 [get_ports clk]
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

# ASYNCHRONOUS INPUTS
# rst_n only reaches the synchroniser, and comp settles in the low half, about 45 us before the edge that keeps it.
set_false_path -from [get_ports {rst_n comp}]

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

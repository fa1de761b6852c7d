# Timing constraints of tramp_ctrl for the stock OpenROAD flow, in ns and pF

current_design tramp_ctrl

set period 250.0
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Port drive and load
set inputs [all_inputs]
set data_inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.05 [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets
# They count from the mean clock arrival at the registers, so the flow sources this file again
# once the tree is built (flow/tramp_ctrl/post_cts.tcl).
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.2 * $period}] $data_inputs
set_input_delay {*}$outside -min 0.0 $data_inputs
set_output_delay {*}$outside -max [expr {0.2 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

current_design qtrim_ctrl

set clk_period 4000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# inputs come from the always-on cell and outputs go to its receivers
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# a quarter period outside the block on every port
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside [expr {$clk_period / 4}] $inputs
set_output_delay {*}$outside [expr {$clk_period / 4}] [all_outputs]

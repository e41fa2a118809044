# pesra_ctrl at 1 MHz

source /opt/signoff/sdc.tcl

create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set data_inputs [get_ports {start range trim[*] comp}]
set reset [get_ports rst_n]

# Delays count from the mean clock arrival at the registers once the tree is built. The reset's
# release is timed as an input, with a budget of its own.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 200 $data_inputs
set_input_delay {*}$outside -min 0.1 $data_inputs
set_input_delay {*}$outside -max 300 $reset
set_input_delay {*}$outside -min 0.1 $reset
set_output_delay {*}$outside -max 200 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

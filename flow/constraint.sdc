# Flecal sequencer constraints

# Clock
create_clock -name clk -period 250 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set inputs [get_ports {data[*] load comp}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# Port budgets from the mean clock arrival
# The data, load and comp inputs are assumed to come from registers on clk outside the sequencer, so 2 ns covers
# their clock-to-output delay and wiring at the slow corner and 0.1 ns the fastest. The outputs drive level
# shifters and switch drivers, which are given the same budget.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 2.0 $inputs
set_input_delay {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# Reset release
# The bench releases rst_n without regard to the clock, so its release is bounded instead of timed against one
# edge. A release that misses an edge only delays the start-up wait by one clock. The input delay only gives the
# port a clock, and the bound replaces its check.
set_input_delay 0 -clock clk [get_ports rst_n]
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

current_design rumble_flip_ctrl

# CLOCK
# 105 MHz, the top of the controller's 100 MHz +-5 % clock.
set period 9.52
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT DRIVE AND LOAD
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $inputs
set_load 0.01 [all_outputs]

# HOST INPUTS
# start, abort, n_pairs and the trim words come from host registers on clk and
# change only between conversions. They are still timed as single-cycle inputs,
# which is stricter than they need and leaves no exception to prove.
set host_inputs [get_ports {start abort n_pairs[*] trim_a[*] trim_b[*]}]
set_input_delay -max [expr {0.25 * $period}] -clock clk $host_inputs
set_input_delay -min 0.2 -clock clk $host_inputs

# SENSOR INPUTS
# phase and type_be are asynchronous to clk and end on the first stage of their
# synchronisers. They keep a short setup bound so that the first stage is placed
# near its pin, and have no hold check.
set sensor_inputs [get_ports {phase type_be}]
set_input_delay 0 -clock clk $sensor_inputs
set_max_delay 2.0 -ignore_clock_latency -from $sensor_inputs
set_false_path -hold -from $sensor_inputs

# RESET
# rst_n is asserted at any time but released on clk by the chip's reset
# synchroniser, so it is timed like a host input and gets recovery and removal
# checks.
set_input_delay -max [expr {0.25 * $period}] -clock clk [get_ports rst_n]
set_input_delay -min 0.2 -clock clk [get_ports rst_n]

# OUTPUTS
# Every output is a register. en goes to the sensor, which does not sample it on
# clk, and is timed like the host outputs.
set_output_delay -max [expr {0.25 * $period}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

current_design cuadamp_cal

# CLOCK
create_clock -name clk -period 100.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ENVIRONMENT
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT BUDGETS
# The budgets count from the mean clock arrival at the registers, so the
# flow sources this file again once the clock tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set synchronous_inputs [get_ports {cmp trim_cmp}]
set_input_delay {*}$outside -max 20.0 $synchronous_inputs
set_input_delay {*}$outside -min 0.0 $synchronous_inputs
set_output_delay {*}$outside -max 20.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# TRIM ON BOTH EDGES
# The trim is decided on both clock edges, so trim_cmp is also budgeted from
# the falling edge and trim to it. Each path that starts on one edge and ends
# on the other then has half a cycle.
set_input_delay {*}$outside -clock_fall -add_delay -max 20.0 [get_ports trim_cmp]
set_input_delay {*}$outside -clock_fall -add_delay -min 0.0 [get_ports trim_cmp]
set_output_delay {*}$outside -clock_fall -add_delay -max 20.0 [get_ports {trim[*]}]
set_output_delay {*}$outside -clock_fall -add_delay -min 0.0 [get_ports {trim[*]}]

# ASYNCHRONOUS RESET
# rst_n clears armed and the sequencer at any time. The sequencer holds its
# reset values until armed is seen, so only armed's edge can move with the
# release, and rst_n's paths keep a bound and lose the removal check.
set_input_delay {*}$outside 0.0 [get_ports rst_n]
set_max_delay 20.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

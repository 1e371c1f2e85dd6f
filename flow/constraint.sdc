# Controller constraints, 100 kHz

# Port budgets count from the mean clock arrival at the registers.
source $::env(SIGNOFF_SDC_TCL)

set period 10000.0
create_clock -name clk -period $period [get_ports clk]
# jitter and margin
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 [all_outputs]

# the release of rst_n is taken as launched by clk, a fifth of the period in
set synchronous_inputs [get_ports rst_n]
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.2 * $period}] $synchronous_inputs
set_input_delay {*}$outside -min 0.0 $synchronous_inputs

# controls, code and flags, a fifth of the period before the next edge
set_output_delay {*}$outside -max [expr {0.2 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# The comparator outputs and frame_sync are asynchronous to clk and reach only the first stages of
# their synchronisers, so they keep a bound on the OR tree or the wire and no hold check.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {sat[*] frame_sync}]
set_false_path -hold -from [get_ports {sat[*] frame_sync}]

# lp, manual and code_in are taken only at a frame's start and stay steady from the rise of
# frame_sync until four ticks after it, so at least two ticks before and one after the edge that
# takes them. They need only settle within a tick and get no hold check.
set settings [get_ports {lp manual code_in[*]}]
set_max_delay $period -ignore_clock_latency -from $settings
set_false_path -hold -from $settings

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

# frame_sync and the release of rst_n are taken as launched by clk, a fifth of the period in
set synchronous_inputs [get_ports {rst_n frame_sync}]
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.2 * $period}] $synchronous_inputs
set_input_delay {*}$outside -min 0.0 $synchronous_inputs

# controls, code and flags, a fifth of the period before the next edge
set_output_delay {*}$outside -max [expr {0.2 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# The comparator outputs are asynchronous to clk and reach only the synchroniser's first stage,
# so they keep a bound on the OR tree and no hold check.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {sat[*]}]
set_false_path -hold -from [get_ports {sat[*]}]

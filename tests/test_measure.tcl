# Tests of the bench measurements and their post scripts
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]
set cases [file join $root tests cases]

source [file join $root tests harness.tcl]

# Run a post script on a case folder; returns a dict of the figures it printed
proc post {script folder {vdd 1.8} args} {
    global root cases
    set saved [array get ::env]
    set ::env(SIGNOFF_DIR) [file join $cases $folder]
    set ::env(SIGNOFF_VDD) $vdd
    set status [catch {exec tclsh [file join $root benches $script] {*}$args 2>@1} output]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    if {$status} {
        error $output
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# fit_line and inl
lassign [measure::fit_line {0.35 0.95 1.55} {0.64 1.12 1.60}] slope intercept
check fit_slope [near $slope 0.8 1e-12] $slope
check fit_intercept [near $intercept 0.36 1e-12] $intercept
check inl_straight [near [measure::inl {0.35 0.95 1.55} {0.64 1.12 1.60}] 0.0 1e-12]
check inl_parabola [near [measure::inl {-1 0 1} {1 0 1}] [expr {2.0 / 3}] 1e-12]
check inl_parabola_doubled [near [measure::inl {-1 0 1} {2 0 2}] [expr {4.0 / 3}] 1e-12]
check inl_parabola_negated [near [measure::inl {-1 0 1} {-1 0 -1}] [expr {2.0 / 3}] 1e-12]
check inl_reversed_order [near [measure::inl {1 0 -1} {1 0 1}] [expr {2.0 / 3}] 1e-12]
check inl_worst_first [near [measure::inl {0 1 2 3} {0.004 1 2 3}] [measure::inl {3 2 1 0} {3 2 1 0.004}] 1e-15]
check fit_too_few [fails {measure::fit_line {1 2} {1 2}}]
check fit_mismatched [fails {measure::fit_line {1 2 3} {1 2}}]
check fit_flat_x [fails {measure::fit_line {1 1 1} {1 2 3}}]

# droop picks the larger change in either order
check droop_first [near [measure::droop {0.64 1.62} {0.628 1.617}] 0.012 1e-12]
check droop_second [near [measure::droop {1.62 0.64} {1.617 0.628}] 0.012 1e-12]
check droop_rising [near [measure::droop {0.64} {0.65}] 0.010 1e-12]
check droop_empty [fails {measure::droop {} {}}]
check droop_mismatched [fails {measure::droop {1 2} {1}}]

# crossing, rising and falling
check crossing_rising [near [measure::crossing {0 1 2} {0 0.6 1.8} 0.9] 1.25 1e-12]
check crossing_falling [near [measure::crossing {0 1 2} {1.8 1.2 0} 0.9] 1.25 1e-12]
check crossing_first [near [measure::crossing {0 1 2 3} {0 1 0 1} 0.5] 0.5 1e-12]
check crossing_none [fails {measure::crossing {0 1 2} {0 0.1 0.2} 0.9}]

# value at a point, and the trip of a swept decision
check value_at_rising [near [measure::value_at {0 1 2} {0.5 0.7 1.3} 1.5] 1.0 1e-12]
check value_at_falling [near [measure::value_at {2 1 0} {1.3 0.7 0.5} 1.5] 1.0 1e-12]
check value_at_sample [near [measure::value_at {0 1 2} {0.5 0.7 1.3} 1.0] 0.7 1e-12]
check value_at_outside [fails {measure::value_at {0 1 2} {0.5 0.7 1.3} 2.5}]
check value_at_turning [fails {measure::value_at {0 2 1} {0.5 0.7 1.3} 1.5}]
check value_at_mismatched [fails {measure::value_at {0 1 2} {0.5 0.7} 1.5}]
lassign [measure::trip {0.63 0.64 0.65} {1.8 1.8 0.0} {0.334 0.342 0.35} 0.9] input compared
check trip_input [near $input 0.645 1e-12] $input
check trip_compared [near $compared 0.346 1e-12] $compared
lassign [measure::trip {0.65 0.64 0.63} {0.0 1.8 1.8} {0.35 0.342 0.334} 0.9] input compared
check trip_reversed [expr {[near $input 0.645 1e-12] && [near $compared 0.346 1e-12]}] "$input $compared"
check trip_never [fails {measure::trip {0.63 0.64 0.65} {1.8 1.8 1.8} {0.334 0.342 0.35} 0.9}]

# trip on a triangle: rising trip 1.5, falling trip 0.75
set inputs {0 1 2 3 2 1 0}
set compared {0 0.2 0.4 0.6 0.4 0.2 0}
lassign [measure::ramp_trip $inputs {1.8 1.8 0.0 0.0 0.0 0.6 1.8} $compared 0.9] input node lag
check ramp_trip_input [near $input 1.125 1e-12] $input
check ramp_trip_compared [near $node 0.225 1e-12] $node
check ramp_trip_lag [near $lag 0.75 1e-12] $lag
lassign [measure::ramp_trip $inputs {0.0 0.0 1.8 1.8 1.8 1.2 0.0} $compared 0.9] input node lag
check ramp_trip_rising_decision [expr {[near $input 1.125 1e-12] && [near $lag 0.75 1e-12]}] "$input $lag"
lassign [measure::ramp_trip $inputs {1.8 1.8 0.0 0.0 1.8 1.8 1.8} $compared 0.9] input node lag
check ramp_trip_lag_sign [expr {[near $input 2.0 1e-12] && [near $lag -1.0 1e-12]}] "$input $lag"
lassign [measure::ramp_trip {0 0 1 2 3 2 1 0} {0.0 1.8 1.8 0.0 0.0 0.0 0.6 1.8} {0 0 0.2 0.4 0.6 0.4 0.2 0} 0.9] input node lag
check ramp_trip_settling_skipped [expr {[near $input 1.125 1e-12] && [near $lag 0.75 1e-12]}] "$input $lag"
check ramp_trip_no_fall [fails {measure::ramp_trip {0 1 2 3} {1.8 0.0 0.0 0.0} {0 1 2 3} 0.9}]
check ramp_trip_no_falling_trip [fails {measure::ramp_trip $inputs {1.8 1.8 0.0 0.0 0.0 0.0 0.0} $compared 0.9}]
check ramp_trip_mismatched [fails {measure::ramp_trip $inputs {1.8 0.0} $compared 0.9}]
check ramp_trip_garbled [fails {measure::ramp_trip $inputs {1.8 1.8 x 0.0 0.0 0.6 1.8} $compared 0.9}]
# decision time: from the step until the signal stays beyond the level
check decision_rising [near [measure::decision_time {0 1 2 3 4} {0 0 0.6 1.8 1.8} 0.9 above 0] 2.25 1e-12]
check decision_falling [near [measure::decision_time {0 1 2 3 4} {1.8 1.8 1.5 0.3 0} 0.9 below 0] 2.5 1e-12]
check decision_from_step [near [measure::decision_time {0 1 2 3 4} {0 0 0.6 1.8 1.8} 0.9 above 1] 1.25 1e-12]
check decision_back_late [near [measure::decision_time {0 1 2 3 4 5 6} {0 1.8 1.8 0.3 0 1.2 1.8} 0.9 above 0.5] 4.25 1e-12]
check decision_never [near [measure::decision_time {0 1 2 3} {0 0.2 0.4 0.1} 0.9 above 0.5] 2.5 1e-12]
check decision_wrong_at_end [near [measure::decision_time {0 1 2 3} {0 1.8 1.8 0.3} 0.9 above 1] 2.0 1e-12]
check decision_level_at_end [near [measure::decision_time {0 1 2} {0 1.8 0.9} 0.9 above 0] 2.0 1e-12]
check decision_swapped_side [near [measure::decision_time {0 1 2 3 4} {0 0 0.6 1.8 1.8} 0.9 below 0] 4.0 1e-12]
check decision_already_right [near [measure::decision_time {0 1 2 3} {0 1.8 1.8 1.8} 0.9 above 2] 0.0 1e-12]
check decision_mismatched [fails {measure::decision_time {0 1 2} {0 1.8} 0.9 above 0}]
check decision_one_point [fails {measure::decision_time {0} {1.8} 0.9 above 0}]
check decision_bad_side [fails {measure::decision_time {0 1 2} {0 1.8 1.8} 0.9 up 0}]
check decision_start_outside [fails {measure::decision_time {0 1 2} {0 1.8 1.8} 0.9 above 3}]
check decision_time_turning [fails {measure::decision_time {0 2 1} {0 1.8 1.8} 0.9 above 0}]
check decision_garbled [fails {measure::decision_time {0 1 2} {0 x 1.8} 0.9 above 0}]

# settle time against a known exponential: within 5% after ln(20) time constants
set times {}
set values {}
for {set step 0} {$step <= 20000} {incr step} {
    set time [expr {$step * 1e-9}]
    lappend times $time
    lappend values [expr {3e-6 * (1 - exp(-$time / 2e-6))}]
}
lappend times 1e-3
lappend values 3e-6
set expected [expr {2e-6 * log(20)}]
check settle_exponential [near [measure::settle_time $times $values 0.05 0.0] $expected 2e-9] \
    [measure::settle_time $times $values 0.05 0.0]
check settle_from_start [near [measure::settle_time $times $values 0.05 1e-6] [expr {$expected - 1e-6}] 2e-9]
check settle_overshoot [near [measure::settle_time {0 1 2 3 4} {0 1.5 0.9 1.02 1.0} 0.05 0] 3 1e-12]
check settle_zero_final [fails {measure::settle_time {0 1 2} {1 0.5 0} 0.05 0}]

# settling into an absolute band: exponentials falling and rising, ln(1 V / 1 mV) and
# ln(0.5 V / 1 mV) time constants after the step
set times {}
set falling {}
set rising {}
for {set step 0} {$step <= 20000} {incr step} {
    set time [expr {$step * 1e-9}]
    lappend times $time
    lappend falling [expr {0.3 + 1.0 * exp(-$time / 1e-6)}]
    lappend rising [expr {1.2 - 0.5 * exp(-$time / 1e-6)}]
}
lappend times 3e-3
lappend falling 0.3
lappend rising 1.2
set settle [measure::settle_band $times $falling 1e-3 0.0]
check band_falling [near $settle [expr {1e-6 * log(1000.0)}] 2e-9] $settle
set settle [measure::settle_band $times $rising 1e-3 0.0]
check band_rising [near $settle [expr {1e-6 * log(500.0)}] 2e-9] $settle
set settle [measure::settle_band $times $falling 1e-3 1e-6]
check band_from_start [near $settle [expr {1e-6 * log(1000.0) - 1e-6}] 2e-9] $settle

# band exits interpolated on the side where y leaves
check band_from_above [near [measure::settle_band {0 1 2 3} {1.0 0.5 0.0 0.0} 1e-3 0.5] 1.498 1e-12]
check band_from_below [near [measure::settle_band {0 1 2 3} {1.0 -0.004 0.0 0.0} 1e-3 0.0] 1.75 1e-12]
check band_late_reentry [near [measure::settle_band {0 1 2 3 4 5 6} {1.0 0.0002 0.0001 0.003 0.0 0.0 0.0} 1e-3 0.0] \
    [expr {11.0 / 3}] 1e-12]
check band_always_inside [near [measure::settle_band {0 1 2} {0.3004 0.2997 0.3} 1e-3 0.0] 0.0 1e-12]
check band_mismatched [fails {measure::settle_band {0 1 2} {1 0} 1e-3 0.0}]
check band_one_point [fails {measure::settle_band {0} {1} 1e-3 0.0}]
check band_zero [fails {measure::settle_band {0 1 2} {1 0 0} 0.0 0.0}]
check band_negative [fails {measure::settle_band {0 1 2} {1 0 0} -1e-3 0.0}]
check band_backwards [fails {measure::settle_band {0 2 1} {1 0 0} 1e-3 0.0}]

# window position and the brightest channel
check window_saturation [near [measure::window_position 0.64 0.64 1.32] 0.0 1e-12]
check window_half [near [measure::window_position 1.32 0.64 1.32] 1.0 1e-12]
check window_inside [near [measure::window_position 0.98 0.64 1.32] 0.5 1e-12]
check window_below [near [measure::window_position 0.30 0.64 1.32] -0.5 1e-12]
check window_equal [fails {measure::window_position 1 1 1}]
check lowest_first [expr {[measure::lowest {0.9 1.2 1.5}] == 0.9}]
check lowest_last [expr {[measure::lowest {1.5 1.2 0.9}] == 0.9}]
check lowest_empty [fails {measure::lowest {}}]

# terminal stress and switch gate-source voltage
lassign [measure::mos_devices [file join $cases stress two_devices.spice] pair] ports devices
check devices_ports [expr {$ports eq {in out on vdd vss}}] $ports
check devices_found [expr {[llength $devices] == 2 && [lindex $devices 1 0] eq "xhigh"}] $devices
check devices_no_subckt [fails {measure::mos_devices [file join $cases stress two_devices.spice] other}]
check devices_missing [fails {measure::mos_devices [file join $cases stress none.spice] pair}]
set waves [measure::table [file join $cases stress waves.txt]]
set connections {b a c vdd 0}
set drain [measure::node_wave $waves x $ports $connections mid]
set gate [measure::node_wave $waves x $ports $connections gate]
set source [measure::node_wave $waves x $ports $connections in]
set bulk [measure::node_wave $waves x $ports $connections vss]
check node_wave_port [expr {$source eq {0.2 0.3 0.4}}] $source
check node_wave_inner [expr {$gate eq {0.0 3.6 0.0}}] $gate
check node_wave_ground [expr {$bulk eq {0.0 0.0 0.0}}] $bulk
check node_wave_unknown [fails {measure::node_wave $waves y $ports $connections gate}]

# probes under the schematic's dotted name and the extracted cell's flattened one
set probes [dict create v(a) {1 2} v(xcore.xswitch_gate) {3 4} v(xcore.xswitch.top) {5 6} v(xcore.xswitch_top) {7 8}]
check probe_top_level [expr {[measure::probe $probes a] eq {1 2}}]
check probe_flattened [expr {[measure::probe $probes xcore.xswitch.gate] eq {3 4}}]
check probe_dotted_first [expr {[measure::probe $probes xcore.xswitch.top] eq {5 6}}]
check probe_neither [fails {measure::probe $probes xcore.xswitch.bottom}]
check probe_no_flattening_at_top [fails {measure::probe [dict create v(xcore_gate) {1}] xcore.gate}]
set flat [measure::node_wave [dict create v(b) {1} v(x.y_mid) {2}] x.y $ports $connections mid]
check node_wave_flattened [expr {$flat eq {2}}] $flat

# stress of each device, thin and thick told apart by model
set stresses [measure::device_stress $waves x $ports $connections $devices]
check device_stress_thin [expr {[lindex $stresses 0 0] eq "xlow" && [lindex $stresses 0 1] eq "thin"}] $stresses
check device_stress_thick [expr {[lindex $stresses 1 0] eq "xhigh" && [lindex $stresses 1 1] eq "thick"}] $stresses
check device_stress_low [near [lindex $stresses 0 2] 1.8 1e-12] $stresses
check device_stress_high [near [lindex $stresses 1 2] 3.3 1e-12] $stresses
check stress_gate_source [near [measure::terminal_stress $drain $gate $source $bulk] 3.3 1e-12]
check stress_reversed [near [measure::terminal_stress $source $gate $drain $bulk] 3.3 1e-12]
check stress_drain_bulk [near [measure::terminal_stress {2.5 0} {1 1} {1 1} {0 0}] 2.5 1e-12]
check stress_skips_gate_bulk [near [measure::terminal_stress {3 3} {3.5 3.5} {3 3} {0 0}] 3.0 1e-12]
check vgs_lower_first [near [measure::switch_vgs {3.6 3.4} {1.8 0.3} {0.2 1.8}] 3.4 1e-12]
check vgs_lower_second [near [measure::switch_vgs {3.4 3.6} {0.3 1.8} {1.8 0.2}] 3.4 1e-12]
check vgs_negative [near [measure::switch_vgs {0 0} {1.8 1.8} {1.0 0.9}] -0.9 1e-12]
check vgs_unequal [fails {measure::switch_vgs {1 2} {1} {1 2}}]

# n-type inner nets, and the lowest value while a flag is high
set nets [measure::n_type_nets $ports $devices]
check n_type_nets [expr {$nets eq {mid}}] $nets
set nets [measure::n_type_nets {in vss} {{xn a g b vss nfet} {xm b g c vss nfet} {xp c g in well pfet}}]
check n_type_nets_well [expr {$nets eq {a b c well}}] $nets
check lowest_while_flag [near [measure::lowest_while {-0.1 -0.4 -0.2} {1.8 0 1.8} {1.8 1.8 1.8}] -0.2 1e-12]
check lowest_while_reversed [near [measure::lowest_while {-0.2 -0.4 -0.1} {1.8 0 1.8} {1.8 1.8 1.8}] -0.2 1e-12]
check lowest_while_never [fails {measure::lowest_while {-0.1 -0.2} {0 0} {1.8 1.8}}]
check lowest_while_unequal [fails {measure::lowest_while {-0.1 -0.2} {1.8} {1.8 1.8}}]

# tables that must fail
check table_missing [fails {measure::table [file join $cases nothing_here.txt]}]
check table_empty [fails {measure::table [file join $cases empty.txt]}]
check table_nan [fails {measure::table [file join $cases table_nan.txt]}]
check table_no_header [fails {measure::table [file join $cases no_header.txt]}]
check table_short_row [fails {measure::table [file join $cases short_row.txt]}]
check table_garbled [fails {measure::table [file join $cases linearity_garbled linearity.txt]}]
check table_no_column [fails {measure::column [measure::table [file join $cases droop_both droop.txt]] vheld}]

# post scripts on known cases
set figures [post linearity.tcl linearity_bow]
check post_linearity_inl [near [dict get $figures inl_mv] 1.0 1e-4] $figures
check post_linearity_gain [near [dict get $figures gain] 0.8 1e-6] $figures
check post_linearity_garbled [fails {post linearity.tcl linearity_garbled}]
check post_linearity_missing [fails {post linearity.tcl droop_both}]

set figures [post droop.tcl droop_both]
check post_droop [near [dict get $figures droop_mv] 12.0 1e-4] $figures
check post_droop_saturated [near [dict get $figures droop_saturated_mv] 15.0 1e-4] $figures
check post_droop_pd_saturated [near [dict get $figures pd_saturated_v] -0.25 1e-9] $figures
set figures [post droop.tcl droop_rising]
check post_droop_second [near [dict get $figures droop_mv] 2.0 1e-4] $figures
check post_droop_saturated_rising [near [dict get $figures droop_saturated_mv] 30.0 1e-4] $figures
check post_droop_pd_saturated_second [near [dict get $figures pd_saturated_v] -0.31 1e-9] $figures
check post_droop_no_pd_column [fails {post droop.tcl droop_unsaturated}]
check post_droop_no_saturated_file [fails {post droop.tcl droop_only}]

# frame hold: the larger change of the two ends, in either order, and its rate over 50 ms
set figures [post frame_hold.tcl frame_hold_low]
check post_frame_hold_low_end [near [dict get $figures frame_hold_mv] 8.0 1e-4] $figures
check post_frame_hold_low_rate [near [dict get $figures frame_hold_rate_mv_per_ms] 0.16 1e-6] $figures
check post_frame_hold_low_pd [near [dict get $figures pd_saturated_v] -0.21 1e-9] $figures
set figures [post frame_hold.tcl frame_hold_high]
check post_frame_hold_high_end [near [dict get $figures frame_hold_mv] 10.0 1e-4] $figures
check post_frame_hold_high_pd [near [dict get $figures pd_saturated_v] -0.22 1e-9] $figures
check post_frame_hold_garbled [fails {post frame_hold.tcl frame_hold_garbled}]
check post_frame_hold_missing [fails {post frame_hold.tcl droop_both}]

set figures [post offset.tcl offset_positive]
check post_offset_positive [near [dict get $figures offset_mv] 2.0 1e-4] $figures
check post_offset_positive_lag [near [dict get $figures lag_mv] 2.0 1e-4] $figures
set figures [post offset.tcl offset_negative]
check post_offset_negative [near [dict get $figures offset_mv] -1.0 1e-4] $figures
check post_offset_negative_lag [near [dict get $figures lag_mv] 0.0 1e-4] $figures
check post_offset_garbled [fails {post offset.tcl offset_garbled}]
check post_offset_missing [fails {post offset.tcl decision_missing}]
check post_offset_no_vdd [fails {post offset.tcl offset_positive garbage}]

set figures [post decision.tcl decision_known]
check post_decision_sat [near [dict get $figures decision_sat_mv] 2.0 1e-6] $figures
check post_decision_half [near [dict get $figures decision_half_mv] -2.4 1e-6] $figures
check post_decision_held_sat [near [dict get $figures held_sat_mv] 2.5 1e-6] $figures
check post_decision_held_half [near [dict get $figures held_half_mv] -3.0 1e-6] $figures
check post_decision_cm_sat [near [dict get $figures cm_sat_v] 0.35 1e-9] $figures
check post_decision_cm_half [near [dict get $figures cm_half_v] 0.92 1e-9] $figures
check post_decision_lag_sat [near [dict get $figures lag_sat_mv] 10.0 1e-6] $figures
check post_decision_lag_half [near [dict get $figures lag_half_mv] 0.0 1e-6] $figures
check post_decision_missing [fails {post decision.tcl decision_missing}]
check post_decision_garbled [fails {post decision.tcl decision_garbled}]

# comparator decision: each step, and the worst of them wherever it falls
set figures [post comparator_decision.tcl comparator_decision_known]
check post_comparator_sat_high [near [dict get $figures decision_sat_high_ms] 0.0125 1e-9] $figures
check post_comparator_sat_low [near [dict get $figures decision_sat_low_ms] 0.003 1e-9] $figures
check post_comparator_half_high [near [dict get $figures decision_half_high_ms] 0.02 1e-9] $figures
check post_comparator_half_low [near [dict get $figures decision_half_low_ms] 0.0045 1e-9] $figures
check post_comparator_worst_middle [near [dict get $figures decision_ms] 0.02 1e-9] $figures
set figures [post comparator_decision.tcl comparator_decision_reversed]
check post_comparator_worst_first [near [dict get $figures decision_ms] 0.02 1e-9] $figures
check post_comparator_reversed_half [near [dict get $figures decision_half_high_ms] 0.0125 1e-9] $figures
set figures [post comparator_decision.tcl comparator_decision_never]
check post_comparator_never [near [dict get $figures decision_half_low_ms] 1.1 1e-9] $figures
check post_comparator_worst_last [near [dict get $figures decision_ms] 1.1 1e-9] $figures
set figures [post comparator_decision.tcl comparator_decision_known 1.62]
check post_comparator_supply [near [dict get $figures decision_half_high_ms] [expr {1000 * (1.1e-4 + 0.51 / 1.2 * 2e-5 - 1e-4)}] 1e-9] $figures
check post_comparator_missing [fails {post comparator_decision.tcl comparator_decision_missing}]
check post_comparator_garbled [fails {post comparator_decision.tcl comparator_decision_garbled}]
check post_comparator_overdrive [fails {post comparator_decision.tcl comparator_decision_overdrive}]
check post_comparator_no_vdd [fails {post comparator_decision.tcl comparator_decision_known garbage}]

set figures [post system.tcl system_window]
check post_system_position [near [dict get $figures window_position] 0.5 1e-6] $figures
check post_system_brightest [near [dict get $figures brightest_v] 0.98 1e-6] $figures

set figures [post system.tcl system_two 1.8 system.txt system_dim.txt]
check post_system_two_bright [near [dict get $figures window_position] 0.5 1e-6] $figures
check post_system_two_dim [near [dict get $figures window_position_dim] 1.25 1e-6] $figures
check post_system_two_brightest [near [dict get $figures brightest_v_dim] 1.49 1e-6] $figures
check post_system_bad_name [fails {post system.tcl system_two 1.8 other.txt}]
check post_system_missing [fails {post system.tcl system_window 1.8 system.txt system_dim.txt}]

set figures [post switch_vgs.tcl switch_vgs_known]
check post_switch_vgs [near [dict get $figures vgs_max_v] 2.4 1e-9] $figures
check post_switch_vgs_hold_reset [near [dict get $figures vgs_hold_reset_max_v] -1.8 1e-9] $figures
check post_switch_stress_in [near [dict get $figures stress_sample_switch_in_v] 2.4 1e-9] $figures
check post_switch_stress_out [near [dict get $figures stress_sample_switch_out_v] 2.4 1e-9] $figures
check post_switch_guard [near [dict get $figures stress_sample_guard_v] 1.8 1e-9] $figures
check post_switch_thin [near [dict get $figures stress_thin_max_v] 0.0 1e-9] $figures
check post_switch_thick [near [dict get $figures stress_thick_max_v] 3.4 1e-9] $figures
check post_switch_headroom [near [dict get $figures thin_headroom_v] 1.8 1e-9] $figures
check post_switch_n_min [near [dict get $figures hold_reset_n_min_v] -0.05 1e-9] $figures
check post_switch_neither [fails {post switch_vgs.tcl switch_vgs_neither}]
check post_switch_missing [fails {post switch_vgs.tcl droop_both}]

set figures [post hold_reset_leakage.tcl hold_reset_leakage_known]
check post_hold_reset_leakage [near [dict get $figures hold_reset_leakage_mv] 3.0 1e-9] $figures
set figures [post hold_reset_leakage.tcl hold_reset_leakage_reversed]
check post_hold_reset_leakage_reversed [near [dict get $figures hold_reset_leakage_mv] 3.0 1e-9] $figures
check post_hold_reset_leakage_one [fails {post hold_reset_leakage.tcl hold_reset_leakage_one}]
check post_hold_reset_leakage_missing [fails {post hold_reset_leakage.tcl droop_both}]

# follower settling: the later of the two steps, in either order
set figures [post follower_settle.tcl follower_settle_known]
check post_settle_bottom [near [dict get $figures settle_bottom_ms] 0.48 1e-9] $figures
check post_settle_top [near [dict get $figures settle_top_ms] [expr {0.8 / 3}] 1e-6] $figures
check post_settle_worst [near [dict get $figures settle_ms] 0.48 1e-9] $figures
set figures [post follower_settle.tcl follower_settle_reversed]
check post_settle_reversed_bottom [near [dict get $figures settle_bottom_ms] [expr {0.8 / 3}] 1e-6] $figures
check post_settle_reversed_top [near [dict get $figures settle_top_ms] 0.48 1e-9] $figures
check post_settle_reversed_worst [near [dict get $figures settle_ms] 0.48 1e-9] $figures
check post_settle_garbled [fails {post follower_settle.tcl follower_settle_garbled}]
check post_settle_missing [fails {post follower_settle.tcl follower_settle_missing}]
check post_settle_no_opening [fails {post follower_settle.tcl droop_both}]

set figures [post bias_startup.tcl startup_known]
check post_startup_fast [near [dict get $figures start_us] 20.0 1e-6] $figures
check post_startup_slow [near [dict get $figures start_slow_us] 50.0 1e-6] $figures
check post_startup_current [near [dict get $figures iref_ua] 3.0 1e-6] $figures
set figures [post bias_startup.tcl startup_stuck]
check post_startup_stuck_current [expr {[dict get $figures iref_slow_ua] < 1e-3}] $figures
check post_startup_missing [fails {post bias_startup.tcl startup_missing}]

finish

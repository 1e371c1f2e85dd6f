# Tests of the datasheet reductions and of the plot driver's refusals
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts datasheet.tcl]
set cases [file join $root tests cases]
set run [file join $cases datasheet_run]

source [file join $root tests harness.tcl]

proc near_all {values expected tolerance} {
    if {[llength $values] != [llength $expected]} {
        return 0
    }
    foreach value $values target $expected {
        if {!([string is double -strict $value] && abs($value - $target) <= $tolerance)} {
            return 0
        }
    }
    return 1
}

# deviations from the best-fit line
set bow [measure::table [file join $cases linearity_bow linearity.txt]]
set deviation [datasheet::deviations [measure::column $bow vpd] [measure::column $bow vhold]]
check deviations_bow [near_all $deviation {-0.001 0.0005 0.001 0.0005 -0.001} 1e-9] $deviation
check deviations_parabola [near_all [datasheet::deviations {-1 0 1} {1 0 1}] {0.333333333333 -0.666666666667 0.333333333333} 1e-9]
check deviations_doubled [near_all [datasheet::deviations {-1 0 1} {2 0 2}] {0.666666666667 -1.333333333333 0.666666666667} 1e-9]
check deviations_negated [near_all [datasheet::deviations {-1 0 1} {-1 0 -1}] {-0.333333333333 0.666666666667 -0.333333333333} 1e-9]
set worst 0.0
foreach value $deviation {
    set worst [expr {max($worst, abs($value))}]
}
check deviations_match_inl [near $worst [measure::inl [measure::column $bow vpd] [measure::column $bow vhold]] 1e-12] $worst
check deviations_too_few [fails {datasheet::deviations {1 2} {1 2}}]

# sorting order
check order_mixed [expr {[datasheet::order {1.55 0.35 0.95}] eq {1 2 0}}]
check order_sorted [expr {[datasheet::order {0.35 0.95 1.55}] eq {0 1 2}}]

# frames of the controller's log
set frames [datasheet::frames [file join $cases frames_known run.log]]
check frames_count [expr {[llength $frames] == 3}] $frames
check frames_first_code [expr {[dict get [lindex $frames 0] code] == 8}] $frames
check frames_last_code [expr {[dict get [lindex $frames 2] code] == 6}] $frames
check frames_end [near [dict get [lindex $frames 1] end_ms] 20.24 1e-12] $frames
check frames_integration [near [dict get [lindex $frames 1] integration_ms] 8.75 1e-12] $frames
check frames_saturated [expr {[dict get [lindex $frames 1] saturated] == 1 && [dict get [lindex $frames 2] saturated] == 0}] $frames
check frames_low_swing [expr {[dict get [lindex $frames 0] low_swing] == 0 && [dict get [lindex $frames 2] low_swing] == 1}] $frames
check frames_next_code [expr {[dict get [lindex $frames 2] next_code] == 7}] $frames
check frames_garbled [fails {datasheet::frames [file join $cases frames_garbled run.log]}]
check frames_none [fails {datasheet::frames [file join $cases frames_none run.log]}]
check frames_missing [fails {datasheet::frames [file join $cases frames_missing run.log]}]

# held values at the end of the run
set held [datasheet::held_values [file join $cases frames_known run.log]]
check held_count [expr {[dict size $held] == 3}] $held
check held_brightest [near [measure::lowest [dict values $held]] 1.168 1e-12] $held
check held_channel [near [dict get $held 2] 1.31 1e-12] $held
check held_garbled [fails {datasheet::held_values [file join $cases frames_garbled run.log]}]
check held_none [fails {datasheet::held_values [file join $cases frames_none run.log]}]

# histogram bins
check histogram_unit [expr {[datasheet::histogram {0.2 0.6 1.4 -0.6 -0.4} 1.0] eq {{-1.0 1} {0.0 2} {1.0 2}}}] \
    [datasheet::histogram {0.2 0.6 1.4 -0.6 -0.4} 1.0]
check histogram_reversed [expr {[datasheet::histogram {-0.4 -0.6 1.4 0.6 0.2} 1.0] eq {{-1.0 1} {0.0 2} {1.0 2}}}]
check histogram_double_width [expr {[datasheet::histogram {0.2 0.6 1.4 -0.6 -0.4} 2.0] eq {{0.0 4} {2.0 1}}}] \
    [datasheet::histogram {0.2 0.6 1.4 -0.6 -0.4} 2.0]
check histogram_empty_bins [expr {[datasheet::histogram {0 3} 1.0] eq {{0.0 1} {1.0 0} {2.0 0} {3.0 1}}}]
check histogram_total [expr {[tcl::mathop::+ {*}[lmap bin [datasheet::histogram {-3.3 -1.2 0.1 0.4 2.6 1.8} 1.0] {lindex $bin 1}]] == 6}]
check histogram_no_values [fails {datasheet::histogram {} 1.0}]
check histogram_zero_width [fails {datasheet::histogram {1 2} 0}]
check histogram_negative_width [fails {datasheet::histogram {1 2} -1}]
check histogram_garbled [fails {datasheet::histogram {1 x 2} 1.0}]
check histogram_nan [fails {datasheet::histogram {1 nan 2} 1.0}]
check histogram_infinite_width [fails {datasheet::histogram {1 2} inf}]
check finite_number [datasheet::finite -1.5e-3]
check finite_not_nan [expr {![datasheet::finite NaN]}]
check finite_not_infinite [expr {![datasheet::finite -inf]}]

# mismatch samples from their run folders
set samples [datasheet::samples $run offset tt offset_mv]
check samples_in_order [near_all $samples {1.5 -2.25 0.5} 1e-12] $samples
check samples_gap [fails {datasheet::samples $run offset ss_cold offset_mv}]
check samples_garbled [fails {datasheet::samples $run offset ff_hot offset_mv}]
check samples_none [fails {datasheet::samples $run offset sf_hot offset_mv}]
check samples_no_figure [fails {datasheet::samples $run offset tt inl_mv}]

# values.csv
check csv_quoted [expr {[datasheet::csv_fields {a,"tt, sigma of 30",1.5}] eq {a {tt, sigma of 30} 1.5}}]
check csv_doubled_quote [expr {[lindex [datasheet::csv_fields {a,"say ""x""",1}] 1] eq {say "x"}}]
check csv_empty_field [expr {[datasheet::csv_fields {a,,b}] eq {a {} b}}]
check csv_unterminated [fails {datasheet::csv_fields {a,"tt,1}}]
check value_plain [near [datasheet::value $run linearity tt] 0.0144971 1e-12]
check value_quoted [near [datasheet::value $run comparator_offset "tt, sigma of 30 samples"] 1.79174 1e-12]
check value_other_row [near [datasheet::value $run comparator_offset_half "tt half_span=1, sigma of 30 samples"] 1.7943 1e-12]
check value_missing_row [fails {datasheet::value $run comparator_offset "ss_cold, sigma of 30 samples"}]
check value_garbled [fails {datasheet::value $run power tt}]
check value_bad_header [fails {datasheet::value [file join $cases values_header] linearity tt}]
check value_no_file [fails {datasheet::value [file join $cases frames_known] linearity tt}]

# run folders
check bench_dir_found [expr {[file tail [datasheet::bench_dir $run linearity tt]] eq "tt"}]
check bench_dir_missing [fails {datasheet::bench_dir $run linearity ss_cold}]
check input_missing [fails {datasheet::input [datasheet::bench_dir $run linearity tt] droop_low.txt}]

# The driver must stop on a missing input before it touches any PNG
proc stamps {} {
    global root
    set result {}
    foreach path [lsort [glob -nocomplain [file join $root doc datasheet_*.png]]] {
        lappend result $path [file mtime $path] [file size $path]
    }
    return $result
}
set before [stamps]
set status [catch {exec tclsh [file join $root scripts datasheet_plots.tcl] $run 2>@1} output]
check driver_missing_input [expr {$status != 0 && [string match "*no run folder*linearity*ss_cold*" $output]}] $output
set status [catch {exec tclsh [file join $root scripts datasheet_plots.tcl] [file join $cases frames_known] 2>@1} output]
check driver_no_spec [expr {$status != 0 && [string match "*no signoff output*" $output]}] $output
check driver_left_plots [expr {[stamps] eq $before}]

finish

# Decision path: trip of the held value against each threshold, referred to the comparator input
source [file join [file dirname [info script]] .. scripts measure.tcl]

set run [measure::run_dir]
set level [expr {[measure::supply] / 2.0}]
foreach name {sat half} {
    set sweep [measure::table [file join $run decision_$name.txt]]
    set reference [measure::table [file join $run decision_${name}_ref.txt]]
    lassign [measure::ramp_trip [measure::column $sweep held] [measure::column $sweep sat] \
        [measure::column $sweep out] $level] held_trip out_trip lag

    # the channel output at the trip, less its value with the held value at the threshold
    measure::report decision_${name}_mv [expr {1000.0 * ($out_trip - [lindex [measure::column $reference output] 0])}]
    measure::report held_${name}_mv [expr {1000.0 * ($held_trip - [lindex [measure::column $reference threshold] 0])}]
    measure::report cm_${name}_v [lindex [measure::column $reference common] 0]
    measure::report lag_${name}_mv [expr {1000.0 * $lag}]
}

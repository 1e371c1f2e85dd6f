# Offset: differential input at which the comparator output crosses half the supply
source [file join [file dirname [info script]] .. scripts measure.tcl]

set data [measure::table [file join [measure::run_dir] offset.txt]]
set vdiff [measure::column $data vdiff]
lassign [measure::ramp_trip $vdiff [measure::column $data vout] $vdiff [expr {[measure::supply] / 2.0}]] trip - lag
measure::report offset_mv [expr {1000.0 * $trip}]
measure::report lag_mv [expr {1000.0 * $lag}]

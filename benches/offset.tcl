# Offset: differential input at which the comparator output crosses half the supply
source [file join [file dirname [info script]] .. scripts measure.tcl]

set data [measure::table [file join [measure::run_dir] offset.txt]]
set trip [measure::crossing [measure::column $data vdiff] [measure::column $data vout] [expr {[measure::supply] / 2.0}]]
measure::report offset_mv [expr {1000.0 * $trip}]

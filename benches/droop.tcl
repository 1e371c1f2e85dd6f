# Droop: largest change of the held value over the hold time
source [file join [file dirname [info script]] .. scripts measure.tcl]

set data [measure::table [file join [measure::run_dir] droop.txt]]
measure::report droop_mv [expr {1000.0 * [measure::droop [measure::column $data vstart] [measure::column $data vend]]}]

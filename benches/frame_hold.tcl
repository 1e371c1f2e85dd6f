# Frame hold: largest change of the held value over the whole frame, and its mean rate
source [file join [file dirname [info script]] .. scripts measure.tcl]

set data [measure::table [file join [measure::run_dir] frame_hold.txt]]
set change [measure::droop [measure::column $data vstart] [measure::column $data vend]]
measure::report frame_hold_mv [expr {1000.0 * $change}]
measure::report frame_hold_rate_mv_per_ms [expr {1000.0 * $change / 50.0}]
measure::report pd_saturated_v [measure::lowest [measure::column $data pd_lowest]]

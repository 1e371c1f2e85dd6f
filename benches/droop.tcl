# Droop: largest change of the held value over the hold time, with pd in reset and with pd saturated
source [file join [file dirname [info script]] .. scripts measure.tcl]

set data [measure::table [file join [measure::run_dir] droop.txt]]
measure::report droop_mv [expr {1000.0 * [measure::droop [measure::column $data vstart] [measure::column $data vend]]}]

set saturated [measure::table [file join [measure::run_dir] droop_saturated.txt]]
measure::report droop_saturated_mv [expr {1000.0 * [measure::droop [measure::column $saturated vstart] \
    [measure::column $saturated vend]]}]
measure::report pd_saturated_v [measure::lowest [measure::column $saturated pd_lowest]]

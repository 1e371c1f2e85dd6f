# Whole circuit: brightest held value after settling, placed in the window between the thresholds
source [file join [file dirname [info script]] .. scripts measure.tcl]

set data [measure::table [file join [measure::run_dir] system.txt]]
set brightest [measure::lowest [measure::column $data vheld]]
set position [measure::window_position $brightest \
    [lindex [measure::column $data vref] 0] [lindex [measure::column $data vref_half] 0]]
measure::report window_position $position
measure::report brightest_v $brightest

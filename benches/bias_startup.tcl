# Bias start-up: settling of the reference current after a fast and a slow supply ramp
source [file join [file dirname [info script]] .. scripts measure.tcl]

set run [measure::run_dir]
set ramps [measure::table [file join $run ramps.txt]]

foreach {ramp suffix start} [list fast "" 0.0 slow _slow [lindex [measure::column $ramps slow_end] 0]] {
    set data [measure::table [file join $run startup_$ramp.txt]]
    set current [measure::column $data iref]
    set settle [measure::settle_time [measure::column $data time] $current 0.05 $start]
    measure::report start${suffix}_us [expr {1e6 * $settle}]
    measure::report iref${suffix}_ua [expr {1e6 * abs([lindex $current end])}]
}

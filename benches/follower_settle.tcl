# Follower settling: the later of the two steps' times into a 1 mV band about out's final value
source [file join [file dirname [info script]] .. scripts measure.tcl]

set run [measure::run_dir]
set opening [measure::column [measure::table [file join $run sample_opening.txt]] opening_time]
if {[llength $opening] != 1} {
    error "expected one opening time, found [llength $opening]"
}

set worst 0.0
foreach case {bottom top} {
    set data [measure::table [file join $run settle_$case.txt]]
    set settle [measure::settle_band [measure::column $data time] [measure::column $data v(out)] 1e-3 $opening]
    measure::report settle_${case}_ms [expr {1e3 * $settle}]
    set worst [expr {max($worst, $settle)}]
}
measure::report settle_ms [expr {1e3 * $worst}]

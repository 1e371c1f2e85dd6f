# Comparator decision time: the latest of the four steps, and each step's own
source [file join [file dirname [info script]] .. scripts measure.tcl]

set run [measure::run_dir]
set level [expr {[measure::supply] / 2.0}]
set worst 0.0
foreach threshold {sat half} {
    set reference [measure::table [file join $run comparator_decision_${threshold}_ref.txt]]
    set common [lindex [measure::column $reference common] 0]
    set step [lindex [measure::column $reference step] 0]

    foreach {side right sign} {high above -1 low below 1} {
        set path [file join $run comparator_decision_${threshold}_${side}.txt]
        set wave [measure::table $path]

        # A step that ended off 5 mV from the threshold read before it would time the wrong case.
        set overdrive [expr {$sign * ([lindex [measure::column $wave out] end] - $common)}]
        if {abs($overdrive - 5e-3) > 1e-3} {
            error "$path: out ends [format %.2f [expr {1000.0 * $overdrive}]] mV past vcmp, not 5 mV"
        }

        set time [measure::decision_time [measure::column $wave time] [measure::column $wave sat] \
            $level $right $step]
        measure::report decision_${threshold}_${side}_ms [expr {1000.0 * $time}]
        set worst [expr {max($worst, $time)}]
    }
}
measure::report decision_ms [expr {1000.0 * $worst}]

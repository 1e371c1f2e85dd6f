# Hold reset off: the larger change of the two holds over the frame
source [file join [file dirname [info script]] .. scripts measure.tcl]

set data [measure::table [file join [measure::run_dir] hold_reset_leakage.txt]]
set starts [measure::column $data vstart]
if {[llength $starts] != 2} {
    error "expected the two holds, found [llength $starts]"
}
measure::report hold_reset_leakage_mv [expr {1000.0 * [measure::droop $starts [measure::column $data vend]]}]

# Whole circuit: brightest held value after settling, placed in the window between the thresholds
source [file join [file dirname [info script]] .. scripts measure.tcl]

# Each table named gives its figures, with the suffix of its file name (system_dim.txt: _dim)
set tables [expr {[llength $argv] ? $argv : {system.txt}}]
foreach table $tables {
    if {![regexp {^system(_\w+)?\.txt$} $table -> suffix]} {
        error "not a system table: $table"
    }
    set data [measure::table [file join [measure::run_dir] $table]]
    set brightest [measure::lowest [measure::column $data vheld]]
    set position [measure::window_position $brightest \
        [lindex [measure::column $data vref] 0] [lindex [measure::column $data vref_half] 0]]
    measure::report window_position$suffix $position
    measure::report brightest_v$suffix $brightest
}

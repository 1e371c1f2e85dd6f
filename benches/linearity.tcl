# Linearity: held value against photodiode voltage, deviation from the best-fit line
source [file join [file dirname [info script]] .. scripts measure.tcl]

set data [measure::table [file join [measure::run_dir] linearity.txt]]
set deviation [measure::inl [measure::column $data vpd] [measure::column $data vhold]]
lassign [measure::fit_line [measure::column $data vpd] [measure::column $data vhold]] gain offset
measure::report inl_mv [expr {1000.0 * $deviation}]
measure::report gain $gain

# Worst paths at each corner and the antenna check, on the routed and extracted design
set checks_report [file join $::env(REPORTS_DIR) 6_finish_checks.rpt]
close [open $checks_report w]

proc checks_heading {path title} {
    set handle [open $path a]
    puts $handle "\n=========================================================================="
    puts $handle "finish $title"
    puts $handle "--------------------------------------------------------------------------"
    close $handle
}

foreach corner $::env(CORNERS) {
    foreach {check path_delay} {setup max hold min} {
        checks_heading $checks_report "$check, corner $corner"
        report_checks -path_delay $path_delay -scenes $corner -format end -digits 3 -no_line_splits \
            >> $checks_report
    }
}

checks_heading $checks_report antenna
set antenna_nets [check_antennas]
set handle [open $checks_report a]
puts $handle "antenna net violations $antenna_nets"
close $handle

# Tests of the figures read from the stock flow's reports
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow reports.tcl]
set cases [file join $root tests cases]

source [file join $root tests harness.tcl]

proc case_text {name} {
    global cases
    reports::read_text [file join $cases $name]
}

set known [case_text flow_known/6_finish_checks.rpt]

# worst slack over both corners, the worse corner first (setup) and second (hold)
check setup_known [expr {[reports::worst_slack $known setup {slow fast}] == 3.509}]
check hold_known [expr {[reports::worst_slack $known hold {slow fast}] == 0.104}]
check setup_reversed [expr {[reports::worst_slack $known setup {fast slow}] == 3.509}]
check hold_reversed [expr {[reports::worst_slack $known hold {fast slow}] == 0.104}]
check setup_slow_only [expr {[reports::worst_slack $known setup {slow}] == 3.509}]
check setup_fast_only [expr {[reports::worst_slack $known setup {fast}] == 4.561}]
check hold_slow_only [expr {[reports::worst_slack $known hold {slow}] == 0.396}]

# negative slack stays negative, worst setup now at fast and worst hold at slow
set negative [case_text flow_negative.rpt]
check setup_negative [expr {[reports::worst_slack $negative setup {slow fast}] == -1.25}]
check hold_negative [expr {[reports::worst_slack $negative hold {slow fast}] == -0.052}]
check hold_negative_reversed [expr {[reports::worst_slack $negative hold {fast slow}] == -0.052}]

# a missing section or a garbled slack fails, and only the figure that needs it
set missing [case_text flow_missing.rpt]
check hold_missing [fails {reports::worst_slack $missing hold {slow fast}}]
check setup_beside_missing [expr {[reports::worst_slack $missing setup {slow fast}] == 3.509}]
check hold_garbled [fails {reports::worst_slack [case_text flow_garbled.rpt] hold {slow fast}}]
check corner_unknown [fails {reports::worst_slack $known setup {slow typical}}]
check corners_none [fails {reports::worst_slack $known setup {}}]
check checks_empty [fails {reports::worst_slack [case_text empty.txt] setup {slow fast}}]

# violations of the router, the antenna check and the DRC
check router_known [expr {[reports::router_violations [file join $cases flow_known 5_route_drc.rpt]] == 2}]
check router_clean [expr {[reports::router_violations [file join $cases empty.txt]] == 0}]
check router_garbled [fails {reports::router_violations [file join $cases flow_route_garbled.rpt]}]
check router_missing [fails {reports::router_violations [file join $cases flow_none.rpt]}]
check antenna_known [expr {[reports::antenna_violations $known] == 1}]
check antenna_garbled [fails {reports::antenna_violations [case_text flow_antenna_garbled.rpt]}]
check antenna_missing [fails {reports::antenna_violations [case_text empty.txt]}]
check drc_known [expr {[reports::drc_violations [file join $cases flow_known 6_drc.lyrdb]] == 3}]
check drc_clean [expr {[reports::drc_violations [file join $cases flow_drc_clean.lyrdb]] == 0}]
check drc_truncated [fails {reports::drc_violations [file join $cases flow_drc_truncated.lyrdb]}]
check drc_missing [fails {reports::drc_violations [file join $cases flow_none.lyrdb]}]

# the three figures from one reports folder
set figures [reports::figures [file join $cases flow_known] {slow fast}]
check figures_names [expr {[lmap figure $figures {lindex $figure 0}] eq {violations setup_slack_ns hold_slack_ns}}]
check figures_violations [expr {[lindex $figures 0 1] == 6}]
check figures_setup [expr {[lindex $figures 1 1] == 3.509}]
check figures_hold [expr {[lindex $figures 2 1] == 0.104}]

# a folder without reports gives a reason for each figure and no value
set figures [reports::figures [file join $cases flow_none] {slow fast}]
check figures_none [expr {[lsearch -all -not -exact [lmap figure $figures {lindex $figure 1}] {}] eq {}}]
check figures_reasons [expr {[llength [lsearch -all -exact [lmap figure $figures {lindex $figure 2}] {}]] == 0}]

finish

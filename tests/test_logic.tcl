# Tests of the logic records' readers
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches logic records.tcl]
set cases [file join $root tests cases logic_records]

source [file join $root tests harness.tcl]

# logs
check log_missing [fails {logic::read_log [file join $cases absent.log] "sweep finished"}]
check log_unfinished [fails {logic::read_log [file join $cases sweep_unfinished.log] "sweep finished"}]
set sweep_lines [logic::read_log [file join $cases sweep_known.log] "sweep finished"]
check failure_count [expr {[logic::failure_count $sweep_lines] == 1}]
check failure_count_missing [fails {logic::failure_count {"sweep tt 0.1 16 16"}}]
check failed_checks [expr {[llength [logic::failed_checks $sweep_lines]] == 1}]

# sweep points and code ranges, in either order of current
set points [logic::sweep_points $sweep_lines]
check sweep_corners [expr {[lsort [dict keys $points]] eq {ff_hot ss_cold tt}}]
check sweep_count [expr {[llength [dict get $points tt]] == 4}]
set ranges [logic::code_ranges [dict get $points tt]]
proc range_is {ranges code low high} {
    lassign [dict get $ranges $code] found_low found_high
    expr {$found_low == $low && $found_high == $high}
}
check range_low_code [range_is $ranges 16 0.1 0.2] [dict get $ranges 16]
check range_single [range_is $ranges 13 0.3 0.3]
set ranges_reversed [logic::code_ranges [lreverse [dict get $points tt]]]
check range_reversed [range_is $ranges_reversed 16 0.1 0.2] [dict get $ranges_reversed 16]
check range_absent [expr {![dict exists $ranges 1]}]
check sweep_mismatch [expr {[logic::sweep_mismatches [dict get $points ff_hot]] eq {{0.5000 9 8}}}]
check sweep_no_mismatch [expr {[llength [logic::sweep_mismatches [dict get $points tt]]] == 0}]
check sweep_garbled [fails {logic::sweep_points [logic::read_log [file join $cases sweep_garbled.log] "sweep finished"]}]
check sweep_empty [fails {logic::sweep_points {"failures = 0" "sweep finished"}}]

# settled frame
check settled_walk [expr {[logic::settled_frame {8 7 6 5 4 4 4}] == 5}]
check settled_at_once [expr {[logic::settled_frame {8 8}] == 1}]
check settled_never [expr {[logic::settled_frame {1 2 1 2}] == 4}]
check settled_last_step [expr {[logic::settled_frame {8 7 7 6}] == 4}]
check settled_too_short [fails {logic::settled_frame {5}}]

# scenes
set scene_lines [logic::read_log [file join $cases scenes_known.log] "scenes finished"]
set rows [logic::scene_rows $scene_lines]
check scene_count [expr {[llength $rows] == 3}]
set first [lindex $rows 0]
check scene_fields [expr {[dict get $first channel] == 4 && [dict get $first offset] == -3.20 &&
                          [llength [dict get $first codes]] == 13}]
check scene_settled [expr {[logic::settled_frame [dict get $first codes]] == 8}]
check scene_passes [logic::scene_passes $first 10]
check scene_too_slow [expr {![logic::scene_passes $first 7]}]
check scene_below_window [expr {![logic::scene_passes [lindex $rows 1] 10]}]
check scene_above_window [expr {![logic::scene_passes [dict replace $first position 1.02] 10]}]
check scene_failed_check [expr {![logic::scene_passes [dict replace $first failed 1] 10]}]
check scene_garbled [fails {logic::scene_rows [logic::read_log [file join $cases scenes_garbled.log] "scenes finished"]}]
check scene_unfinished [fails {logic::read_log [file join $cases scenes_unfinished.log] "scenes finished"}]
check scene_code_range [fails {logic::scene_rows {"scene 0 tt 4 5.7 -3.2 0.6 0 8 7 17 16 16"}}]

# scene order, window and notes
set ordered [logic::scene_order [lreverse $rows]]
check scene_order [expr {[lmap row $ordered {dict get $row scene}] eq {0 1 2}}]
set corners_mixed [list [dict replace $first corner ff_hot] [dict replace $first corner tt] \
    [dict replace $first corner ss_cold]]
check scene_corner_order [expr {[lmap row [logic::scene_order $corners_mixed] {dict get $row corner}] eq
                                {tt ss_cold ff_hot}}]
check scene_unknown_corner [fails {logic::scene_order [list [dict replace $first corner slow]]}]
check window_tt [expr {abs([logic::window_volts tt] - 0.68) < 1e-12}]
check window_ss [expr {abs([logic::window_volts ss_cold] - 0.536) < 1e-12}]
check window_unknown [fails {logic::window_volts hot}]
check note_below [string match "*5.6 mV below vref, inside the 8.1 mV*" [logic::scene_note [lindex $rows 1]]] \
    [logic::scene_note [lindex $rows 1]]
check note_above [string match "*6.8 mV above vref_half*" \
    [logic::scene_note [dict replace $first position 1.01 offset 9.0]]]
check note_wrong_sign [expr {[logic::scene_note [dict replace [lindex $rows 1] offset 8.1]] eq ""}]
check note_too_far [expr {[logic::scene_note [dict replace [lindex $rows 1] position -0.05]] eq ""}]

# table
check table_known [expr {[logic::rst_table {A Bee} {{1 2} {333 4}}] eq "===  ===\nA    Bee\n===  ===\n1    2\n333  4\n===  ==="}]
check table_short_row [fails {logic::rst_table {A B} {{1}}}]

finish

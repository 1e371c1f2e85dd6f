# Records of the logic's long runs on the model: light sweep and random scenes
namespace eval logic {
    namespace export *
}

# Lines of a run's log. A run that never printed its closing line did not finish, and is an error.
proc logic::read_log {path closing} {
    if {![file readable $path]} {
        error "no log $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    if {[lsearch -exact $lines $closing] < 0} {
        error "$path never reaches '$closing', so the run did not finish"
    }
    return $lines
}

proc logic::failed_checks {lines} {
    return [lsearch -all -inline -glob $lines {FAIL *}]
}

proc logic::failure_count {lines} {
    foreach line $lines {
        if {[regexp {^failures = (\d+)$} $line -> count]} {
            return $count
        }
    }
    error "the log gives no failure count"
}

# Sweep lines (sweep CORNER CURRENT_NA CODE EXPECTED_CODE) as a dict of corner to points
proc logic::sweep_points {lines} {
    set points [dict create]
    foreach line $lines {
        if {![string match {sweep *} $line] || $line eq "sweep finished"} {
            continue
        }
        if {[catch {llength $line} fields] || $fields != 5} {
            error "garbled sweep line: $line"
        }
        lassign $line - corner current code expected
        if {![string is double -strict $current] || $current <= 0.0 ||
            ![string is integer -strict $code] || ![string is integer -strict $expected]} {
            error "garbled sweep line: $line"
        }
        dict lappend points $corner [list $current $code $expected]
    }
    if {[dict size $points] == 0} {
        error "no sweep points"
    }
    return $points
}

# Lowest and highest current at which each code rests, as a dict of code to {low high}
proc logic::code_ranges {points} {
    set ranges [dict create]
    foreach point $points {
        lassign $point current code
        if {[dict exists $ranges $code]} {
            lassign [dict get $ranges $code] low high
            set low [expr {min($low, $current)}]
            set high [expr {max($high, $current)}]
        } else {
            set low $current
            set high $current
        }
        dict set ranges $code [list $low $high]
    }
    return $ranges
}

# Points where the controller's code at rest differs from the equations'
proc logic::sweep_mismatches {points} {
    set mismatches {}
    foreach point $points {
        lassign $point current code expected
        if {$code != $expected} {
            lappend mismatches $point
        }
    }
    return $mismatches
}

# First frame, counted from 1, from which the code never moves again. The list holds the code of
# every frame and then the code after the last, so a code still moving at the end gives the
# number of frames plus one.
proc logic::settled_frame {codes} {
    if {[llength $codes] < 2} {
        error "settled_frame: needs the code of a frame and the code after it"
    }
    set last [lindex $codes end]
    set frame [llength $codes]
    for {set index [expr {[llength $codes] - 1}]} {$index >= 0} {incr index -1} {
        if {[lindex $codes $index] != $last} {
            break
        }
        set frame [expr {$index + 1}]
    }
    return $frame
}

# Scene lines (scene INDEX CORNER CHANNEL CURRENT_NA OFFSET_MV POSITION FAILED CODES...)
proc logic::scene_rows {lines} {
    set rows {}
    foreach line $lines {
        if {![string match {scene *} $line]} {
            continue
        }
        if {[catch {llength $line} fields] || $fields < 10} {
            error "garbled scene line: $line"
        }
        lassign $line - scene corner channel current offset position failed
        set codes [lrange $line 8 end]
        foreach value [list $scene $channel $failed {*}$codes] {
            if {![string is integer -strict $value]} {
                error "garbled scene line: $line"
            }
        }
        foreach value [list $current $offset $position] {
            if {![string is double -strict $value]} {
                error "garbled scene line: $line"
            }
        }
        foreach value $codes {
            if {$value < 1 || $value > 16} {
                error "code $value out of range in scene line: $line"
            }
        }
        if {[llength $rows] && [llength $codes] != [llength [dict get [lindex $rows 0] codes]]} {
            error "scene line with [llength $codes] codes, the first had\
                [llength [dict get [lindex $rows 0] codes]]: $line"
        }
        lappend rows [dict create scene $scene corner $corner channel $channel current $current \
            offset $offset position $position failed $failed codes $codes]
    }
    if {[llength $rows] == 0} {
        error "no scene lines"
    }
    return $rows
}

# A scene passes when its code rests by the given frame with the brightest channel's held value
# inside the window, and every frame agreed with the equations
proc logic::scene_passes {row last_frame} {
    set position [dict get $row position]
    return [expr {[logic::settled_frame [dict get $row codes]] <= $last_frame &&
                  $position >= 0.0 && $position <= 1.0 && [dict get $row failed] == 0}]
}

# Scenes in order of number, and the corners of each in the order tt, ss_cold, ff_hot
proc logic::scene_order {rows} {
    set keyed {}
    foreach row $rows {
        set corner [lsearch -exact $logic::corners [dict get $row corner]]
        if {$corner < 0} {
            error "unknown corner [dict get $row corner]"
        }
        lappend keyed [list [dict get $row scene] $corner $row]
    }
    return [lmap item [lsort -integer -index 0 [lsort -integer -index 1 $keyed]] {lindex $item 2}]
}

# Window between the thresholds in the hold domain, vref_half - vref, in volts
proc logic::window_volts {corner} {
    set supplies {tt 1.8 ss_cold 1.62 ff_hot 1.98}
    if {![dict exists $supplies $corner]} {
        error "unknown corner $corner"
    }
    set vdd [dict get $supplies $corner]
    return [expr {($vdd - 0.48) - (0.8 * 0.35 + 0.2 * $vdd)}]
}

# Why a scene's brightest channel rests outside the window, where its offset explains it
proc logic::scene_note {row} {
    set position [dict get $row position]
    set offset [dict get $row offset]
    set distance [expr {1.0e3 * abs($position < 0.0 ? $position : $position - 1.0) *
                        [logic::window_volts [dict get $row corner]]}]
    if {$position < 0.0 && $offset < 0.0 && $distance <= -$offset} {
        return [format "Its held value rests %.1f mV below vref, inside the %.1f mV by which its offset\
            moves the saturation trip below vref." $distance [expr {-$offset}]]
    }
    if {$position > 1.0 && $offset > 0.0 && $distance <= $offset} {
        return [format "Its held value rests %.1f mV above vref_half, inside the %.1f mV by which its\
            offset moves the half-span trip above vref_half." $distance $offset]
    }
    return ""
}

# reStructuredText simple table
proc logic::rst_table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        if {[llength $row] != [llength $header]} {
            error "rst_table: row '$row' has [llength $row] cells, expected [llength $header]"
        }
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule [logic::rst_row $header $widths] $rule]
    foreach row $rows {
        lappend lines [logic::rst_row $row $widths]
    }
    lappend lines $rule
    return [join $lines \n]
}

proc logic::rst_row {cells widths} {
    set padded {}
    foreach cell $cells width $widths {
        lappend padded [format "%-*s" $width $cell]
    }
    return [string trimright [join $padded "  "]]
}

proc logic::commit {} {
    if {[catch {exec git rev-parse --short HEAD} commit]} {
        return "an unknown commit (no git)"
    }
    if {![catch {exec git status --porcelain --untracked-files=no} changes] && $changes ne ""} {
        return "commit $commit with uncommitted changes"
    }
    return "commit $commit"
}

proc logic::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc logic::failure_text {lines} {
    set failed [logic::failed_checks $lines]
    set count [logic::failure_count $lines]
    if {$count == 0 && [llength $failed] == 0} {
        return "Every frame agreed with the design equations (0 failed checks)."
    }
    set text "The run counted $count failed [expr {$count == 1 ? "check" : "checks"}] against the design\
        equations:\n\n"
    foreach line $failed {
        append text "- ``$line``\n"
    }
    return $text
}

set logic::corners {tt ss_cold ff_hot}

proc logic::sweep_record {log rst png} {
    set lines [logic::read_log $log "sweep finished"]
    set points [logic::sweep_points $lines]

    set rows {}
    for {set code 1} {$code <= 16} {incr code} {
        set row [list $code [format %.2f [expr {1.25 * $code}]]]
        foreach corner $logic::corners {
            if {![dict exists $points $corner]} {
                error "no sweep points at $corner"
            }
            set ranges [logic::code_ranges [dict get $points $corner]]
            if {[dict exists $ranges $code]} {
                lassign [dict get $ranges $code] low high
                lappend row [format "%.3f to %.3f" $low $high]
            } else {
                lappend row "never"
            }
        }
        lappend rows $row
    }

    set mismatches 0
    set count 0
    dict for {corner corner_points} $points {
        incr mismatches [llength [logic::sweep_mismatches $corner_points]]
        incr count [llength $corner_points]
    }

    set text "Light sweep on the model\n========================\n\n"
    append text "This file is generated by benches/logic/records.tcl from ``make light-sweep``, which\n"
    append text "ran on [logic::commit]. Edits by hand are lost at the next run.\n\n"
    append text "The controller runs on sixteen channel models whose parameters come from the design\n"
    append text "equations rather than from transistor runs (C_PD 8.05 pF, C_HOLD 2.0 pF, no pedestal or\n"
    append text "leakage, no offsets). The thresholds are given in the hold domain at each corner's\n"
    append text "supply, vref at 0.28 V + 0.2 vdd and vref_half at vdd - 0.48 V. For every current of the\n"
    append text "brightest channel, from 0.1 to 6 nA in steps of 1%, the loop starts from reset at code 8\n"
    append text "and runs until its code rests, then three frames more.\n\n"
    append text "The table gives the range of current over which each code is the code at rest. Codes 1\n"
    append text "to 7 are reached by walking down from 8, so each rests at the longest integration that\n"
    append text "does not saturate. Codes 9 to 16 are reached by walking up, at the shortest integration\n"
    append text "whose swing reaches half the span. Code 16 also holds every current below its own\n"
    append text "window, where the swing stays under half the span even at 20 ms.\n\n"
    append text [logic::rst_table {Code "Integration (ms)" "tt (nA)" "ss_cold (nA)" "ff_hot (nA)"} $rows]
    append text "\n\n"
    append text "The run holds $count points, and the controller's code at rest differs from the\n"
    append text "equations' at $mismatches of them. [logic::failure_text $lines]\n"
    if {$png ne "" && [file exists $png]} {
        append text "\n.. image:: [file tail $png]\n"
    }
    logic::write_file $rst $text
}

# Code at rest against current, one curve a corner, when gnuplot is there
proc logic::sweep_plot {log data png} {
    if {[auto_execok gnuplot] eq ""} {
        puts "gnuplot not found, so no picture is drawn"
        return
    }
    set points [logic::sweep_points [logic::read_log $log "sweep finished"]]
    set text ""
    foreach corner $logic::corners {
        append text "# $corner\n"
        foreach point [dict get $points $corner] {
            append text "[lindex $point 0] [lindex $point 1]\n"
        }
        append text "\n\n"
    }
    logic::write_file $data $text

    set script [join [list \
        "set terminal pngcairo size 900,480 font 'sans,11'" \
        "set output '$png'" \
        "set logscale x" \
        "set xrange \[0.1:6\]" \
        "set xtics (0.1, 0.2, 0.3, 0.5, 1, 2, 3, 5, 6)" \
        "set yrange \[0:17\]" \
        "set ytics 1,1,16" \
        "set grid" \
        "set key top right" \
        "set xlabel 'Brightest photocurrent (nA)'" \
        "set ylabel 'Code at rest from reset'" \
        "plot '$data' index 0 with steps lw 2 title 'tt', '' index 1 with steps lw 2 title 'ss\\_cold', '' index 2 with steps lw 2 title 'ff\\_hot'"] \n]
    exec gnuplot << $script
}

proc logic::scenes_record {log rst last_frame} {
    set lines [logic::read_log $log "scenes finished"]
    set rows {}
    set passed 0
    set failed_rows {}
    foreach row [logic::scene_order [logic::scene_rows $lines]] {
        set settled [logic::settled_frame [dict get $row codes]]
        set frames [expr {[llength [dict get $row codes]] - 1}]
        set passes [logic::scene_passes $row $last_frame]
        if {$passes} {
            incr passed
        } else {
            lappend failed_rows $row
        }
        lappend rows [list [dict get $row scene] [dict get $row corner] [dict get $row channel] \
            [format %.3f [dict get $row current]] [format %+.1f [dict get $row offset]] \
            [lindex [dict get $row codes] end] [expr {$settled > $frames ? "not by $frames" : $settled}] \
            [format %.3f [dict get $row position]] [expr {$passes ? "pass" : "FAIL"}]]
    }

    set text "Random scenes on mismatched dies\n================================\n\n"
    append text "This file is generated by benches/logic/records.tcl from ``make scenes``, which ran on\n"
    append text "[logic::commit]. Edits by hand are lost at the next run.\n\n"
    append text "Each scene gives every one of the sixteen channels a photocurrent drawn log-uniformly\n"
    append text "from 0.1 to 6 nA with a fixed seed. Its die gives every channel's decision path an offset\n"
    append text "at the comparator input, drawn with a fixed seed and a sigma of 15 mV, three times the\n"
    append text "project's row. The channel models take the design equations' parameters, and each scene\n"
    append text "runs from reset (code 8) for 12 frames at each corner's thresholds. A scene passes when\n"
    append text "its code rests by frame $last_frame, the brightest channel's held value after the last\n"
    append text "frame lies inside the window (0 at vref, 1 at vref_half) and every frame agrees with the\n"
    append text "design equations.\n\n"
    append text [logic::rst_table {Scene Corner "Brightest channel" "Current (nA)" "Its offset (mV)" \
        "Code at rest" "Rests from frame" "Window position" Result} $rows]
    append text "\n\n[llength $rows] runs, $passed passed. [logic::failure_text $lines]\n"
    if {[llength $failed_rows]} {
        append text "\nThe runs that failed:\n\n"
        foreach row $failed_rows {
            append text "- Scene [dict get $row scene] at [dict get $row corner]: codes\
                [join [dict get $row codes] " "], window position [dict get $row position],\
                brightest channel's offset [dict get $row offset] mV. [logic::scene_note $row]\n"
        }
    }
    logic::write_file $rst $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv what log rst picture
    switch -- $what {
        sweep {
            if {$picture ne ""} {
                logic::sweep_plot $log [file rootname $log].dat $picture
            }
            logic::sweep_record $log $rst $picture
        }
        scenes {
            logic::scenes_record $log $rst 10
        }
        default {
            error "usage: tclsh benches/logic/records.tcl sweep LOG RST \[PNG\] | scenes LOG RST"
        }
    }
}

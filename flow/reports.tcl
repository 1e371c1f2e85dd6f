# Figures read from the stock flow's final reports
namespace eval reports {
    namespace export *
}

proc reports::read_text {path} {
    if {![file readable $path]} {
        error "no report $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Body of the section whose heading line is title, up to the next rule of equals signs.
# A missing or repeated section is an error.
proc reports::section {text title} {
    set lines [split $text \n]
    set starts [lsearch -all -exact [lmap line $lines {string trim $line}] $title]
    if {[llength $starts] == 0} {
        error "no section '$title'"
    }
    if {[llength $starts] > 1} {
        error "section '$title' appears [llength $starts] times"
    }

    set body {}
    foreach line [lrange $lines [expr {[lindex $starts 0] + 1}] end] {
        if {[string match ===* $line]} {
            break
        }
        if {[string match ---* $line] && ![llength $body]} {
            continue
        }
        lappend body $line
    }
    return [join $body \n]
}

# Worst slack of one section of endpoint lines: '... required actual slack (MET)'
proc reports::section_slack {body title} {
    set worst {}
    foreach line [split $body \n] {
        if {![regexp {\((MET|VIOLATED)\)\s*$} $line -> verdict]} {
            continue
        }
        set slack [lindex [regexp -inline -all {\S+} $line] end-1]
        if {![string is double -strict $slack]} {
            error "section '$title': slack '$slack' is not a number"
        }
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    if {$worst eq ""} {
        error "section '$title' holds no slack"
    }
    return $worst
}

# Worst setup or hold slack over the corners, from the sections 'finish CHECK, corner NAME'
proc reports::worst_slack {text check corners} {
    if {![llength $corners]} {
        error "no corners for the $check slack"
    }
    set worst {}
    foreach corner $corners {
        set title "finish $check, corner $corner"
        set slack [section_slack [section $text $title] $title]
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    return $worst
}

# Detailed router's violations: one 'violation type:' entry each, and an empty report is clean
proc reports::router_violations {path} {
    set text [read_text $path]
    if {[string trim $text] eq ""} {
        return 0
    }
    set count [llength [regexp -all -inline -line {^violation type:} $text]]
    if {$count == 0} {
        error "$path holds text but no violation entry"
    }
    return $count
}

# Antenna check of the final design, from the section 'finish antenna'
proc reports::antenna_violations {text} {
    set body [section $text "finish antenna"]
    if {![regexp -line {^antenna net violations (\S+)\s*$} $body -> count]} {
        error "section 'finish antenna' holds no count"
    }
    if {![string is digit -strict $count]} {
        error "antenna count '$count' is not a whole number"
    }
    return [scan $count %d]
}

# KLayout DRC of the final GDS: one item each in the report database
proc reports::drc_violations {path} {
    set text [read_text $path]
    if {![regexp {<report-database>} $text] || ![regexp {</report-database>\s*$} $text]} {
        error "$path is not a whole report database"
    }
    if {![regexp {<items\s*/>|<items>.*</items>} $text items]} {
        error "$path has no item list"
    }
    return [llength [regexp -all -inline {<item>} $items]]
}

# The flow's three figures from a reports folder, each as {name value} or {name {} reason}.
# A figure whose reports are missing or garbled gets a reason and no value.
proc reports::figures {folder corners} {
    set checks_path [file join $folder 6_finish_checks.rpt]
    set scripts [list \
        violations {
            # detailed router's, antenna check of the final design, KLayout DRC of the final GDS
            expr {[router_violations [file join $folder 5_route_drc.rpt]] +
                  [antenna_violations [read_text $checks_path]] +
                  [drc_violations [file join $folder 6_drc.lyrdb]]}
        } \
        setup_slack_ns {worst_slack [read_text $checks_path] setup $corners} \
        hold_slack_ns {worst_slack [read_text $checks_path] hold $corners}]

    set figures {}
    foreach {name script} $scripts {
        if {[catch $script value]} {
            lappend figures [list $name {} $value]
        } else {
            lappend figures [list $name $value]
        }
    }
    return $figures
}

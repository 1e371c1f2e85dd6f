# Crossing corners: write their sign-off configuration, or record a finished run in doc/crossings.rst
#
#   tclsh scripts/crossings.tcl config    writes build/crossings/crossings.toml
#   tclsh scripts/crossings.tcl record    reads build/signoff/crossings/spec/values.csv
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

# Each block's shortest bench
set benches {switch_vgs linearity droop frame_hold offset bias_startup decision}

# Corners that the specification's ranges allow beyond the three signed off
set corners {
    sf_hot_low      {process sf vdd 1.62 temp 70}
    fs_hot_low      {process fs vdd 1.62 temp 70}
    ff_hot_low      {process ff vdd 1.62 temp 70 res low cap low}
    ss_cold_high    {process ss vdd 1.98 temp 0 res high cap high}
    tt_passive_high {process tt vdd 1.8 temp 27 res high cap high}
    tt_passive_low  {process tt vdd 1.8 temp 27 res low cap low}
}

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# TOML text as a list of {header lines}, the part before the first table under header ""
proc toml_blocks {text} {
    set blocks {}
    set header ""
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\[\[?[\w.]+\]\]?)\s*$} $line -> next]} {
            lappend blocks [list $header $lines]
            set header $next
            set lines {}
        }
        lappend lines $line
    }
    lappend blocks [list $header $lines]
    return $blocks
}

proc block_value {lines key} {
    foreach line $lines {
        if {[regexp "^\\s*$key\\s*=\\s*\"(\[^\"\]*)\"" $line -> value]} {
            return $value
        }
    }
    return ""
}

# Keep a block if it serves the chosen benches; rows lose their corner lists
proc keep_block {header lines benches} {
    switch -- $header {
        "" {
            return [lsearch -all -inline -not -regexp $lines {^\s*include\s*=}]
        }
        {[[corner]]} - {[[fault]]} {
            return {}
        }
        {[[bench]]} {
            if {[block_value $lines name] ni $benches} {
                return {}
            }
        }
        {[[spec]]} {
            set bench [lindex [split [block_value $lines figure] .] 0]
            if {$bench ni $benches} {
                return {}
            }
            set kept [lsearch -all -inline -not -regexp $lines {^\s*(corners|reason)\s*=}]
            # a mismatch row runs only at the corners it names
            if {[lsearch -regexp $kept {^\s*samples\s*=}] >= 0} {
                global corners
                set names {}
                foreach {name settings} $corners {
                    lappend names "\"$name\""
                }
                lappend kept "corners = \[[join $names {, }]\]"
            }
            return $kept
        }
    }
    return $lines
}

proc write_config {} {
    global root benches corners
    set out {}
    lappend out "# Crossing corners of the specification's ranges, written by scripts/crossings.tcl; do not edit"
    foreach source {signoff/grisel.limits.toml signoff/grisel.toml} {
        foreach block [toml_blocks [read_file $source]] {
            lassign $block header lines
            set kept [keep_block $header $lines $benches]
            lappend out {*}[lsearch -all -inline -not -regexp $kept {^\s*#}]
        }
    }
    foreach {name settings} $corners {
        lappend out "" {[[corner]]} "name = \"$name\""
        dict for {key value} $settings {
            if {[string is double -strict $value]} {
                lappend out "$key = $value"
            } else {
                lappend out "$key = \"$value\""
            }
        }
    }
    file mkdir build/crossings
    set handle [open build/crossings/crossings.toml w]
    puts $handle [join $out \n]
    close $handle

    # the commit that the run simulates, for the record
    set commit [exec git rev-parse --short HEAD]
    if {[exec git status --porcelain -- spice benches signoff scripts layout] ne ""} {
        append commit " with uncommitted changes"
    }
    set handle [open build/crossings/commit.txt w]
    puts $handle $commit
    puts $handle [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    close $handle
    puts "wrote build/crossings/crossings.toml"
}

# Row limits from the configuration the run used: name -> {min max unit}
proc row_limits {path} {
    set limits [dict create]
    foreach block [toml_blocks [read_file $path]] {
        lassign $block header lines
        if {$header ne {[[spec]]}} {
            continue
        }
        set name [block_value $lines name]
        set bounds {"" "" ""}
        foreach line $lines {
            if {[regexp {^\s*min\s*=\s*(\S+)} $line -> value]} {
                lset bounds 0 $value
            }
            if {[regexp {^\s*max\s*=\s*(\S+)} $line -> value]} {
                lset bounds 1 $value
            }
        }
        lset bounds 2 [block_value $lines unit]
        dict set limits $name $bounds
    }
    return $limits
}

# One CSV line into its fields, with quoted fields that hold commas
proc csv_fields {line} {
    set fields {}
    while {$line ne ""} {
        if {[regexp {^"([^"]*)"(,|$)(.*)$} $line -> field -> line]} {
            lappend fields $field
        } elseif {[regexp {^([^,"]*)(,|$)(.*)$} $line -> field -> line]} {
            lappend fields $field
        } else {
            error "unreadable CSV line: $line"
        }
    }
    return $fields
}

proc record {} {
    global corners
    set values build/signoff/crossings/spec/values.csv
    if {![file readable $values]} {
        error "no run to record: $values is missing (run make crossings)"
    }
    set limits [row_limits build/crossings/crossings.toml]
    set lines [split [string trim [read_file $values]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$values: unexpected header '[lindex $lines 0]'"
    }

    # row -> corner -> {value status}
    set table [dict create]
    set misses {}
    set index 1
    foreach line [lrange $lines 1 end] {
        incr index
        set fields [csv_fields $line]
        if {[llength $fields] != 5} {
            error "$values line $index: [llength $fields] fields, expected 5"
        }
        lassign $fields row where value unit netlist
        regexp {^\w+} $where corner
        if {![dict exists $limits $row] || ![info exists corner] || ![dict exists $corners $corner]} {
            error "$values line $index: row '$row' at '$where' is not in the crossing configuration"
        }
        if {![string is double -strict $value]} {
            dict set table $row $corner [list "no value" missed]
            lappend misses "$row at $corner: no value"
            continue
        }
        lassign [dict get $limits $row] low high
        set met [expr {($low eq "" || $value >= $low) && ($high eq "" || $value <= $high)}]
        dict set table $row $corner [list [format %.4g $value] [expr {$met ? "met" : "missed"}]]
        if {!$met} {
            lappend misses "$row at $corner: $value $unit"
        }
    }

    if {![file readable build/crossings/commit.txt]} {
        error "build/crossings/commit.txt is missing: the run's commit is unknown (run make crossings)"
    }
    lassign [split [string trim [read_file build/crossings/commit.txt]] \n] commit date

    set out {}
    lappend out "Crossing corners" "================" ""
    lappend out ".. Generated by scripts/crossings.tcl (make crossings); do not edit by hand." ""
    lappend out "Each block's shortest bench was run once at the corners that the specification's ranges allow"
    lappend out "beyond the three signed-off ones, with 30 fixed-seed samples for the mismatch rows. The"
    lappend out "figures below come from \`\`make crossings\`\` on commit"
    lappend out "$commit ($date), from its \`\`signoff run\`\` of build/crossings/crossings.toml."
    lappend out "They are not part of CI." ""

    lappend out ".. list-table::" "   :header-rows: 1" ""
    lappend out "   * - Corner" "     - Process" "     - Supply (V)" "     - Temperature (C)" "     - Passives"
    foreach {name settings} $corners {
        set passives [expr {[dict exists $settings res] ? [dict get $settings res] : "typical"}]
        lappend out "   * - $name" "     - [dict get $settings process]" "     - [dict get $settings vdd]" \
            "     - [dict get $settings temp]" "     - $passives"
    }
    lappend out ""

    lappend out ".. list-table::" "   :header-rows: 1" ""
    lappend out "   * - Row" "     - Limit"
    foreach {name settings} $corners {
        lappend out "     - $name"
    }
    foreach row [lsort [dict keys $table]] {
        lassign [dict get $limits $row] low high unit
        set limit [string trim [expr {$low ne "" ? "at least $low" : ""} ][expr {$high ne "" ? " at most $high" : ""}]]
        lappend out "   * - $row" "     - $limit $unit"
        foreach {name settings} $corners {
            if {[dict exists $table $row $name]} {
                lassign [dict get $table $row $name] value status
                lappend out "     - [expr {$status eq "met" ? $value : "**$value** (missed)"}]"
            } else {
                lappend out "     - not run"
                lappend misses "$row at $name: not run"
            }
        }
    }
    lappend out ""
    if {[llength $misses] == 0} {
        lappend out "Every row held at every crossing corner."
    } else {
        lappend out "Rows that missed or did not run:" ""
        foreach miss $misses {
            lappend out "- $miss"
        }
    }

    set handle [open doc/crossings.rst w]
    puts $handle [join $out \n]
    close $handle
    puts "wrote doc/crossings.rst, [llength $misses] misses"
}

switch -- [lindex $argv 0] {
    config { write_config }
    record { record }
    default {
        puts stderr "usage: tclsh scripts/crossings.tcl config|record"
        exit 2
    }
}

# Datasheet inputs from a signoff output folder, and the reductions behind the plots
source [file join [file dirname [info script]] measure.tcl]

namespace eval datasheet {
    namespace export *
    variable corners {tt ss_cold ff_hot}
}

# A finite number; Tcl takes nan and inf for doubles, and a bench can print either
proc datasheet::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    return [expr {![catch {expr {abs($value) < inf}} below] && $below}]
}

# Run folder of one bench at one corner, as signoff names it (tt, tt_temp_70, tt_sample_3)
proc datasheet::bench_dir {run bench corner {suffix ""}} {
    set folder [file join $run spec $bench $corner$suffix]
    if {![file isdirectory $folder]} {
        error "no run folder $folder (run the $bench bench at $corner first)"
    }
    return $folder
}

# A file that a bench wrote; a missing one is fatal
proc datasheet::input {folder name} {
    set path [file join $folder $name]
    if {![file readable $path]} {
        error "no input file $path"
    }
    return $path
}

# Deviation of each y from the best-fit line against x, in the unit of y
proc datasheet::deviations {xs ys} {
    lassign [measure::fit_line $xs $ys] slope intercept
    set result {}
    foreach x $xs y $ys {
        lappend result [expr {$y - ($slope * $x + $intercept)}]
    }
    return $result
}

# Index order that sorts xs upwards
proc datasheet::order {xs} {
    set pairs {}
    set index 0
    foreach x $xs {
        lappend pairs [list $index $x]
        incr index
    }
    set result {}
    foreach pair [lsort -real -index 1 $pairs] {
        lappend result [lindex $pair 0]
    }
    return $result
}

# Frames of the controller's run log: a list of dicts with frame, end_ms, code, integration_ms,
# saturated, low_swing and next_code, in the order logged
proc datasheet::frames {path} {
    if {![file readable $path]} {
        error "no run log $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set pattern {^alr frame (\d+) ends at ([-+.\deE]+) ms: code (\d+) \(([-+.\deE]+) ms\), saturated ([01]), low_swing ([01]), next code (\d+)$}
    set result {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {![string match "alr frame *" $line]} {
            continue
        }
        if {![regexp $pattern $line -> frame end code integration saturated low_swing next]} {
            error "$path line $line_number: garbled frame line '$line'"
        }
        if {![finite $end] || ![finite $integration]} {
            error "$path line $line_number: garbled frame line '$line'"
        }
        lappend result [dict create frame $frame end_ms $end code $code integration_ms $integration \
            saturated $saturated low_swing $low_swing next_code $next]
    }
    if {[llength $result] == 0} {
        error "$path holds no frame lines"
    }
    return $result
}

# Held values of the channels at the end of the run: a dict of channel to volts
proc datasheet::held_values {path} {
    if {![file readable $path]} {
        error "no run log $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^held channel (\d+) = (\S+) V$} [string trim $line] -> channel value]} {
            if {![finite $value]} {
                error "$path: held value of channel $channel is '$value'"
            }
            dict set result $channel $value
        }
    }
    if {[dict size $result] == 0} {
        error "$path holds no held values"
    }
    return $result
}

# Histogram with bins of width centred on whole multiples of width: a list of {centre count}
# from the lowest bin to the highest, empty bins included
proc datasheet::histogram {values width} {
    if {![finite $width] || $width <= 0} {
        error "histogram: bin width '$width' is not a positive number"
    }
    if {[llength $values] == 0} {
        error "histogram: no values"
    }
    set counts [dict create]
    foreach value $values {
        if {![finite $value]} {
            error "histogram: '$value' is not a number"
        }
        set bin [expr {entier(floor($value / $width + 0.5))}]
        dict incr counts $bin
    }
    set bins [lsort -integer [dict keys $counts]]
    set result {}
    for {set bin [lindex $bins 0]} {$bin <= [lindex $bins end]} {incr bin} {
        set count [expr {[dict exists $counts $bin] ? [dict get $counts $bin] : 0}]
        lappend result [list [expr {$bin * $width}] $count]
    }
    return $result
}

# Figure printed by a post script (name = number) in one run folder
proc datasheet::figure {folder name} {
    set path [input $folder post.log]
    set handle [open $path r]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> found value] && $found eq $name} {
            if {![finite $value]} {
                error "$path: $name is '$value'"
            }
            return $value
        }
    }
    error "$path has no figure $name"
}

# Figure of every mismatch sample of a bench at one corner, sample 1 upwards. The samples must
# run from 1 without a gap.
proc datasheet::samples {run bench corner name} {
    set folders [glob -nocomplain -type d [file join $run spec $bench ${corner}_sample_*]]
    if {[llength $folders] == 0} {
        error "no mismatch samples of $bench at $corner under [file join $run spec $bench]"
    }
    set numbered {}
    foreach folder $folders {
        if {[regexp "^${corner}_sample_(\\d+)\$" [file tail $folder] -> number]} {
            lappend numbered [list $number $folder]
        }
    }
    set result {}
    set expected 1
    foreach pair [lsort -integer -index 0 $numbered] {
        lassign $pair number folder
        if {$number != $expected} {
            error "sample $expected of $bench at $corner is missing"
        }
        lappend result [figure $folder $name]
        incr expected
    }
    return $result
}

# Fields of one CSV line; a quoted field may hold commas and doubled quotes
proc datasheet::csv_fields {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set char [string index $line $i]
        if {$quoted} {
            if {$char eq "\"" && [string index $line [expr {$i + 1}]] eq "\""} {
                append field \"
                incr i
            } elseif {$char eq "\""} {
                set quoted 0
            } else {
                append field $char
            }
        } elseif {$char eq "\""} {
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} {
        error "unterminated quote in '$line'"
    }
    lappend fields $field
    return $fields
}

# Value of one row of values.csv at one place, as signoff words it (tt, ss_cold temp=70,
# "tt, sigma of 30 samples")
proc datasheet::value {run row where} {
    set path [file join $run spec values.csv]
    if {![file readable $path]} {
        error "no values file $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header '[lindex $lines 0]'"
    }
    foreach line [lrange $lines 1 end] {
        set fields [csv_fields $line]
        if {[lindex $fields 0] eq $row && [lindex $fields 1] eq $where} {
            set value [lindex $fields 2]
            if {![finite $value]} {
                error "$path: $row at $where is '$value'"
            }
            return $value
        }
    }
    error "$path has no row $row at $where"
}

# Columns as a whitespace table with a commented header, for gnuplot
proc datasheet::write_table {path names args} {
    set length [llength [lindex $args 0]]
    foreach column $args {
        if {[llength $column] != $length} {
            error "write_table: columns of unequal length for $path"
        }
    }
    set handle [open $path w]
    puts $handle "# [join $names { }]"
    for {set i 0} {$i < $length} {incr i} {
        set row {}
        foreach column $args {
            lappend row [lindex $column $i]
        }
        puts $handle [join $row { }]
    }
    close $handle
}

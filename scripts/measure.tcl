# Measurements on bench data, shared by the post scripts
namespace eval measure {
    namespace export *
}

# Read a wrdata table (header of vector names, then numbers) into a dict of columns.
# Every error is fatal: a missing file, a short or non-numeric row, or an empty table.
proc measure::table {path} {
    if {![file readable $path]} {
        error "no data file $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] < 2} {
        error "$path holds no data rows"
    }

    set names [lindex $lines 0]
    foreach name $names {
        if {[string is double -strict $name]} {
            error "$path has no header line"
        }
    }
    set columns [dict create]
    foreach name $names {
        if {![dict exists $columns $name]} {
            dict set columns $name {}
        }
    }

    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != [llength $names]} {
            error "$path line $row has [llength $line] fields, expected [llength $names]"
        }
        set seen {}
        foreach name $names value $line {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "$path line $row: '$value' is not a number"
            }
            if {$name in $seen} {
                continue
            }
            lappend seen $name
            dict lappend columns $name $value
        }
    }
    return $columns
}

proc measure::column {columns name} {
    if {![dict exists $columns $name]} {
        error "no column '$name' (have: [dict keys $columns])"
    }
    return [dict get $columns $name]
}

# Least-squares line through (x, y): returns {slope intercept}
proc measure::fit_line {xs ys} {
    set count [llength $xs]
    if {$count != [llength $ys]} {
        error "fit_line: [llength $xs] x values against [llength $ys] y values"
    }
    if {$count < 3} {
        error "fit_line: needs at least 3 points, got $count"
    }
    set sum_x 0.0
    set sum_y 0.0
    foreach x $xs y $ys {
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }
    set mean_x [expr {$sum_x / $count}]
    set mean_y [expr {$sum_y / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0.0} {
        error "fit_line: every x is the same"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$mean_y - $slope * $mean_x}]]
}

# Largest deviation of y from its best-fit line against x, in the unit of y
proc measure::inl {xs ys} {
    lassign [fit_line $xs $ys] slope intercept
    set worst 0.0
    foreach x $xs y $ys {
        set deviation [expr {abs($y - ($slope * $x + $intercept))}]
        if {$deviation > $worst} {
            set worst $deviation
        }
    }
    return $worst
}

# Largest |end - start| over paired samples
proc measure::droop {starts ends} {
    if {[llength $starts] == 0 || [llength $starts] != [llength $ends]} {
        error "droop: [llength $starts] start values against [llength $ends] end values"
    }
    set worst 0.0
    foreach start $starts end $ends {
        set change [expr {abs($end - $start)}]
        if {$change > $worst} {
            set worst $change
        }
    }
    return $worst
}

# x where y first crosses level, interpolated linearly between samples
proc measure::crossing {xs ys level} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        error "crossing: needs matching x and y with at least 2 points"
    }
    set previous_x [lindex $xs 0]
    set previous_y [lindex $ys 0]
    if {$previous_y == $level} {
        return $previous_x
    }
    foreach x [lrange $xs 1 end] y [lrange $ys 1 end] {
        if {$y == $level} {
            return $x
        }
        if {($previous_y - $level) * ($y - $level) < 0} {
            return [expr {$previous_x + ($level - $previous_y) * ($x - $previous_x) / ($y - $previous_y)}]
        }
        set previous_x $x
        set previous_y $y
    }
    error "crossing: y never reaches $level"
}

# Time from t_start after which y stays within tolerance (a share of the final value) of its final
# value. The final value is the last sample.
proc measure::settle_time {ts ys tolerance t_start} {
    if {[llength $ts] != [llength $ys] || [llength $ts] < 2} {
        error "settle_time: needs matching t and y with at least 2 points"
    }
    set final [lindex $ys end]
    set band [expr {abs($final) * $tolerance}]
    if {$band == 0.0} {
        error "settle_time: the final value is zero"
    }
    set settled [lindex $ts end]
    for {set index [expr {[llength $ys] - 1}]} {$index >= 0} {incr index -1} {
        if {abs([lindex $ys $index] - $final) > $band} {
            break
        }
        set settled [lindex $ts $index]
    }
    return [expr {max(0.0, $settled - $t_start)}]
}

# Time from t_start after which y stays within band (absolute, in the unit of y) of its final
# value, the last sample. The exit from the band is interpolated between the samples around it.
proc measure::settle_band {ts ys band t_start} {
    if {[llength $ts] != [llength $ys] || [llength $ts] < 2} {
        error "settle_band: needs matching t and y with at least 2 points"
    }
    if {![string is double -strict $band] || $band <= 0.0} {
        error "settle_band: the band must be positive, got '$band'"
    }
    foreach earlier [lrange $ts 0 end-1] later [lrange $ts 1 end] {
        if {$later < $earlier} {
            error "settle_band: time runs backwards at $later"
        }
    }
    set final [lindex $ys end]
    set index [expr {[llength $ys] - 1}]
    while {$index > 0 && abs([lindex $ys [expr {$index - 1}]] - $final) <= $band} {
        incr index -1
    }
    if {$index == 0} {
        return [expr {max(0.0, [lindex $ts 0] - $t_start)}]
    }

    # y leaves the band between sample index - 1 and sample index
    set t0 [lindex $ts [expr {$index - 1}]]
    set y0 [lindex $ys [expr {$index - 1}]]
    set t1 [lindex $ts $index]
    set y1 [lindex $ys $index]
    set edge [expr {$y0 > $final ? $final + $band : $final - $band}]
    set settled [expr {$t1 == $t0 ? $t1 : $t0 + ($edge - $y0) * ($t1 - $t0) / ($y1 - $y0)}]
    return [expr {max(0.0, $settled - $t_start)}]
}

# Held value as a share of the window between the saturation level (0) and the half-span level (1)
proc measure::window_position {held saturation half_span} {
    if {$half_span == $saturation} {
        error "window_position: the two thresholds are equal"
    }
    return [expr {($held - $saturation) / double($half_span - $saturation)}]
}

proc measure::report {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Lowest of a list of values (the brightest channel holds the lowest value)
proc measure::lowest {values} {
    if {[llength $values] == 0} {
        error "lowest: no values"
    }
    set low [lindex $values 0]
    foreach value $values {
        if {$value < $low} {
            set low $value
        }
    }
    return $low
}

# Directory that a post script reads: the run folder that signoff gives it
proc measure::run_dir {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    return $::env(SIGNOFF_DIR)
}

proc measure::supply {} {
    if {![info exists ::env(SIGNOFF_VDD)] || ![string is double -strict $::env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD is not set to a number"
    }
    return $::env(SIGNOFF_VDD)
}

# MOS devices of a hand-written subcircuit: a list of {name drain gate source bulk model}
proc measure::mos_devices {path subckt} {
    if {![file readable $path]} {
        error "no netlist $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set ports {}
    set devices {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $words] == 0} {
            continue
        }
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $subckt} {
            set inside 1
            set ports [lrange $words 2 end]
        } elseif {$inside && [lindex $words 0] eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match x* [lindex $words 0]] && [string match *fet* [lindex $words 5]]} {
            lappend devices [lrange $words 0 5]
        }
    }
    if {[llength $ports] == 0} {
        error "$path has no subcircuit $subckt"
    }
    if {[llength $devices] == 0} {
        error "$path: subcircuit $subckt has no MOS device"
    }
    return [list $ports $devices]
}

# Waveform of a net under its schematic name, v(xcore.xswitch.gate), or under the name it takes
# once the cell is extracted flat below the instance written in the deck, v(xcore.xswitch_gate)
proc measure::probe {columns net} {
    set names [list v($net)]
    set parts [split $net .]
    if {[llength $parts] > 2} {
        lappend names v([lindex $parts 0].[join [lrange $parts 1 end] _])
    }
    foreach name $names {
        if {[dict exists $columns $name]} {
            return [dict get $columns $name]
        }
    }
    error "no column [join $names " or "] (have: [dict keys $columns])"
}

# Waveform of a node inside an instance: ports map to outer nets, other nodes take the prefix
proc measure::node_wave {columns prefix ports connections node} {
    set index [lsearch -exact $ports $node]
    if {$index >= 0} {
        set net [lindex $connections $index]
    } else {
        set net $prefix.$node
    }
    if {$net eq "0"} {
        return [lrepeat [llength [lindex [dict values $columns] 0]] 0.0]
    }
    return [probe $columns $net]
}

# Worst terminal voltage of each MOS of one instance: a list of {name kind stress}, where kind is
# thick for a g5v0d10v5 device and thin otherwise
proc measure::device_stress {columns prefix ports connections devices} {
    set result {}
    foreach device $devices {
        lassign $device name drain gate source bulk model
        set terminals {}
        foreach node [list $drain $gate $source $bulk] {
            lappend terminals [node_wave $columns $prefix $ports $connections $node]
        }
        set kind [expr {[string match *g5v0d10v5* $model] ? "thick" : "thin"}]
        lappend result [list $name $kind [terminal_stress {*}$terminals]]
    }
    return $result
}

# Worst voltage over time across the channel and junction terminal pairs of one MOS
# (drain-gate, gate-source, drain-source, drain-bulk, source-bulk). Gate to bulk is left out
# because an inverted channel shields the oxide from the bulk, as in a bootstrapped switch.
proc measure::terminal_stress {drain gate source bulk} {
    set worst 0.0
    foreach d $drain g $gate s $source b $bulk {
        foreach pair [list [expr {$d - $g}] [expr {$g - $s}] [expr {$d - $s}] [expr {$d - $b}] [expr {$s - $b}]] {
            if {abs($pair) > $worst} {
                set worst [expr {abs($pair)}]
            }
        }
    }
    return $worst
}

# Inner nets of a subcircuit that are n-type in the p-substrate: the drains and sources of its
# NMOS and the bodies of its PMOS. Ports are left out, because the nets outside drive them.
proc measure::n_type_nets {ports devices} {
    set nets {}
    foreach device $devices {
        lassign $device name drain gate source bulk model
        if {[string match *nfet* $model]} {
            set candidates [list $drain $source]
        } else {
            set candidates [list $bulk]
        }
        foreach net $candidates {
            if {[lsearch -exact $ports $net] < 0 && [lsearch -exact $nets $net] < 0} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# Lowest of the values at the samples where the flag is above half the reference
proc measure::lowest_while {values flags references} {
    if {[llength $values] != [llength $flags] || [llength $values] != [llength $references]} {
        error "lowest_while: waveforms of unequal length"
    }
    set kept {}
    foreach value $values flag $flags reference $references {
        if {$flag > $reference / 2.0} {
            lappend kept $value
        }
    }
    if {[llength $kept] == 0} {
        error "lowest_while: the flag is never high"
    }
    return [lowest $kept]
}

# Largest gate voltage above the lower of the switch's two terminals
proc measure::switch_vgs {gate side_a side_b} {
    if {[llength $gate] == 0 || [llength $gate] != [llength $side_a] || [llength $gate] != [llength $side_b]} {
        error "switch_vgs: waveforms of unequal or zero length"
    }
    set worst -inf
    foreach g $gate a $side_a b $side_b {
        set vgs [expr {$g - min($a, $b)}]
        if {$vgs > $worst} {
            set worst $vgs
        }
    }
    return $worst
}

# y at x, interpolated linearly between the two samples around it; xs must run one way
proc measure::value_at {xs ys x} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        error "value_at: needs matching x and y with at least 2 points"
    }
    set direction 0
    foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] {
        set step [expr {$x1 > $x0 ? 1 : ($x1 < $x0 ? -1 : 0)}]
        if {$step == 0 || ($direction != 0 && $step != $direction)} {
            error "value_at: x does not run one way"
        }
        set direction $step
    }
    foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        if {($x0 - $x) * ($x1 - $x) <= 0} {
            return [expr {$y0 + ($x - $x0) * ($y1 - $y0) / ($x1 - $x0)}]
        }
    }
    error "value_at: $x lies outside the samples"
}

# Trip of a decision on a triangle, an input that rises to its peak and falls back: the mean of
# the last trip while it rises and the last while it falls, the compared node there, and the
# rising less the falling trip, which the decision's delay sets. Taking the last trip of each half
# skips a decision still settling at the start. Returns {input compared lag}
proc measure::ramp_trip {inputs decisions compared level} {
    set count [llength $inputs]
    if {[llength $decisions] != $count || [llength $compared] != $count || $count < 4} {
        error "ramp_trip: needs matching inputs, decisions and compared with at least 4 points"
    }
    set peak 0
    for {set index 1} {$index < $count} {incr index} {
        if {[lindex $inputs $index] > [lindex $inputs $peak]} {
            set peak $index
        }
    }
    if {$peak == 0 || $peak == $count - 1} {
        error "ramp_trip: the input does not rise and fall"
    }

    set trips {}
    foreach {first last} [list 0 $peak $peak [expr {$count - 1}]] {
        set found {}
        for {set index [expr {$first + 1}]} {$index <= $last} {incr index} {
            set y0 [expr {[lindex $decisions [expr {$index - 1}]] - $level}]
            set y1 [expr {[lindex $decisions $index] - $level}]
            if {$y0 * $y1 < 0 || ($y1 == 0 && $y0 != 0)} {
                set found [list [expr {$index - 1}] [expr {$y0 / ($y0 - $y1)}]]
            }
        }
        if {$found eq {}} {
            error "ramp_trip: the decision does not cross $level while the input [expr {$first ? "falls" : "rises"}]"
        }
        lassign $found index fraction
        set point {}
        foreach values [list $inputs $compared] {
            set a [lindex $values $index]
            set b [lindex $values [expr {$index + 1}]]
            lappend point [expr {$a + $fraction * ($b - $a)}]
        }
        lappend trips $point
    }
    lassign $trips rising falling
    return [list [expr {([lindex $rising 0] + [lindex $falling 0]) / 2.0}] \
        [expr {([lindex $rising 1] + [lindex $falling 1]) / 2.0}] \
        [expr {[lindex $rising 0] - [lindex $falling 0]}]]
}

# Trip of a decision on a swept input: the input where the decision crosses level, and the
# compared node (the comparator input) at that input. Returns {input compared}
proc measure::trip {inputs decisions compared level} {
    set input [crossing $inputs $decisions $level]
    return [list $input [value_at $inputs $compared $input]]
}

# Time from start after which y stays beyond level on one side (above or below) to the last
# sample, from the crossing interpolated linearly. A signal on the wrong side at the last sample
# reads the whole run from start.
proc measure::decision_time {ts ys level side start} {
    if {[llength $ts] != [llength $ys] || [llength $ts] < 2} {
        error "decision_time: needs matching t and y with at least 2 points"
    }
    if {$side ni {above below}} {
        error "decision_time: side must be above or below, not '$side'"
    }
    foreach t0 [lrange $ts 0 end-1] t1 [lrange $ts 1 end] {
        if {$t1 <= $t0} {
            error "decision_time: time does not rise at $t1"
        }
    }
    if {$start < [lindex $ts 0] || $start > [lindex $ts end]} {
        error "decision_time: start $start lies outside the samples"
    }
    set sign [expr {$side eq "above" ? 1.0 : -1.0}]

    set index [expr {[llength $ys] - 1}]
    if {$sign * ([lindex $ys $index] - $level) <= 0} {
        return [expr {[lindex $ts end] - $start}]
    }
    while {$index > 0 && $sign * ([lindex $ys [expr {$index - 1}]] - $level) > 0} {
        incr index -1
    }
    if {$index == 0} {
        return 0.0
    }

    set t0 [lindex $ts [expr {$index - 1}]]
    set y0 [lindex $ys [expr {$index - 1}]]
    set t1 [lindex $ts $index]
    set y1 [lindex $ys $index]
    set crossing [expr {$t0 + ($level - $y0) * ($t1 - $t0) / ($y1 - $y0)}]
    return [expr {max(0.0, $crossing - $start)}]
}

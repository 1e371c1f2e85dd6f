# Parameter fits of the channel model and its comparison with the transistors
namespace eval fit {
    namespace export *
}

proc fit::number {value what} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "$what: '$value' is not a number"
    }
    return $value
}

# Dark discharge rate at a level, interpolated from two (level, rate) points
proc fit::rate_at {levels rates level} {
    if {[llength $levels] != 2 || [llength $rates] != 2} {
        error "rate_at: needs two levels and two rates"
    }
    lassign $levels level_a level_b
    lassign $rates rate_a rate_b
    foreach value [list $level_a $level_b $rate_a $rate_b $level] {
        fit::number $value "rate_at"
    }
    if {$level_a == $level_b} {
        error "rate_at: both rates were taken at $level_a V"
    }
    return [expr {$rate_a + ($rate_b - $rate_a) * ($level - $level_a) / ($level_b - $level_a)}]
}

# Photodiode capacitance from a ramp lit by a known current. The dark discharge at the ramp's
# middle level is taken off, which is exact while the leakage is linear in the level.
proc fit::photodiode {start end current interval levels rates} {
    foreach name {start end current interval} {
        fit::number [set $name] "photodiode $name"
    }
    if {$current <= 0 || $interval <= 0} {
        error "photodiode: current and interval must be positive"
    }
    set dark_drop [expr {[fit::rate_at $levels $rates [expr {($start + $end) / 2.0}]] * $interval}]
    set lit_drop [expr {$start - $end}]
    if {$lit_drop <= $dark_drop} {
        error "photodiode: the lit ramp fell $lit_drop V, no more than the dark discharge ($dark_drop V)"
    }
    return [expr {$current * $interval / ($lit_drop - $dark_drop)}]
}

# Leakage line from the dark rates: returns {leakage at center, slope in A/V}, leakage positive
# when it discharges the node
proc fit::leakage {levels rates capacitance center} {
    fit::number $capacitance "leakage capacitance"
    if {$capacitance <= 0} {
        error "leakage: capacitance must be positive"
    }
    set at_center [fit::rate_at $levels $rates $center]
    set slope [expr {[fit::rate_at $levels $rates [expr {$center + 1.0}]] - $at_center}]
    return [list [expr {$capacitance * $at_center}] [expr {$capacitance * $slope}]]
}

# Hold capacitance from a charge drawn out of the floating node. The node's own droop over the
# same interval is taken off first.
proc fit::hold_capacitance {before after charge droop} {
    foreach name {before after charge droop} {
        fit::number [set $name] "hold_capacitance $name"
    }
    set drop [expr {$before - $after - $droop}]
    if {$charge <= 0 || $drop <= 0} {
        error "hold_capacitance: charge $charge C gave a drop of $drop V"
    }
    return [expr {$charge / $drop}]
}

# Pedestal of one sample: the shared level of the two capacitors, less what the photocurrent took
# while the sample was closed, less the held value
proc fit::pedestal {pd_close hold_before held c_pd c_hold current closed} {
    foreach name {pd_close hold_before held c_pd c_hold current closed} {
        fit::number [set $name] "pedestal $name"
    }
    set total [expr {$c_pd + $c_hold}]
    if {$c_pd <= 0 || $c_hold <= 0} {
        error "pedestal: capacitances must be positive"
    }
    set shared [expr {($c_pd * $pd_close + $c_hold * $hold_before) / $total}]
    return [expr {$shared - $current * $closed / $total - $held}]
}

# Junction clamp from its level at several currents: level = -n Vt ln(I / I0), where I0 is the
# current at which the clamp reaches ground. Returns {I0 n}.
proc fit::clamp {currents levels thermal_v} {
    if {[llength $currents] != [llength $levels]} {
        error "clamp: [llength $currents] currents against [llength $levels] levels"
    }
    set logs {}
    foreach current $currents level $levels {
        fit::number $current "clamp current"
        fit::number $level "clamp level"
        if {$current <= 0} {
            error "clamp: current $current is not positive"
        }
        lappend logs [expr {log($current)}]
    }
    lassign [measure::fit_line $logs $levels] slope intercept
    if {$slope >= 0} {
        error "clamp: the level rises with current (slope $slope V per e-fold)"
    }
    set ideality [expr {-$slope / $thermal_v}]
    return [list [expr {exp($intercept / ($ideality * $thermal_v))}] $ideality]
}

# Least-squares polynomial about center: y = a0 + a1 (x - center) + ... + ad (x - center)^d.
# Returns {a0 a1 ... ad}.
proc fit::polynomial {xs ys center degree} {
    set count [llength $xs]
    if {$count != [llength $ys]} {
        error "polynomial: $count x values against [llength $ys] y values"
    }
    if {![string is integer -strict $degree] || $degree < 1} {
        error "polynomial: degree '$degree' is not a whole number of at least 1"
    }
    if {$count < $degree + 2} {
        error "polynomial: degree $degree needs at least [expr {$degree + 2}] points, got $count"
    }

    # normal equations
    for {set k 0} {$k <= 2 * $degree} {incr k} {
        set s($k) 0.0
    }
    for {set k 0} {$k <= $degree} {incr k} {
        set t($k) 0.0
    }
    foreach x $xs y $ys {
        fit::number $x "polynomial x"
        fit::number $y "polynomial y"
        set u [expr {$x - $center}]
        for {set k 0} {$k <= 2 * $degree} {incr k} {
            set s($k) [expr {$s($k) + $u ** $k}]
        }
        for {set k 0} {$k <= $degree} {incr k} {
            set t($k) [expr {$t($k) + $y * $u ** $k}]
        }
    }
    set matrix {}
    for {set row 0} {$row <= $degree} {incr row} {
        set line {}
        for {set column 0} {$column <= $degree} {incr column} {
            lappend line $s([expr {$row + $column}])
        }
        lappend line $t($row)
        lappend matrix $line
    }
    return [fit::solve $matrix]
}

# Value of a polynomial from fit::polynomial
proc fit::evaluate {coefficients center x} {
    set u [expr {$x - $center}]
    set value 0.0
    foreach coefficient [lreverse $coefficients] {
        set value [expr {$value * $u + $coefficient}]
    }
    return $value
}

# Largest distance of the points from a fitted polynomial
proc fit::residual {coefficients center xs ys} {
    set largest 0.0
    foreach x $xs y $ys {
        set distance [expr {abs([fit::evaluate $coefficients $center $x] - $y)}]
        if {$distance > $largest} {
            set largest $distance
        }
    }
    return $largest
}

# Hold leakage line from DC points with the hold forced by a voltage source. ngspice counts a
# source's current positive into its positive terminal, so a leakage that discharges the node shows
# as a negative current. Returns {leakage at center, slope in A/V, largest residual in A}.
proc fit::hold_leakage {levels currents center} {
    if {[llength $levels] != [llength $currents]} {
        error "hold_leakage: [llength $levels] levels against [llength $currents] currents"
    }
    if {[llength $levels] < 3} {
        error "hold_leakage: needs at least 3 points, got [llength $levels]"
    }
    set leakages {}
    foreach level $levels current $currents {
        fit::number $level "hold_leakage level"
        lappend leakages [expr {-[fit::number $current "hold_leakage current"]}]
    }
    if {[tcl::mathfunc::min {*}$levels] == [tcl::mathfunc::max {*}$levels]} {
        error "hold_leakage: every point was taken at [lindex $levels 0] V"
    }
    set line [fit::polynomial $levels $leakages $center 1]
    return [list {*}$line [fit::residual $line $center $levels $leakages]]
}

# Gaussian elimination with partial pivoting on an augmented matrix
proc fit::solve {matrix} {
    set size [llength $matrix]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            error "solve: singular system"
        }
        set swap [lindex $matrix $column]
        lset matrix $column [lindex $matrix $pivot]
        lset matrix $pivot $swap
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k <= $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
        }
    }
    set result {}
    for {set row 0} {$row < $size} {incr row} {
        lappend result [expr {[lindex $matrix $row $size] / [lindex $matrix $row $row]}]
    }
    return $result
}

# Largest absolute difference of two equally long lists. Returns {difference index}.
proc fit::largest_difference {model transistors} {
    if {[llength $model] == 0 || [llength $model] != [llength $transistors]} {
        error "largest_difference: [llength $model] model values against [llength $transistors]"
    }
    set largest -1.0
    set where -1
    set index 0
    foreach a $model b $transistors {
        set difference [expr {abs([fit::number $a "model value"] - [fit::number $b "transistor value"])}]
        if {$difference > $largest} {
            set largest $difference
            set where $index
        }
        incr index
    }
    return [list $largest $where]
}

# Figures printed as "name = value" lines, as ngspice's measures and the model bench give them.
# Every name asked for must be there exactly once, with a number.
proc fit::read_figures {path names} {
    if {![file readable $path]} {
        error "no output file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            if {$name ni $names} {
                continue
            }
            if {[dict exists $found $name]} {
                error "$path gives $name twice"
            }
            dict set found $name [fit::number $value "$path: $name"]
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$path gives no value for $name"
        }
    }
    return $found
}

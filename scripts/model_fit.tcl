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

# Weighted least squares on basis rows: minimises the sum of w (row . a - y)^2 over the points.
# Returns the coefficients a.
proc fit::least_squares {rows ys weights} {
    set count [llength $rows]
    if {$count != [llength $ys] || $count != [llength $weights]} {
        error "least_squares: $count rows against [llength $ys] values and [llength $weights] weights"
    }
    if {$count == 0} {
        error "least_squares: no points"
    }
    set size [llength [lindex $rows 0]]
    if {$count < $size} {
        error "least_squares: $size coefficients from $count points"
    }
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j <= $size} {incr j} {
            set sum($i,$j) 0.0
        }
    }
    foreach row $rows y $ys weight $weights {
        if {[llength $row] != $size} {
            error "least_squares: a row of [llength $row] terms among rows of $size"
        }
        fit::number $y "least_squares value"
        fit::number $weight "least_squares weight"
        for {set i 0} {$i < $size} {incr i} {
            set term [expr {$weight * [lindex $row $i]}]
            for {set j $i} {$j < $size} {incr j} {
                set sum($i,$j) [expr {$sum($i,$j) + $term * [lindex $row $j]}]
            }
            set sum($i,$size) [expr {$sum($i,$size) + $term * $y}]
        }
    }
    set matrix {}
    for {set i 0} {$i < $size} {incr i} {
        set line {}
        for {set j 0} {$j < $size} {incr j} {
            lappend line [expr {$j >= $i ? $sum($i,$j) : $sum($j,$i)}]
        }
        lappend line $sum($i,$size)
        lappend matrix $line
    }
    return [fit::solve $matrix]
}

# Depth of a level below the follower's knee, smoothed over the knee's width:
# width ln(1 + exp((knee - level) / width)). It tends to knee - level well below the knee and
# vanishes exponentially above it. The model's knee_depth is the same function.
proc fit::knee_depth {level knee width} {
    set argument [expr {($knee - $level) / $width}]
    if {$argument > 30.0} {
        return [expr {$knee - $level}]
    }
    return [expr {$width * log(1.0 + exp($argument))}]
}

# Follower law about center: a cubic in (v - center) that holds while the sink is saturated, plus
# a knee term k1 d + k2 d^2 in the depth d below the sink's knee. The knee's level and width are
# searched on a grid that is then narrowed, the six coefficients are a weighted least-squares fit
# at each, and the points from span_low up count span_weight times. Returns {a0 a1 a2 a3 knee
# width k1 k2}.
proc fit::follower {inputs outputs center span_low span_weight} {
    set count [llength $inputs]
    if {$count != [llength $outputs]} {
        error "follower: $count inputs against [llength $outputs] outputs"
    }
    fit::number $span_low "follower span_low"
    fit::number $span_weight "follower span_weight"
    set below 0
    set above 0
    set weights {}
    foreach input $inputs output $outputs {
        fit::number $input "follower input"
        fit::number $output "follower output"
        if {$input < $span_low} {
            incr below
            lappend weights 1.0
        } else {
            incr above
            lappend weights $span_weight
        }
    }
    if {$below < 8 || $above < 8} {
        error "follower: $below points below $span_low V and $above in the span, needs 8 of each"
    }
    set lowest [tcl::mathfunc::min {*}$inputs]

    # coarse grid, then three narrowings around the best
    set best [list Inf]
    set knee_step [expr {($span_low - $lowest) / 20.0}]
    set width_step 0.01
    set knees {}
    for {set index 1} {$index < 20} {incr index} {
        lappend knees [expr {$lowest + $index * $knee_step}]
    }
    set widths {}
    for {set index 1} {$index <= 10} {incr index} {
        lappend widths [expr {$index * $width_step}]
    }
    for {set round 0} {$round < 4} {incr round} {
        foreach knee $knees {
            foreach width $widths {
                if {$width <= 0} {
                    continue
                }
                set trial [fit::follower_trial $inputs $outputs $weights $center $knee $width]
                if {[lindex $trial 0] < [lindex $best 0]} {
                    set best $trial
                }
            }
        }
        lassign $best - coefficients knee width
        set knee_step [expr {$knee_step / 4.0}]
        set width_step [expr {$width_step / 4.0}]
        set knees [lmap index {-2 -1 0 1 2} {expr {$knee + $index * $knee_step}}]
        set widths [lmap index {-2 -1 0 1 2} {expr {$width + $index * $width_step}}]
    }
    lassign $coefficients a0 a1 a2 a3 k1 k2
    return [list $a0 $a1 $a2 $a3 $knee $width $k1 $k2]
}

# One knee level and width: {weighted sum of squares, coefficients, knee, width}
proc fit::follower_trial {inputs outputs weights center knee width} {
    set rows {}
    foreach input $inputs {
        set u [expr {$input - $center}]
        set depth [fit::knee_depth $input $knee $width]
        lappend rows [list 1.0 $u [expr {$u * $u}] [expr {$u * $u * $u}] $depth [expr {$depth * $depth}]]
    }
    set coefficients [fit::least_squares $rows $outputs $weights]
    set sum 0.0
    foreach row $rows output $outputs weight $weights {
        set value 0.0
        foreach term $row coefficient $coefficients {
            set value [expr {$value + $term * $coefficient}]
        }
        set sum [expr {$sum + $weight * ($value - $output) ** 2}]
    }
    return [list $sum $coefficients $knee $width]
}

# Value of the follower law from fit::follower
proc fit::follower_value {law center input} {
    lassign $law a0 a1 a2 a3 knee width k1 k2
    set depth [fit::knee_depth $input $knee $width]
    return [expr {[fit::evaluate [list $a0 $a1 $a2 $a3] $center $input] + $depth * ($k1 + $k2 * $depth)}]
}

# Largest distance of the points from the follower law, over the inputs from low to high
proc fit::follower_residual {law center inputs outputs low high} {
    set largest 0.0
    foreach input $inputs output $outputs {
        if {$input >= $low && $input <= $high} {
            set distance [expr {abs([fit::follower_value $law $center $input] - $output)}]
            set largest [expr {max($largest, $distance)}]
        }
    }
    return $largest
}

# Charging current below the span, reverse exp(-v / fold), from points where it outweighs the
# leakage line. The excess is the leakage less its line, negative where the hold is charged.
# Returns {reverse fold}.
proc fit::reversal {levels excess} {
    if {[llength $levels] != [llength $excess]} {
        error "reversal: [llength $levels] levels against [llength $excess] currents"
    }
    if {[llength $levels] < 3} {
        error "reversal: needs at least 3 points, got [llength $levels]"
    }
    set logs {}
    foreach level $levels current $excess {
        fit::number $level "reversal level"
        fit::number $current "reversal current"
        if {$current >= 0} {
            error "reversal: the excess at $level V is $current A, not a charging current"
        }
        lappend logs [expr {log(-$current)}]
    }
    lassign [measure::fit_line $levels $logs] slope intercept
    if {$slope >= 0} {
        error "reversal: the charging current does not grow towards ground (slope $slope per V)"
    }
    return [list [expr {exp($intercept)}] [expr {-1.0 / $slope}]]
}

# Hold leakage over every level, as the line of fit::hold_leakage less a charging current that
# grows towards ground. The line is fitted from span_low up and the charging current from the
# points below it where it is at least three times the line, and the two are refitted in turn
# until they settle. Returns {leakage at center, slope, reverse, fold, largest
# residual in the span in A, largest relative residual where the charging current counts}.
proc fit::hold_leakage_law {levels currents center span_low} {
    if {[llength $levels] != [llength $currents]} {
        error "hold_leakage_law: [llength $levels] levels against [llength $currents] currents"
    }
    fit::number $span_low "hold_leakage_law span_low"
    set leakages {}
    foreach level $levels current $currents {
        fit::number $level "hold_leakage_law level"
        lappend leakages [expr {-[fit::number $current "hold_leakage_law current"]}]
    }
    set reverse 0.0
    set fold 1.0
    set chosen {}
    set settled 0
    for {set round 0} {$round < 30 && !$settled} {incr round} {
        set previous [list $reverse $fold]
        set span_levels {}
        set span_currents {}
        foreach level $levels leakage $leakages {
            if {$level >= $span_low} {
                lappend span_levels $level
                lappend span_currents [expr {-($leakage + $reverse * exp(-$level / $fold))}]
            }
        }
        lassign [fit::hold_leakage $span_levels $span_currents $center] at_center slope

        set low_levels {}
        set low_excess {}
        foreach level $levels leakage $leakages {
            set line [expr {$at_center + $slope * ($level - $center)}]
            set excess [expr {$leakage - $line}]
            if {$level < $span_low && $excess < 0 && -$excess >= 3.0 * abs($line)} {
                lappend low_levels $level
                lappend low_excess $excess
            }
        }
        if {[llength $low_levels] < 3} {
            error "hold_leakage_law: [llength $low_levels] points below $span_low V where the leakage reverses"
        }
        lassign [fit::reversal $low_levels $low_excess] reverse fold
        set settled [expr {$low_levels eq $chosen && abs($reverse - [lindex $previous 0]) <= 1e-9 * $reverse
            && abs($fold - [lindex $previous 1]) <= 1e-9 * $fold}]
        set chosen $low_levels
    }
    if {!$settled} {
        error "hold_leakage_law: the line and the charging current did not settle in $round rounds"
    }

    set span_residual 0.0
    set low_residual 0.0
    foreach level $levels leakage $leakages {
        set law [fit::hold_leakage_value [list $at_center $slope $reverse $fold] $center $level]
        if {$level >= $span_low} {
            set span_residual [expr {max($span_residual, abs($law - $leakage))}]
        } elseif {$level in $chosen} {
            set low_residual [expr {max($low_residual, abs($law - $leakage) / abs($leakage))}]
        }
    }
    return [list $at_center $slope $reverse $fold $span_residual $low_residual]
}

# Leakage of the hold at a level, from the first four values of fit::hold_leakage_law
proc fit::hold_leakage_value {law center level} {
    lassign $law at_center slope reverse fold
    return [expr {$at_center + $slope * ($level - $center) - $reverse * exp(-$level / $fold)}]
}

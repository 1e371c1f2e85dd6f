# Tests of the channel model's parameter fits and its comparison
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]
source [file join $root scripts model_fit.tcl]
set cases [file join $root tests cases]

source [file join $root tests harness.tcl]

# photodiode ramp
# 8 pF lit by 3 nA for 2 ms, with a dark discharge of 0.5 V/s at 1.8 V and 0.1 V/s at 0.6 V
set levels {1.8 0.6}
set rates {0.5 0.1}
set start 1.8
set middle [expr {$start - 0.375}]
set dark_rate [expr {0.1 + 0.4 * ($middle - 0.6) / 1.2}]
set end [expr {$start - 3e-9 * 2e-3 / 8e-12 - $dark_rate * 2e-3}]
set capacitance [fit::photodiode $start $end 3e-9 2e-3 $levels $rates]
check photodiode_known [near $capacitance 8e-12 1e-16] $capacitance
check photodiode_levels_swapped [near [fit::photodiode $start $end 3e-9 2e-3 {0.6 1.8} {0.1 0.5}] 8e-12 1e-16]
check photodiode_dark_not_added [expr {![near [fit::photodiode $start $end 3e-9 2e-3 {1.8 0.6} {-0.5 -0.1}] 8e-12 1e-14]}]
check photodiode_no_drop [fails {fit::photodiode 1.8 1.8 3e-9 2e-3 $levels $rates}]
check photodiode_garbled [fails {fit::photodiode 1.8 x 3e-9 2e-3 $levels $rates}]
check photodiode_one_rate [fails {fit::photodiode 1.8 1.0 3e-9 2e-3 {1.8} {0.5}}]

# leakage line: 8 pF at the rates above is 0.4 pA + 3.2 pA/V above 0.6 V... written about 1 V
lassign [fit::leakage $levels $rates 8e-12 1.0] at_1v slope
check leakage_at_center [near $at_1v [expr {8e-12 * (0.1 + 0.4 * 0.4 / 1.2)}] 1e-18] $at_1v
check leakage_slope [near $slope [expr {8e-12 * 0.4 / 1.2}] 1e-18] $slope
lassign [fit::leakage {0.6 1.8} {0.1 0.5} 8e-12 1.0] swapped_at_1v swapped_slope
check leakage_levels_swapped [expr {[near $swapped_at_1v $at_1v 1e-18] && [near $swapped_slope $slope 1e-18]}]
check leakage_same_level [fails {fit::leakage {1.0 1.0} {0.1 0.2} 8e-12 1.0}]

# hold charge step: 0.4 pC out of 2 pF, with 1 mV of droop over the same time
check hold_known [near [fit::hold_capacitance 1.8 1.599 0.4e-12 0.001] 2e-12 1e-16]
check hold_droop_sign [expr {![near [fit::hold_capacitance 1.8 1.599 0.4e-12 -0.001] 2e-12 1e-15]}]
check hold_rising [fails {fit::hold_capacitance 1.0 1.1 0.4e-12 0.0}]
check hold_garbled [fails {fit::hold_capacitance 1.0 0.9 charge 0.0}]

# pedestal: 8 pF at 0.5 V shares with 2 pF at 1.8 V (0.76 V), 4 nA takes 4 mV over 10 us, 9 mV left
set held [expr {0.76 - 4e-9 * 10e-6 / 10e-12 - 0.009}]
check pedestal_known [near [fit::pedestal 0.5 1.8 $held 8e-12 2e-12 4e-9 10e-6] 0.009 1e-9]
check pedestal_sides [near [fit::pedestal 1.8 0.5 $held 2e-12 8e-12 4e-9 10e-6] 0.009 1e-9]
check pedestal_sides_swapped [expr {![near [fit::pedestal 1.8 0.5 $held 8e-12 2e-12 4e-9 10e-6] 0.009 1e-3]}]
check pedestal_zero_hold [fails {fit::pedestal 0.5 1.8 0.7 8e-12 0 4e-9 10e-6}]

# clamp: n = 1.5 and 0.1 nA at ground, at 300 K
set thermal_v [expr {8.617333e-5 * 300.0}]
set currents {0.5e-9 1e-9 2e-9 8e-9}
set clamp_levels [lmap current $currents {expr {-1.5 * $thermal_v * log($current / 1e-10)}}]
lassign [fit::clamp $currents $clamp_levels $thermal_v] ground ideality
check clamp_ideality [near $ideality 1.5 1e-9] $ideality
check clamp_ground [near $ground 1e-10 1e-16] $ground
lassign [fit::clamp [lreverse $currents] [lreverse $clamp_levels] $thermal_v] ground_reversed
check clamp_order [near $ground_reversed 1e-10 1e-16]
check clamp_rising [fails {fit::clamp $currents [lreverse $clamp_levels] $thermal_v}]
check clamp_zero_current [fails {fit::clamp {0 1e-9 2e-9} {-0.1 -0.2 -0.3} $thermal_v}]
check clamp_short [fails {fit::clamp {1e-9 2e-9} {-0.1 -0.2 -0.3} $thermal_v}]

# quadratic about 1 V: 0.7 + 0.82 (x - 1) + 0.05 (x - 1)^2
set xs {0.2 0.5 0.8 1.1 1.4 1.7}
set ys [lmap x $xs {expr {0.7 + 0.82 * ($x - 1) + 0.05 * ($x - 1) ** 2}}]
lassign [fit::polynomial $xs $ys 1.0 2] a0 a1 a2
check quadratic_known [expr {[near $a0 0.7 1e-9] && [near $a1 0.82 1e-9] && [near $a2 0.05 1e-9]}] "$a0 $a1 $a2"
lassign [fit::polynomial [lreverse $xs] [lreverse $ys] 1.0 2] b0 b1 b2
check quadratic_order [expr {[near $b1 0.82 1e-9] && [near $b2 0.05 1e-9]}]
check quadratic_short [fails {fit::polynomial {0 1 2} {0 1 4} 1.0 2}]
check quadratic_garbled [fails {fit::polynomial {0 1 2 3} {0 1 four 9} 1.0 2}]
check quadratic_one_x [fails {fit::polynomial {1 1 1 1} {0 1 2 3} 1.0 2}]

# cubic about 1 V over the held span: 0.65 + 0.84 u + 0.0035 u^2 - 0.0104 u^3
set xs {0.55 0.7 0.85 1.0 1.15 1.3 1.45 1.6 1.75}
set ys [lmap x $xs {expr {0.65 + 0.84 * ($x - 1) + 0.0035 * ($x - 1) ** 2 - 0.0104 * ($x - 1) ** 3}}]
set cubic [fit::polynomial $xs $ys 1.0 3]
lassign $cubic c0 c1 c2 c3
check cubic_known [expr {[near $c0 0.65 1e-9] && [near $c1 0.84 1e-9] && [near $c2 0.0035 1e-9] && [near $c3 -0.0104 1e-9]}] $cubic
check cubic_evaluate [near [fit::evaluate $cubic 1.0 1.5] [expr {0.65 + 0.42 + 0.000875 - 0.0013}] 1e-12]
check cubic_residual_none [near [fit::residual $cubic 1.0 $xs $ys] 0.0 1e-9]
check cubic_short [fails {fit::polynomial {0 1 2 3} {0 1 8 27} 1.0 3}]
check polynomial_degree [fails {fit::polynomial $xs $ys 1.0 0}]
check polynomial_degree_garbled [fails {fit::polynomial $xs $ys 1.0 two}]

# the largest residual, first and last point, and its size against a quadratic that misses a cubic
set line {1.0 2.0}
check residual_first [near [fit::residual $line 1.0 {0.5 1.0 1.5} {0.003 1.0 2.0}] 0.003 1e-12]
check residual_last [near [fit::residual $line 1.0 {0.5 1.0 1.5} {0.0 1.0 1.999}] 0.001 1e-12]
set quadratic [fit::polynomial $xs $ys 1.0 2]
check residual_cubic_missed [expr {[fit::residual $quadratic 1.0 $xs $ys] > 1e-5}]

# hold leakage from forced DC points: 0.29 pA at 1 V rising 7 fA/V, as the source's current
set levels {0.55 0.8 1.05 1.3 1.55 1.8}
set currents [lmap v $levels {expr {-(0.29e-12 + 7e-15 * ($v - 1.0))}}]
lassign [fit::hold_leakage $levels $currents 1.0] leak slope residual
check leak_known [expr {[near $leak 0.29e-12 1e-20] && [near $slope 7e-15 1e-20]}] "$leak $slope"
check leak_sign [expr {$leak > 0}]
check leak_residual [near $residual 0.0 1e-20] $residual
lassign [fit::hold_leakage [lreverse $levels] [lreverse $currents] 1.0] leak_reversed slope_reversed
check leak_order [expr {[near $leak_reversed 0.29e-12 1e-20] && [near $slope_reversed 7e-15 1e-20]}]
lassign [fit::hold_leakage {0.6 1.0 1.4} {-1e-12 -1.1e-12 -1e-12} 1.0] bowed - bowed_residual
check leak_bow_residual [near $bowed_residual [expr {0.1e-12 * 2.0 / 3.0}] 1e-20] $bowed_residual
check leak_short [fails {fit::hold_leakage {0.6 1.0} {-1e-12 -1e-12} 1.0}]
check leak_one_level [fails {fit::hold_leakage {1.0 1.0 1.0} {-1e-12 -1e-12 -1e-12} 1.0}]
check leak_lengths [fails {fit::hold_leakage {0.6 1.0 1.4} {-1e-12 -1e-12} 1.0}]
check leak_garbled [fails {fit::hold_leakage {0.6 1.0 1.4} {-1e-12 nan -1e-12} 1.0}]

# the same from a DC sweep table as the bench writes it
set sweep [measure::table [file join $cases model_leakage.txt]]
lassign [fit::hold_leakage [measure::column $sweep v-sweep] [measure::column $sweep i(vforce)] 1.0] leak slope
check leak_table [expr {[near $leak 0.29e-12 1e-19] && [near $slope 7e-15 1e-19]}] "$leak $slope"
check leak_table_column [fails {measure::column $sweep i(vhold)}]
check leak_table_garbled [fails {measure::table [file join $cases model_leakage_garbled.txt]}]

# weighted least squares: y = 2 - 3 x, a far point that counts for nothing
set rows [lmap x {0.0 1.0 2.0 3.0} {list 1.0 $x}]
lassign [fit::least_squares $rows {2.0 -1.0 -4.0 100.0} {1.0 1.0 1.0 0.0}] intercept slope
check least_squares_known [expr {[near $intercept 2.0 1e-12] && [near $slope -3.0 1e-12]}] "$intercept $slope"
lassign [fit::least_squares $rows {2.0 -1.0 -4.0 100.0} {1.0 1.0 1.0 1.0}] - slope_weighted
check least_squares_weights [expr {$slope_weighted > 0}] $slope_weighted
check least_squares_lengths [fails {fit::least_squares $rows {2.0 -1.0 -4.0} {1.0 1.0 1.0 1.0}}]
check least_squares_row [fails {fit::least_squares {{1.0 0.0} {1.0} {1.0 2.0}} {1.0 2.0 3.0} {1.0 1.0 1.0}}]
check least_squares_garbled [fails {fit::least_squares $rows {2.0 x -4.0 1.0} {1.0 1.0 1.0 1.0}}]
check least_squares_short [fails {fit::least_squares {{1.0 0.0}} {1.0} {1.0}}]

# knee depth: 40 mV wide about 0.3 V
check knee_depth_at_knee [near [fit::knee_depth 0.3 0.3 0.04] [expr {0.04 * log(2.0)}] 1e-12]
check knee_depth_below [near [fit::knee_depth -1.0 0.3 0.04] 1.3 1e-12]
check knee_depth_above [near [fit::knee_depth 0.5 0.3 0.04] [expr {0.04 * log(1.0 + exp(-5.0))}] 1e-12]
check knee_depth_sign [expr {[fit::knee_depth 0.1 0.3 0.04] > 0.19}]

# follower law: a cubic about 1 V with a knee at 0.33 V, 42 mV wide, as the bench sweeps it
set truth {0.65 0.84 0.0035 -0.0104 0.33 0.042 0.52 0.21}
set inputs {}
set outputs {}
for {set index 0} {$index <= 190} {incr index} {
    set input [expr {$index * 0.01}]
    lappend inputs $input
    lappend outputs [fit::follower_value $truth 1.0 $input]
}
set law [fit::follower $inputs $outputs 1.0 0.55 16.0]
set known 1
foreach value $law expected $truth tolerance {1e-5 1e-5 1e-4 1e-4 1e-3 1e-3 5e-3 2e-2} {
    set known [expr {$known && [near $value $expected $tolerance]}]
}
check follower_known $known $law
check follower_residual [expr {[fit::follower_residual $law 1.0 $inputs $outputs 0.0 1.9] < 1e-5}]
set reversed [fit::follower [lreverse $inputs] [lreverse $outputs] 1.0 0.55 16.0]
check follower_order [expr {[near [lindex $reversed 4] 0.33 1e-3] && [near [lindex $reversed 6] 0.52 5e-3]}] $reversed
check follower_value_knee [near [fit::follower_value $truth 1.0 0.1] \
    [expr {0.65 - 0.84 * 0.9 + 0.0035 * 0.81 + 0.0104 * 0.729 + [fit::knee_depth 0.1 0.33 0.042] * (0.52 + 0.21 * [fit::knee_depth 0.1 0.33 0.042])}] 1e-12]
set cubic_only [fit::follower_residual {0.65 0.84 0.0035 -0.0104 0.33 0.042 0.0 0.0} 1.0 $inputs $outputs 0.0 0.3]
check follower_knee_counts [expr {$cubic_only > 0.05}] $cubic_only
# a ripple below the span that the law cannot follow: the span's weight keeps it out of the span
set rippled [lmap input $inputs output $outputs {expr {$input < 0.55 ? $output + 2e-3 * sin(40.0 * $input) : $output}}]
set heavy [fit::follower_residual [fit::follower $inputs $rippled 1.0 0.55 1e4] 1.0 $inputs $rippled 0.55 1.9]
set even [fit::follower_residual [fit::follower $inputs $rippled 1.0 0.55 1.0] 1.0 $inputs $rippled 0.55 1.9]
check follower_span_weight [expr {$heavy < $even / 3.0}] "$heavy $even"
check follower_lengths [fails {fit::follower $inputs [lrange $outputs 1 end] 1.0 0.55 16.0}]
check follower_no_knee_points [fails {fit::follower [lrange $inputs 55 end] [lrange $outputs 55 end] 1.0 0.55 16.0}]
check follower_garbled [fails {fit::follower [lreplace $inputs 10 10 zero] $outputs 1.0 0.55 16.0}]

# charging current: 160 pA at ground with a 47 mV e-fold, from 0.05 to 0.25 V
set levels {0.05 0.1 0.15 0.2 0.25}
set excess [lmap v $levels {expr {-160e-12 * exp(-$v / 0.047)}}]
lassign [fit::reversal $levels $excess] reverse fold
check reversal_known [expr {[near $reverse 160e-12 1e-18] && [near $fold 0.047 1e-9]}] "$reverse $fold"
lassign [fit::reversal [lreverse $levels] [lreverse $excess]] reverse_reversed fold_reversed
check reversal_order [expr {[near $reverse_reversed 160e-12 1e-18] && [near $fold_reversed 0.047 1e-9]}]
check reversal_discharging [fails {fit::reversal $levels [lmap i $excess {expr {-$i}}]}]
check reversal_growing_up [fails {fit::reversal $levels [lreverse $excess]}]
check reversal_short [fails {fit::reversal {0.05 0.1} {-1e-12 -0.5e-12}}]
check reversal_garbled [fails {fit::reversal {0.05 0.1 0.15} {-1e-12 x -0.2e-12}}]

# hold leakage over every level: 0.29 pA at 1 V rising 7 fA/V, less 160 pA exp(-v / 47 mV), as the
# source's current from 0.05 V to 1.8 V
set law_truth {0.29e-12 7e-15 160e-12 0.047}
set levels {}
for {set index 0} {$index <= 70} {incr index} {
    lappend levels [expr {0.05 + $index * 0.025}]
}
set currents [lmap v $levels {expr {-[fit::hold_leakage_value $law_truth 1.0 $v]}}]
lassign [fit::hold_leakage_law $levels $currents 1.0 0.55] leak slope reverse fold span_residual low_residual
check leak_law_known [expr {[near $leak 0.29e-12 1e-17] && [near $slope 7e-15 1e-18] && [near $reverse 160e-12 1e-15] \
    && [near $fold 0.047 1e-6]}] "$leak $slope $reverse $fold"
check leak_law_residuals [expr {$span_residual < 1e-18 && $low_residual < 1e-5}] "$span_residual $low_residual"
check leak_law_value_sign [expr {[fit::hold_leakage_value $law_truth 1.0 0.05] < 0 && [fit::hold_leakage_value $law_truth 1.0 1.0] > 0}]
lassign [fit::hold_leakage_law [lreverse $levels] [lreverse $currents] 1.0 0.55] leak_reversed - reverse_reversed
check leak_law_order [expr {[near $leak_reversed 0.29e-12 1e-17] && [near $reverse_reversed 160e-12 1e-15]}]

# a line that charges the hold in the span too
set charging [lmap v $levels {expr {-[fit::hold_leakage_value {-0.2e-12 -5e-15 50e-12 0.035} 1.0 $v]}}]
lassign [fit::hold_leakage_law $levels $charging 1.0 0.55] leak_charging slope_charging reverse_charging fold_charging
check leak_law_charging_line [expr {[near $leak_charging -0.2e-12 1e-17] && [near $slope_charging -5e-15 1e-18] \
    && [near $reverse_charging 50e-12 1e-15] && [near $fold_charging 0.035 1e-6]}] \
    "$leak_charging $slope_charging $reverse_charging $fold_charging"
check leak_law_no_reversal [fails {fit::hold_leakage_law $levels [lmap v $levels {expr {-(0.29e-12 + 7e-15 * ($v - 1.0))}}] 1.0 0.55}]
check leak_law_lengths [fails {fit::hold_leakage_law $levels [lrange $currents 1 end] 1.0 0.55}]
check leak_law_garbled [fails {fit::hold_leakage_law $levels [lreplace $currents 3 3 nan] 1.0 0.55}]

# the same from a DC sweep table from 0.05 V, as the bench writes it
set sweep [measure::table [file join $cases model_leakage_low.txt]]
lassign [fit::hold_leakage_law [measure::column $sweep v-sweep] [measure::column $sweep i(vforce)] 1.0 0.55] \
    leak slope reverse fold
check leak_law_table [expr {[near $leak 0.29e-12 1e-18] && [near $slope 7e-15 1e-18] && [near $reverse 160e-12 1e-13] \
    && [near $fold 0.047 1e-5]}] "$leak $slope $reverse $fold"
check leak_law_table_short [fails {fit::hold_leakage_law {*}[lmap column {v-sweep i(vforce)} {lrange [measure::column $sweep $column] 20 end}] 1.0 0.55}]

# largest difference, the worst first and last
lassign [fit::largest_difference {1.0 2.0 3.0} {1.0005 2.0001 3.0}] largest index
check largest_first [expr {[near $largest 0.0005 1e-12] && $index == 0}] "$largest $index"
lassign [fit::largest_difference {3.0 2.0 1.0} {3.0 2.0001 0.9995}] largest index
check largest_last [expr {[near $largest 0.0005 1e-12] && $index == 2}] "$largest $index"
lassign [fit::largest_difference {1.0} {1.002}] largest
check largest_sign [near $largest 0.002 1e-12]
check largest_lengths [fails {fit::largest_difference {1.0 2.0} {1.0}}]
check largest_empty [fails {fit::largest_difference {} {}}]
check largest_garbled [fails {fit::largest_difference {1.0 x} {1.0 2.0}}]

# figures out of a log
set figures [fit::read_figures [file join $cases model_figures.txt] {held_0 held_1 pd_0}]
check figures_known [expr {[near [dict get $figures held_0] 0.6661842 1e-9] && [near [dict get $figures held_1] 1.5638 1e-9]}]
check figures_missing_name [fails {fit::read_figures [file join $cases model_figures.txt] {held_0 held_2}}]
check figures_twice [fails {fit::read_figures [file join $cases model_figures_twice.txt] {held_0}}]
check figures_garbled [fails {fit::read_figures [file join $cases model_figures_garbled.txt] {held_0 held_1}}]
check figures_nan [fails {fit::read_figures [file join $cases model_figures_nan.txt] {held_0 held_1}}]
check figures_no_file [fails {fit::read_figures [file join $cases no_such_file.txt] {held_0}}]

finish

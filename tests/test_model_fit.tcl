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

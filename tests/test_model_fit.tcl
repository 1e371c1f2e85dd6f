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
lassign [fit::quadratic $xs $ys 1.0] a0 a1 a2
check quadratic_known [expr {[near $a0 0.7 1e-9] && [near $a1 0.82 1e-9] && [near $a2 0.05 1e-9]}] "$a0 $a1 $a2"
lassign [fit::quadratic [lreverse $xs] [lreverse $ys] 1.0] b0 b1 b2
check quadratic_order [expr {[near $b1 0.82 1e-9] && [near $b2 0.05 1e-9]}]
check quadratic_short [fails {fit::quadratic {0 1 2} {0 1 4} 1.0}]
check quadratic_garbled [fails {fit::quadratic {0 1 2 3} {0 1 four 9} 1.0}]
check quadratic_one_x [fails {fit::quadratic {1 1 1 1} {0 1 2 3} 1.0}]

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

# Channel model against the transistors: block runs give the parameters, then both run the same frames
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]
source [file join $root scripts model_fit.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set"
    }
}
if {![info exists env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
set dir $env(SIGNOFF_DIR)
set vdd [fit::number $env(SIGNOFF_VDD) SIGNOFF_VDD]
set temp [fit::number $env(SIGNOFF_TEMP) SIGNOFF_TEMP]
set thermal_v [expr {8.617333e-5 * ($temp + 273.15)}]
set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]

set tick 10e-6
set edge 2e-9
set lead 100e-6

# Writes a deck around a circuit file and runs it; returns the path of its log
proc simulate {name circuit body} {
    global dir root env cells
    set deck [file join $dir $name.sp]
    set handle [open $deck w]
    puts $handle "* Model bench: $name"
    puts $handle ".include $env(SIGNOFF_HEADER)"
    puts $handle ".include $env(SIGNOFF_NETLIST)"
    puts $handle ".include $cells"
    puts $handle ".include [file join $root benches fixture.spice]"
    puts $handle "vsupply vdd 0 {vdd}"
    puts $handle "vground vss 0 0"
    puts $handle ".include [file join $root benches model $circuit]"
    puts $handle $body
    puts $handle ".end"
    close $handle

    set log [file join $dir $name.log]
    if {[catch {exec ngspice -b $deck >$log 2>@1} message]} {
        error "ngspice failed on $name.sp (see $log): $message"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {[regexp -line {^.*(Error|error:|Timestep too small|doAnalyses).*$} $text line]} {
        error "ngspice reported a failure on $name.sp: $line"
    }
    return $log
}

# Control events of a run of frames, each {current integration gap ?dark_after?}. Every frame
# releases the photodiode reset, integrates, resets the hold for two ticks, idles one, samples for
# one and idles one, then resets the photodiode until the next frame. Returns {time signal value}s.
proc frame_events {frames} {
    global tick lead
    set events [list [list 0 i_pd 0.0] [list 0 rst_pd_b 0] [list 0 rst_hold 0] [list 0 sample 0]]
    set start $lead
    set index 0
    foreach frame $frames {
        lassign $frame current integration gap dark_after
        lappend events [list [expr {$start - 2 * $tick}] i_pd $current]
        lappend events [list $start rst_pd_b 1]
        if {$dark_after ne ""} {
            lappend events [list [expr {$start + $dark_after}] i_pd 0.0]
        }
        set close [expr {$start + $integration}]
        lappend events [list [expr {$close - 3 * $tick}] rst_hold 1]
        lappend events [list [expr {$close - $tick}] rst_hold 0]
        lappend events [list $close sample 1]
        lappend events [list [expr {$close + $tick}] sample 0]
        lappend events [list [expr {$close + 2 * $tick}] rst_pd_b 0]
        set start [expr {$close + 2 * $tick + $gap}]
        incr index
    }
    lappend events [list $start end 0]
    return [lsort -real -index 0 $events]
}

# Piece-wise linear source of one signal: logic levels get the standard edge, the current a
# 1 ns step
proc pwl_of {events signal high} {
    global edge
    set points {}
    set level 0.0
    foreach event $events {
        lassign $event time name value
        if {$name ne $signal} {
            continue
        }
        set target [expr {$value * $high}]
        if {$time > 0} {
            set step [expr {$signal eq "i_pd" ? 1e-9 : $edge}]
            lappend points [format %.9g $time] [format %.6g $level]
            lappend points [format %.9g [expr {$time + $step}]] [format %.6g $target]
        } else {
            lappend points 0 [format %.6g $target]
        }
        set level $target
    }
    return "pwl([join $points { }])"
}

# Time of the given occurrence of an event, counted after the initial levels
proc event_time {events signal value occurrence} {
    set seen 0
    foreach event $events {
        lassign $event time name level
        if {$time > 0 && $name eq $signal && $level == $value} {
            if {$seen == $occurrence} {
                return $time
            }
            incr seen
        }
    }
    error "no event $signal = $value number $occurrence"
}

proc sources {events {hold_current ""}} {
    set lines {}
    lappend lines "ipd pd vss [pwl_of $events i_pd 1]"
    foreach signal {rst_pd_b rst_hold sample} {
        lappend lines "v$signal ${signal}_drive 0 [pwl_of $events $signal $::vdd]"
    }
    if {$hold_current ne ""} {
        lappend lines "ihold hold vss $hold_current"
    }
    return [join $lines \n]
}

proc measures {points} {
    set lines {}
    foreach {name node time} $points {
        lappend lines [format "meas tran %s find v(%s) at=%.9g" $name $node $time]
    }
    return [join $lines \n]
}

proc transient {events points} {
    set stop [lindex $events end 0]
    return [join [list \
        ".option reltol=1e-5" \
        ".control" \
        "save v(pd) v(hold)" \
        [format "tran 100n %.9g 0 5u" $stop] \
        [measures $points] \
        ".endc"] \n]
}

# Follower, replica and clamp at DC

set clamp_currents {0.5e-9 1e-9 2e-9 8e-9}
set body ".control\ndc vinput 0.1 [format %.3f [expr {$vdd + 0.1}]] 0.01\n"
append body "set wr_singlescale\nset wr_vecnames\nwrdata [file join $dir transfer.txt] v(input) v(out) v(vcmp)\n"
set index 0
foreach current $clamp_currents {
    append body "alter iclamp dc = $current\nop\nlet clamp_$index = v(pd)\nprint clamp_$index\n"
    incr index
}
append body ".endc"
set log [simulate transfer transfer.spice $body]

set transfer [measure::table [file join $dir transfer.txt]]
set inputs [measure::column $transfer v(input)]
set outputs [measure::column $transfer v(out)]
set references [measure::column $transfer v(vcmp)]

# follower over the held span, and the replica's shift at the two thresholds' range
set span_in {}
set span_out {}
set shifts {}
foreach input $inputs output $outputs reference $references {
    if {$input >= 0.15 && $input <= $vdd} {
        lappend span_in $input
        lappend span_out $output
    }
    if {$input >= 0.55 && $input <= $vdd - 0.3} {
        lappend shifts [expr {$reference - $output}]
    }
}
lassign [fit::quadratic $span_in $span_out 1.0] follower_at_1v follower_gain follower_curve
set replica_shift [expr {[::tcl::mathop::+ {*}$shifts] / [llength $shifts]}]

set names {}
for {set index 0} {$index < [llength $clamp_currents]} {incr index} {
    lappend names clamp_$index
}
set clamp [fit::read_figures $log $names]
set clamp_levels {}
foreach name $names {
    lappend clamp_levels [dict get $clamp $name]
}
lassign [fit::clamp $clamp_currents $clamp_levels $thermal_v] clamp_ground_a clamp_n

# Charge steps, pedestal and leakage
# Five frames of 3 ms: dark, lit to about 0.6 V and then dark for its last 0.8 ms, lit to about
# 1.3 V, saturated, and lit to about 0.3 V. None of these levels or times is one of the comparison's.
# In the first two gaps a known current is drawn from the hold node after 0.5 ms of plain droop.
set integration 3e-3
set lit_time 2.2e-3
set gap 0.8e-3
set nominal_c 8.1e-12
set currents [list 0.0 [expr {$nominal_c * ($vdd - 0.6) / $lit_time}] \
    [expr {$nominal_c * ($vdd - 1.3) / $integration}] 8e-9 [expr {$nominal_c * ($vdd - 0.3) / $integration}]]
set frames [list \
    [list [lindex $currents 0] $integration $gap] \
    [list [lindex $currents 1] $integration $gap $lit_time] \
    [list [lindex $currents 2] $integration $gap] \
    [list [lindex $currents 3] $integration $gap] \
    [list [lindex $currents 4] $integration $gap]]
set events [frame_events $frames]
set hold_charge_current 2e-9
set droop_time 0.5e-3
set draw_time 0.2e-3

set points {}
set hold_pwl {0 0}
for {set frame 0} {$frame < [llength $frames]} {incr frame} {
    set release [event_time $events rst_pd_b 1 $frame]
    set close [event_time $events sample 1 $frame]
    set open [event_time $events sample 0 $frame]
    lappend points pd_start_$frame pd [expr {$release + 5e-6}]
    lappend points pd_end_$frame pd [expr {$close - 20e-6}]
    lappend points pd_close_$frame pd $close
    lappend points hold_before_$frame hold [expr {$close - 0.5e-6}]
    lappend points held_$frame hold [expr {$open + 20e-6}]
    lappend points droop_end_$frame hold [expr {$open + 20e-6 + $droop_time}]
    if {$frame < 2} {
        set draw_start [expr {$open + 40e-6 + $droop_time}]
        set draw_end [expr {$draw_start + $draw_time}]
        lappend hold_pwl [format %.9g $draw_start] 0 [format %.9g [expr {$draw_start + 1e-9}]] $hold_charge_current
        lappend hold_pwl [format %.9g $draw_end] $hold_charge_current [format %.9g [expr {$draw_end + 1e-9}]] 0
        lappend points draw_before_$frame hold [expr {$draw_start - 1e-6}]
        lappend points draw_after_$frame hold [expr {$draw_end + 1e-6}]
    }
}
set dark_from [expr {[event_time $events rst_pd_b 1 1] + $lit_time + 20e-6}]
lappend points pd_lit_end_1 pd [expr {[event_time $events rst_pd_b 1 1] + $lit_time - 5e-6}]
lappend points pd_dark_start_1 pd $dark_from
set body "[sources $events "pwl([join $hold_pwl { }])"]\n[transient $events $points]"
set names {}
foreach {name node time} $points {
    lappend names $name
}
set steps [fit::read_figures [simulate parameters channel.spice $body] $names]
proc step {name} {
    global steps
    return [dict get $steps $name]
}

# photodiode: dark rates near the top and near 0.6 V, then the capacitance of each lit ramp
set top_time [expr {$integration - 25e-6}]
set low_time [expr {$integration - $lit_time - 40e-6}]
set rate_levels [list [expr {([step pd_start_0] + [step pd_end_0]) / 2.0}] \
    [expr {([step pd_dark_start_1] + [step pd_end_1]) / 2.0}]]
set rates [list [expr {([step pd_start_0] - [step pd_end_0]) / $top_time}] \
    [expr {([step pd_dark_start_1] - [step pd_end_1]) / $low_time}]]
set ramp_levels {}
set ramp_capacitances {}
foreach frame {1 2 4} end {pd_lit_end_1 pd_end_2 pd_end_4} interval [list [expr {$lit_time - 10e-6}] $top_time $top_time] {
    lappend ramp_levels [expr {([step pd_start_$frame] + [step $end]) / 2.0}]
    lappend ramp_capacitances [fit::photodiode [step pd_start_$frame] [step $end] [lindex $currents $frame] \
        $interval $rate_levels $rates]
}
lassign [measure::fit_line $ramp_levels $ramp_capacitances] c_pd_slope c_pd_zero
set c_pd [expr {$c_pd_zero + $c_pd_slope}]
lassign [fit::leakage $rate_levels $rates $c_pd 1.0] pd_leak pd_leak_slope
set pd_reset_v [step pd_start_0]



# hold: droop rates, the charge steps with the droop taken off, and the leakage line
set droop_levels {}
set droop_rates {}
for {set frame 0} {$frame < [llength $frames]} {incr frame} {
    lappend droop_levels [expr {([step held_$frame] + [step droop_end_$frame]) / 2.0 - 1.0}]
    lappend droop_rates [expr {([step held_$frame] - [step droop_end_$frame]) / $droop_time}]
}
set hold_capacitances {}
for {set frame 0} {$frame < 2} {incr frame} {
    lappend hold_capacitances [fit::hold_capacitance [step draw_before_$frame] [step draw_after_$frame] \
        [expr {$hold_charge_current * $draw_time}] [expr {[lindex $droop_rates $frame] * ($draw_time + 2e-6)}]]
}
set c_hold [expr {([lindex $hold_capacitances 0] + [lindex $hold_capacitances 1]) / 2.0}]
lassign [measure::fit_line $droop_levels $droop_rates] rate_slope rate_at_1v
set hold_leak [expr {$c_hold * $rate_at_1v}]
set hold_leak_slope [expr {$c_hold * $rate_slope}]
puts "# hold droop, level:mV/ms [lmap x $droop_levels y $droop_rates {format {%.3f:%.3f} [expr {$x + 1}] $y}]"
set hold_reset_v 0.0
for {set frame 0} {$frame < [llength $frames]} {incr frame} {
    set hold_reset_v [expr {$hold_reset_v + [step hold_before_$frame] / [llength $frames]}]
}

# pedestal, quadratic in the photodiode level at the close
set closes {}
set pedestals {}
for {set frame 0} {$frame < [llength $frames]} {incr frame} {
    set level [step pd_close_$frame]
    set current [expr {($frame == 1 ? 0.0 : [lindex $currents $frame]) + $pd_leak + $pd_leak_slope * ($level - 1.0)}]
    lappend closes $level
    lappend pedestals [fit::pedestal $level [step hold_before_$frame] [step held_$frame] \
        $c_pd $c_hold $current $tick]
}
lassign [fit::quadratic $closes $pedestals 1.0] pedestal_v pedestal_slope pedestal_curve
puts "# pedestal, level:mV [lmap x $closes y $pedestals {format {%.3f:%.3f} $x [expr {$y * 1e3}]}]"

# Comparison frames
# Thirteen levels across the span at 2.5 ms, alternating ends, then two levels and a saturated
# frame at 6.25 ms. The held value is compared 0.3 ms after the sample opens.
set compare_gap 0.33e-3
set compared_after 0.3e-3
set frames {}
foreach level {0.38 1.52 0.48 1.42 0.58 1.32 0.68 1.22 0.78 1.12 0.88 1.02 0.95} {
    lappend frames [list [expr {$nominal_c * ($vdd - $level) / 2.5e-3}] 2.5e-3 $compare_gap]
}
foreach level {0.72 1.18} {
    lappend frames [list [expr {$nominal_c * ($vdd - $level) / 6.25e-3}] 6.25e-3 $compare_gap]
}
lappend frames [list 4e-9 6.25e-3 $compare_gap]
set events [frame_events $frames]
set points {}
for {set frame 0} {$frame < [llength $frames]} {incr frame} {
    lappend points held_$frame hold [expr {[event_time $events sample 0 $frame] + $compared_after}]
    lappend points pd_$frame pd [expr {[event_time $events sample 1 $frame] - 1e-9}]
}
set body "[sources $events]\n[transient $events $points]"
set names {}
foreach {name node time} $points {
    lappend names $name
}
set transistors [fit::read_figures [simulate comparison channel.spice $body] $names]

# model in Icarus
set handle [open [file join $dir model_params.svh] w]
foreach {name value} [list TEMP_C $temp C_PD $c_pd C_PD_SLOPE $c_pd_slope PD_RESET_V $pd_reset_v PD_LEAK_A $pd_leak \
        PD_LEAK_SLOPE $pd_leak_slope CLAMP_GROUND_A $clamp_ground_a CLAMP_N $clamp_n C_HOLD $c_hold HOLD_RESET_V $hold_reset_v \
        PEDESTAL_V $pedestal_v PEDESTAL_SLOPE $pedestal_slope PEDESTAL_CURVE $pedestal_curve HOLD_LEAK_A $hold_leak HOLD_LEAK_SLOPE $hold_leak_slope \
        FOLLOWER_AT_1V $follower_at_1v FOLLOWER_GAIN $follower_gain FOLLOWER_CURVE $follower_curve \
        REPLICA_SHIFT_V $replica_shift] {
    puts $handle [format "localparam real %s = %.12g;" $name $value]
}
close $handle

set measured $events
for {set frame 0} {$frame < [llength $frames]} {incr frame} {
    lappend measured [list [expr {[event_time $events sample 0 $frame] + $compared_after}] measure $frame]
    lappend measured [list [expr {[event_time $events sample 1 $frame] - 1e-9}] probe_pd $frame]
}
set handle [open [file join $dir events.txt] w]
foreach event [lsort -real -index 0 $measured] {
    lassign $event time name value
    puts $handle [format "%.12g %s %.12g" [expr {$time * 1e9}] $name $value]
}
close $handle

set binary [file join $dir model_bench.vvp]
exec iverilog -g2012 -I $dir -I [file join $root benches model] -o $binary [file join $root model channel.sv] \
    [file join $root benches model model_bench.sv] 2>@1
set model_log [file join $dir model.log]
exec vvp -n $binary +events=[file join $dir events.txt] >$model_log 2>@1
set model [fit::read_figures $model_log $names]

set model_held {}
set transistor_held {}
set model_pd {}
set transistor_pd {}
for {set frame 0} {$frame < [llength $frames]} {incr frame} {
    lappend model_held [dict get $model held_$frame]
    lappend transistor_held [dict get $transistors held_$frame]
    lappend model_pd [dict get $model pd_$frame]
    lappend transistor_pd [dict get $transistors pd_$frame]
    puts [format "# frame %2d  photodiode %.4f V, model %+.3f mV  held %.4f V, model %+.3f mV" $frame \
        [lindex $transistor_pd end] [expr {([lindex $model_pd end] - [lindex $transistor_pd end]) * 1e3}] \
        [lindex $transistor_held end] [expr {([lindex $model_held end] - [lindex $transistor_held end]) * 1e3}]]
}
lassign [fit::largest_difference $model_held $transistor_held] error worst
lassign [fit::largest_difference $model_pd $transistor_pd] pd_error

# figures
measure::report error_mv [expr {$error * 1e3}]
measure::report worst_frame $worst
measure::report pd_error_mv [expr {$pd_error * 1e3}]
measure::report gain [expr {$c_pd / ($c_pd + $c_hold)}]
measure::report hold_reset_drop_mv [expr {($vdd - $hold_reset_v) * 1e3}]
measure::report pedestal_mv [expr {$pedestal_v * 1e3}]
measure::report pedestal_slope $pedestal_slope
measure::report replica_shift_mv [expr {$replica_shift * 1e3}]
measure::report pd_pf [expr {$c_pd * 1e12}]
measure::report pd_slope_ff [expr {$c_pd_slope * 1e15}]
measure::report hold_pf [expr {$c_hold * 1e12}]
measure::report pd_leak_pa [expr {$pd_leak * 1e12}]
measure::report pd_leak_slope_pa [expr {$pd_leak_slope * 1e12}]
measure::report hold_leak_pa [expr {$hold_leak * 1e12}]
measure::report hold_leak_slope_pa [expr {$hold_leak_slope * 1e12}]
measure::report clamp_n $clamp_n
measure::report follower_gain $follower_gain

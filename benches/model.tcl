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
    puts $handle "* gmin at 1e-15 S: the default 1e-12 S across each junction on the hold outweighs the devices'"
    puts $handle "* own leakage there, which the leakage fit and the whole holds of the comparison follow."
    puts $handle ".option gmin=1e-15"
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

proc transient {events points {limit 5e-6}} {
    set stop [lindex $events end 0]
    return [join [list \
        "* Current tolerance of 100 pA, charge tolerance of 0.1 aC and 100 iterations a step: with gmin at" \
        "* 1e-15 and the photodiode junction forward biased in a saturated frame, tighter or default settings" \
        "* stopped the tran on a time step too small at the sample or hold reset" \
        ".option reltol=1e-5 abstol=1e-10 chgtol=1e-16 itl4=100" \
        ".control" \
        "save v(pd) v(hold) v(out)" \
        [format "tran 100n %.9g 0 %.9g" $stop $limit] \
        [measures $points] \
        ".endc"] \n]
}

# Source on a node of its own whose breakpoints fall every step inside the given windows. ngspice has
# no step limit by phase, but after each breakpoint it cuts its step to a tenth of the gap, so this
# keeps the steps short around the control edges while the tran's own limit stays open on the holds.
proc pacing {windows step} {
    set merged {}
    foreach window [lsort -real -index 0 $windows] {
        lassign $window from to
        set from [expr {max($from, 0.0)}]
        if {[llength $merged] > 0 && $from <= [lindex $merged end 1] + $step} {
            lset merged end 1 [expr {max($to, [lindex $merged end 1])}]
        } else {
            lappend merged [list $from $to]
        }
    }
    set points {}
    foreach window $merged {
        lassign $window from to
        set count [expr {int(ceil(($to - $from) / $step))}]
        for {set index 0} {$index <= $count} {incr index} {
            lappend points [format %.9g [expr {$from + $index * $step}]] 0
        }
    }
    return "vpace pace 0 pwl([join $points { }])"
}

# Follower, replica and clamp at DC

set clamp_currents {0.5e-9 1e-9 2e-9 8e-9}
set body ".control\ndc vinput 0.0 [format %.3f [expr {$vdd + 0.1}]] 0.01\n"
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

# Follower over every held value, with the knee where its sink leaves saturation (about 0.4 V),
# and the replica's shift at the two thresholds' range. The points in the span count sixteen times
# in the fit, so the knee's shape below it does not cost accuracy in the span.
set span_low 0.55
set follower_in {}
set follower_out {}
set shifts {}
foreach input $inputs output $outputs reference $references {
    if {$input <= $vdd} {
        lappend follower_in $input
        lappend follower_out $output
    }
    if {$input >= 0.55 && $input <= $vdd - 0.3} {
        lappend shifts [expr {$reference - $output}]
    }
}
set follower [fit::follower $follower_in $follower_out 1.0 $span_low 16.0]
lassign $follower follower_at_1v follower_gain follower_curve follower_cubic follower_knee_v follower_knee_width \
    follower_knee_gain follower_knee_curve
set follower_residual [fit::follower_residual $follower 1.0 $follower_in $follower_out $span_low $vdd]
set follower_knee_residual [fit::follower_residual $follower 1.0 $follower_in $follower_out 0.0 $span_low]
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

# Hold leakage at DC over every level that the hold can take
# The hold is forced by a source with every control static: sample and hold reset off, and the
# photodiode in reset as it is for most of a hold. Below about 0.3 V the leakage reverses and
# charges the hold, growing steeply towards ground.
set leak_low 0.05
set leak_step [expr {($vdd - $leak_low) / 70.0}]
set body "ipd pd vss 0\nvrst_pd_b rst_pd_b_drive 0 0\nvrst_hold rst_hold_drive 0 0\nvsample sample_drive 0 0\n"
append body "vforce hold vss 1\n.option reltol=1e-5\n.control\n"
append body [format "dc vforce %.9g %.9g %.9g\n" $leak_low [expr {$vdd + $leak_step / 2.0}] $leak_step]
append body "set wr_singlescale\nset wr_vecnames\nwrdata [file join $dir leakage.txt] i(vforce)\n.endc"
simulate leakage channel.spice $body
set leakage [measure::table [file join $dir leakage.txt]]
set leak_levels [measure::column $leakage v-sweep]
if {[llength $leak_levels] < 70 || abs([lindex $leak_levels 0] - $leak_low) > 1e-6
        || abs([lindex $leak_levels end] - $vdd) > 1e-6} {
    error "the leakage sweep ran from [lindex $leak_levels 0] to [lindex $leak_levels end] V in [llength $leak_levels] points"
}
lassign [fit::hold_leakage_law $leak_levels [measure::column $leakage i(vforce)] 1.0 $span_low] hold_leak \
    hold_leak_slope hold_reverse hold_reverse_fold hold_leak_residual hold_reverse_residual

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
    if {$frame < 2} {
        lappend points droop_end_$frame hold [expr {$open + 20e-6 + $droop_time}]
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



# hold: the charge steps, each with the droop of the 0.5 ms before it taken off
set hold_capacitances {}
for {set frame 0} {$frame < 2} {incr frame} {
    set droop_rate [expr {([step held_$frame] - [step droop_end_$frame]) / $droop_time}]
    lappend hold_capacitances [fit::hold_capacitance [step draw_before_$frame] [step draw_after_$frame] \
        [expr {$hold_charge_current * $draw_time}] [expr {$droop_rate * ($draw_time + 2e-6)}]]
}
set c_hold [expr {([lindex $hold_capacitances 0] + [lindex $hold_capacitances 1]) / 2.0}]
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
lassign [fit::polynomial $closes $pedestals 1.0 2] pedestal_v pedestal_slope pedestal_curve
puts "# pedestal, level:mV [lmap x $closes y $pedestals {format {%.3f:%.3f} $x [expr {$y * 1e3}]}]"

# Comparison frames
# Thirteen levels across the span at 2.5 ms, alternating ends, then two levels and a saturated
# frame at 6.25 ms. Then four frames of the datasheet's 50 ms period, at the bottom, middle and top
# of the span and saturated by 6 nA, each holding until the next frame's hold reset while that frame
# integrates, and a last frame that ends the fourth hold. The saturated hold starts below the span,
# where the leakage charges it and the follower's sink has left saturation. The held value is
# compared 0.3 ms after each sample opens and at the end of each whole hold. The output is compared
# once the follower has slewed, 1 ms after each sample inside the span, and along each whole hold.
set compare_gap 0.33e-3
set compared_after 0.3e-3
set settled_after 1e-3
set frame_period 50e-3
set whole_integration 10e-3
set frames {}
set in_span {}
foreach level {0.38 1.52 0.48 1.42 0.58 1.32 0.68 1.22 0.78 1.12 0.88 1.02 0.95} {
    lappend frames [list [expr {$nominal_c * ($vdd - $level) / 2.5e-3}] 2.5e-3 $compare_gap]
    lappend in_span 1
}
foreach level {0.72 1.18} {
    lappend frames [list [expr {$nominal_c * ($vdd - $level) / 6.25e-3}] 6.25e-3 $compare_gap]
    lappend in_span 1
}
lappend frames [list 4e-9 6.25e-3 $compare_gap]
lappend in_span 0
set whole_gap [expr {$frame_period - $whole_integration - 2 * $tick}]
set whole_frames {}
set whole_currents [lmap level {0.40 0.95 1.50} {expr {$nominal_c * ($vdd - $level) / $whole_integration}}]
foreach current [list {*}$whole_currents 6e-9] {
    lappend whole_frames [llength $frames]
    lappend frames [list $current $whole_integration $whole_gap]
    lappend in_span [expr {$current < 5e-9}]
}
lappend frames [list [expr {$nominal_c * ($vdd - 1.20) / $whole_integration}] $whole_integration $settled_after]
lappend in_span 1
set events [frame_events $frames]

set probes {}
set out_frames {}
set windows {}
for {set frame 0} {$frame < [llength $frames]} {incr frame} {
    set start [event_time $events rst_pd_b 1 $frame]
    set close [event_time $events sample 1 $frame]
    set open [event_time $events sample 0 $frame]
    lappend probes held_$frame hold [expr {$open + $compared_after}] measure $frame
    lappend probes pd_$frame pd [expr {$close - 1e-9}] probe_pd $frame
    set out_times {}
    if {[lindex $in_span $frame]} {
        lappend out_times [expr {$open + $settled_after}]
    }
    if {$frame in $whole_frames} {
        set hold_end [expr {[event_time $events rst_hold 1 [expr {$frame + 1}]] - 2e-6}]
        lappend probes kept_$frame hold $hold_end keep $frame
        lappend out_times [expr {($open + $hold_end) / 2.0}] $hold_end
    }
    foreach time $out_times {
        lappend probes out_[llength $out_frames] out $time probe_out [llength $out_frames]
        lappend out_frames $frame
    }
    lappend windows [list [expr {$start - 2 * $tick - 10e-6}] [expr {$close + 2 * $tick + 50e-6}]]
}
set points {}
set names {}
set kinds [dict create held {} pd {} kept {} out {}]
foreach {name node time event index} $probes {
    lappend points $name $node $time
    lappend names $name
    dict lappend kinds [lindex [split $name _] 0] $name
}
# Steps of at most 25 us from the photodiode's release to just after its reset, and of 30 us over
# the rest of each hold
set body "[sources $events]\n[pacing $windows 25e-6]\n[transient $events $points 30e-6]"
set transistors [fit::read_figures [simulate comparison channel.spice $body] $names]

# model in Icarus
set handle [open [file join $dir model_params.svh] w]
foreach {name value} [list TEMP_C $temp C_PD $c_pd C_PD_SLOPE $c_pd_slope PD_RESET_V $pd_reset_v PD_LEAK_A $pd_leak \
        PD_LEAK_SLOPE $pd_leak_slope CLAMP_GROUND_A $clamp_ground_a CLAMP_N $clamp_n C_HOLD $c_hold HOLD_RESET_V $hold_reset_v \
        PEDESTAL_V $pedestal_v PEDESTAL_SLOPE $pedestal_slope PEDESTAL_CURVE $pedestal_curve HOLD_LEAK_A $hold_leak HOLD_LEAK_SLOPE $hold_leak_slope \
        HOLD_REVERSE_A $hold_reverse HOLD_REVERSE_FOLD_V $hold_reverse_fold \
        FOLLOWER_AT_1V $follower_at_1v FOLLOWER_GAIN $follower_gain FOLLOWER_CURVE $follower_curve \
        FOLLOWER_CUBIC $follower_cubic FOLLOWER_KNEE_V $follower_knee_v FOLLOWER_KNEE_WIDTH $follower_knee_width \
        FOLLOWER_KNEE_GAIN $follower_knee_gain FOLLOWER_KNEE_CURVE $follower_knee_curve REPLICA_SHIFT_V $replica_shift] {
    puts $handle [format "localparam real %s = %.12g;" $name $value]
}
close $handle

set measured $events
foreach {name node time event index} $probes {
    lappend measured [list $time $event $index]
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

# Model's and transistors' values of the given probes, in their order
proc paired {probes} {
    global model transistors
    set model_values {}
    set transistor_values {}
    foreach probe $probes {
        lappend model_values [dict get $model $probe]
        lappend transistor_values [dict get $transistors $probe]
    }
    return [list $model_values $transistor_values]
}

proc millivolts {model transistors} {
    return [format %+.3f [expr {($model - $transistors) * 1e3}]]
}

lassign [paired [dict get $kinds held]] model_held transistor_held
lassign [paired [dict get $kinds pd]] model_pd transistor_pd
lassign [paired [dict get $kinds kept]] model_kept transistor_kept
lassign [paired [dict get $kinds out]] model_out transistor_out
for {set frame 0} {$frame < [llength $frames]} {incr frame} {
    puts [format "# frame %2d  photodiode %.4f V, model %s mV  held %.4f V, model %s mV" $frame \
        [lindex $transistor_pd $frame] [millivolts [lindex $model_pd $frame] [lindex $transistor_pd $frame]] \
        [lindex $transistor_held $frame] [millivolts [lindex $model_held $frame] [lindex $transistor_held $frame]]]
}
foreach frame $whole_frames model_value $model_kept transistor_value $transistor_kept {
    puts [format "# frame %2d  end of the whole hold %.4f V, droop %.3f mV, model %s mV" $frame $transistor_value \
        [expr {([dict get $transistors held_$frame] - $transistor_value) * 1e3}] [millivolts $model_value $transistor_value]]
}
foreach frame $out_frames model_value $model_out transistor_value $transistor_out {
    puts [format "# frame %2d  output %.4f V, model %s mV" $frame $transistor_value [millivolts $model_value $transistor_value]]
}
lassign [fit::largest_difference $model_held $transistor_held] sample_error worst
lassign [fit::largest_difference $model_kept $transistor_kept] hold_error worst_hold
lassign [fit::largest_difference $model_out $transistor_out] output_error worst_output
lassign [fit::largest_difference $model_pd $transistor_pd] pd_error

# the saturated whole hold on its own
set saturated [lindex $whole_frames end]
set saturated_out {}
foreach frame $out_frames model_value $model_out transistor_value $transistor_out {
    if {$frame == $saturated} {
        lappend saturated_out [list $model_value $transistor_value]
    }
}
lassign [fit::largest_difference [list [dict get $model kept_$saturated]] [list [dict get $transistors kept_$saturated]]] \
    saturated_hold_error
lassign [fit::largest_difference [lmap pair $saturated_out {lindex $pair 0}] [lmap pair $saturated_out {lindex $pair 1}]] \
    saturated_output_error

# figures
measure::report error_mv [expr {max($sample_error, $hold_error) * 1e3}]
measure::report error_sample_mv [expr {$sample_error * 1e3}]
measure::report worst_frame $worst
measure::report error_hold_mv [expr {$hold_error * 1e3}]
measure::report worst_hold_frame [lindex $whole_frames $worst_hold]
measure::report output_error_mv [expr {$output_error * 1e3}]
measure::report worst_output_frame [lindex $out_frames $worst_output]
measure::report pd_error_mv [expr {$pd_error * 1e3}]
measure::report saturated_hold_error_mv [expr {$saturated_hold_error * 1e3}]
measure::report saturated_output_error_mv [expr {$saturated_output_error * 1e3}]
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
measure::report hold_leak_residual_fa [expr {$hold_leak_residual * 1e15}]
measure::report hold_reverse_pa [expr {$hold_reverse * 1e12}]
measure::report hold_reverse_fold_mv [expr {$hold_reverse_fold * 1e3}]
measure::report hold_reverse_residual_pct [expr {$hold_reverse_residual * 1e2}]
measure::report clamp_n $clamp_n
measure::report follower_gain $follower_gain
measure::report follower_residual_mv [expr {$follower_residual * 1e3}]
measure::report follower_knee_mv [expr {$follower_knee_v * 1e3}]
measure::report follower_knee_residual_mv [expr {$follower_knee_residual * 1e3}]

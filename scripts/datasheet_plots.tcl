# Datasheet plots from a signoff output folder: tclsh scripts/datasheet_plots.tcl [RUN]
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts datasheet.tcl]

set run [expr {[llength $argv] ? [lindex $argv 0] : "build/signoff/grisel"}]
set data [file join $root build datasheet]
set doc [file join $root doc]
set corners $datasheet::corners

proc fail {message} {
    puts stderr "datasheet: $message"
    exit 1
}

if {![file isdirectory [file join $run spec]]} {
    fail "no signoff output under $run (expected its spec folder)"
}
file mkdir $data

# Every input is read and reduced before the first plot, so a missing file stops the target
# before any PNG is touched.
if {[catch {
    # linearity, deviation from the line that the linearity figure uses
    foreach corner $corners {
        set table [measure::table [datasheet::input [datasheet::bench_dir $run linearity $corner] linearity.txt]]
        set vpd [measure::column $table vpd]
        set vhold [measure::column $table vhold]
        set deviation [datasheet::deviations $vpd $vhold]
        set columns {{} {} {}}
        foreach i [datasheet::order $vpd] {
            lset columns 0 end+1 [lindex $vpd $i]
            lset columns 1 end+1 [lindex $vhold $i]
            lset columns 2 end+1 [expr {1000.0 * [lindex $deviation $i]}]
        }
        datasheet::write_table [file join $data linearity_$corner.dat] {vpd_v vhold_v deviation_mv} {*}$columns
    }

    # droop at 70 C, change from the start of the millisecond
    foreach corner $corners {
        set folder [datasheet::bench_dir $run droop $corner _temp_70]
        foreach level {low high} {
            set table [measure::table [datasheet::input $folder droop_$level.txt]]
            set elapsed [measure::column $table elapsed]
            set vhold [measure::column $table vhold]
            set start [lindex $vhold 0]
            set times {}
            set changes {}
            foreach t $elapsed v $vhold {
                lappend times [expr {1000.0 * $t}]
                lappend changes [expr {1000.0 * ($v - $start)}]
            }
            datasheet::write_table [file join $data droop_${level}_$corner.dat] {elapsed_ms change_mv} $times $changes
        }
    }

    # frames of system_tt and the values held at its end
    set folder [datasheet::bench_dir $run system_tt tt]
    set log [datasheet::input $folder run.log]
    set waves [measure::table [datasheet::input $folder system_tt_hold.txt]]
    set wave_time [measure::column $waves time]
    set wave_held [measure::column $waves brightest]
    set columns {{} {} {} {} {} {}}
    foreach frame [datasheet::frames $log] {
        set index 0
        foreach key {frame end_ms code saturated low_swing} {
            lset columns $index end+1 [dict get $frame $key]
            incr index
        }
        # the brightest channel's held value as its frame ends
        lset columns 5 end+1 [measure::value_at $wave_time $wave_held [expr {[dict get $frame end_ms] * 1e-3}]]
    }
    datasheet::write_table [file join $data frames.dat] {frame end_ms code saturated low_swing brightest_v} {*}$columns
    set held [datasheet::held_values $log]
    datasheet::write_table [file join $data held.dat] {channel held_v} [dict keys $held] [dict values $held]
    set thresholds [measure::table [datasheet::input $folder system.txt]]
    set vref [lindex [measure::column $thresholds vref] 0]
    set vref_half [lindex [measure::column $thresholds vref_half] 0]

    # comparator offset samples, 1 mV bins
    set counts [dict create]
    set sigmas {}
    foreach corner $corners {
        foreach bin [datasheet::histogram [datasheet::samples $run offset $corner offset_mv] 1.0] {
            lassign $bin centre count
            dict set counts $centre $corner $count
        }
        lappend sigmas [datasheet::value $run comparator_offset "$corner, sigma of 30 samples"]
    }
    set columns [lrepeat [expr {[llength $corners] + 1}] {}]
    foreach centre [lsort -real [dict keys $counts]] {
        lset columns 0 end+1 $centre
        set index 1
        foreach corner $corners {
            set count 0
            if {[dict exists $counts $centre $corner]} {
                set count [dict get $counts $centre $corner]
            }
            lset columns $index end+1 $count
            incr index
        }
    }
    datasheet::write_table [file join $data offset.dat] [list offset_mv {*}$corners] {*}$columns
} message]} {
    fail $message
}

# Each plot goes to a scratch file first and replaces the committed PNG only once gnuplot succeeds
proc plot {script output args} {
    global root data doc
    set scratch [file join $data $output]
    file delete $scratch
    if {[catch {exec gnuplot -c [file join $root scripts $script] $data $scratch {*}$args 2>@1} message]} {
        fail "gnuplot $script: $message"
    }
    if {![file exists $scratch] || [file size $scratch] == 0} {
        fail "gnuplot $script wrote no $output"
    }
    file rename -force $scratch [file join $doc $output]
    puts "wrote doc/$output"
}

plot datasheet_linearity.gp datasheet_linearity.png
plot datasheet_droop.gp datasheet_droop.png
plot datasheet_frames.gp datasheet_frames.png $vref $vref_half
plot datasheet_offset.gp datasheet_offset.png {*}$sigmas

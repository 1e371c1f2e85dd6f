# Sample switch gate-source voltage, and the worst terminal voltage of every bootstrapped-switch device
source [file join [file dirname [info script]] .. scripts measure.tcl]

set waves [measure::table [file join [measure::run_dir] switch_vgs.txt]]
lassign [measure::mos_devices [file join [file dirname [info script]] .. spice boot_switch.spice] boot_switch] ports devices

measure::report vgs_max_v [measure::switch_vgs [measure::column $waves v(xchannel.xcore.xswitch.gate)] \
    [measure::column $waves v(pd)] [measure::column $waves v(xchannel.hold)]]
measure::report vgs_hold_reset_max_v [measure::switch_vgs [measure::column $waves v(xchannel.xhold_reset.gate)] \
    [measure::column $waves v(xchannel.hold)] [measure::column $waves v(vdd)]]

# Both instances, connected as in the channel (ports: in out on vdd vss)
set worst [dict create thin 0.0 thick 0.0]
foreach {label prefix connections} {
    sample      xchannel.xcore.xswitch  {pd xchannel.hold sample vdd vss}
    hold_reset  xchannel.xhold_reset    {xchannel.hold vdd rst_hold vdd vss}
} {
    foreach device $devices {
        lassign $device name drain gate source bulk model
        set terminals {}
        foreach node [list $drain $gate $source $bulk] {
            lappend terminals [measure::node_wave $waves $prefix $ports $connections $node]
        }
        set stress [measure::terminal_stress {*}$terminals]
        measure::report stress_${label}_[string range $name 1 end]_v $stress
        set kind [expr {[string match *g5v0d10v5* $model] ? "thick" : "thin"}]
        if {$stress > [dict get $worst $kind]} {
            dict set worst $kind $stress
        }
    }
}
measure::report stress_thin_max_v [dict get $worst thin]
measure::report stress_thick_max_v [dict get $worst thick]
measure::report thin_headroom_v [expr {[measure::supply] - [dict get $worst thin]}]

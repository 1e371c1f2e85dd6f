# Sample switch gate-source voltage, and the worst terminal voltage of every bootstrapped-switch device
source [file join [file dirname [info script]] .. scripts measure.tcl]

set waves [measure::table [file join [measure::run_dir] switch_vgs.txt]]
lassign [measure::mos_devices [file join [file dirname [info script]] .. spice boot_switch.spice] boot_switch] ports devices

measure::report vgs_max_v [measure::switch_vgs [measure::probe $waves xswitch.gate] \
    [measure::probe $waves pd] [measure::probe $waves hold]]
measure::report vgs_hold_reset_max_v [measure::switch_vgs [measure::probe $waves xhold_reset.gate] \
    [measure::probe $waves hold] [measure::probe $waves vdd]]

# Both instances, connected as in the channel (ports: in out on vdd vss)
set worst [dict create thin 0.0 thick 0.0]
foreach {label prefix connections} {
    sample      xswitch        {pd hold sample vdd vss}
    hold_reset  xhold_reset    {hold vdd rst_hold vdd vss}
} {
    foreach entry [measure::device_stress $waves $prefix $ports $connections $devices] {
        lassign $entry name kind stress
        measure::report stress_${label}_[string range $name 1 end]_v $stress
        if {$stress > [dict get $worst $kind]} {
            dict set worst $kind $stress
        }
    }
}
measure::report stress_thin_max_v [dict get $worst thin]
measure::report stress_thick_max_v [dict get $worst thick]
measure::report thin_headroom_v [expr {[measure::supply] - [dict get $worst thin]}]

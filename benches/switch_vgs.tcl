# Sample switch gate-source voltage, and the worst terminal voltage of every device of the sample
# switch and the hold reset
source [file join [file dirname [info script]] .. scripts measure.tcl]

set waves [measure::table [file join [measure::run_dir] switch_vgs.txt]]
set spice [file join [file dirname [info script]] .. spice]

measure::report vgs_max_v [measure::switch_vgs [measure::probe $waves xswitch.gate] \
    [measure::probe $waves pd] [measure::probe $waves hold]]
measure::report vgs_hold_reset_max_v [measure::switch_vgs [measure::probe $waves xhold_reset.gate] \
    [measure::probe $waves hold] [measure::probe $waves vdd]]

# Both instances, connected as in the channel
set worst [dict create thin 0.0 thick 0.0]
foreach {label prefix file subckt connections} {
    sample      xswitch        boot_switch.spice  boot_switch  {pd hold sample vdd vss}
    hold_reset  xhold_reset    hold_reset.spice   hold_reset   {hold rst_hold vdd vss}
} {
    lassign [measure::mos_devices [file join $spice $file] $subckt] ports devices
    dict set cells $label [list $prefix $ports $connections $devices]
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

# Hold reset's n-type nets in the substrate while pd integrates (rst_pd_b high)
lassign [dict get $cells hold_reset] prefix ports connections devices
set integrating [measure::probe $waves rst_pd_b]
set supply [measure::probe $waves vdd]
set lows {}
foreach net [measure::n_type_nets $ports $devices] {
    set wave [measure::node_wave $waves $prefix $ports $connections $net]
    lappend lows [measure::lowest_while $wave $integrating $supply]
}
measure::report hold_reset_n_min_v [measure::lowest $lows]

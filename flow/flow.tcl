# Controller through the stock OpenROAD flow on sky130hd
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root flow reports.tcl]

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "$name is not set"
        exit 1
    }
}

# Every run starts from an empty folder, so no figure comes from an earlier run.
set work [file join $root build flow]
file delete -force $work
file mkdir $work

# The final report's layout images start Qt, which wants a private runtime folder.
set ::env(XDG_RUNTIME_DIR) [file join $work runtime]
file mkdir $::env(XDG_RUNTIME_DIR)
file attributes $::env(XDG_RUNTIME_DIR) -permissions 0700

# two of the machine's cores, which the other benches share
set make [list make -f [file join $::env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=2]

# The final extraction leaves a file in the working folder, so the flow runs inside its own.
set started [clock seconds]
cd $work
foreach target {finish drc} {
    set log [file join $work $target.log]
    if {[catch {exec {*}$make $target >& $log < /dev/null}]} {
        puts stderr "flow step '$target' failed, its log is build/flow/$target.log"
        set handle [open $log r]
        set lines [split [string trimright [read $handle]] \n]
        close $handle
        puts stderr [join [lrange $lines end-30 end] \n]
        exit 1
    }
}
cd $root
puts "flow took [expr {[clock seconds] - $started}] s"

set failed 0
foreach figure [reports::figures [file join $work reports sky130hd alr_ctrl base] {slow fast}] {
    lassign $figure name value reason
    if {$value eq ""} {
        puts stderr "no $name: $reason"
        set failed 1
    } else {
        puts "$name = $value"
    }
}
exit $failed

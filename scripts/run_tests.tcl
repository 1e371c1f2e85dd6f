# Runs every test suite of the project and adds up their closing lines
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
file mkdir build/tests

set suites [list \
    measure       [list tclsh tests/test_measure.tcl] \
    model_fit     [list tclsh tests/test_model_fit.tcl] \
    flow          [list tclsh tests/test_flow.tcl] \
    datasheet     [list tclsh tests/test_datasheet.tcl] \
    logic_records [list tclsh tests/test_logic.tcl] \
    logic         [list sh -c "iverilog -g2012 -o build/tests/alr_ctrl_tb.vvp rtl/alr_ctrl.sv tests/logic/alr_ctrl_tb.sv && vvp -n build/tests/alr_ctrl_tb.vvp"]]

set passed 0
set failed 0
foreach {name command} $suites {
    set status [catch {exec {*}$command 2>@1} output]
    puts $output
    set counted 0
    set suite_failed 0
    foreach line [split $output \n] {
        if {[regexp {^(\d+) passed, (\d+) failed$} [string trim $line] -> good bad]} {
            incr passed $good
            incr suite_failed $bad
            set counted 1
        }
    }

    # A suite that crashed or printed no count is one failure, never a pass
    if {!$counted || ($status && $suite_failed == 0)} {
        puts "suite $name did not finish cleanly"
        incr suite_failed
    }
    incr failed $suite_failed
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

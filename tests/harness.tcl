# Checks and the closing count shared by the Tcl test suites
set passed 0
set failed 0

proc check {name ok {detail ""}} {
    global passed failed
    if {$ok} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name $detail"
    }
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc fails {script} {
    expr {[catch {uplevel 1 $script}] != 0}
}

proc finish {} {
    global passed failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}

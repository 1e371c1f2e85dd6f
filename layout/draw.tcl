# Drawing procedures shared by the layout scripts, coordinates in um

set devices [dict create]

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Kit device with its origin at (x, y). gencell puts the lower left corner of the device's
# fixed box at the cursor box, so place it at 0, 0 first and move it by the difference.
proc place {name device x y args} {
    global devices
    box values 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    lassign [cellname list property [instance list celldef $name] FIXED_BBOX] fx fy
    select cell $name
    lassign [box values] bx by
    move to [expr {$bx + $x + $fx}]um [expr {$by + $y + $fy}]um
    select clear
    dict set devices $name [dict create x $x y $y {*}$args kind [string range $device 0 3] \
        thick [string match *g5v0d10v5 $device]]
}

proc device {name key} {
    global devices
    return [dict get $devices $name $key]
}

# Terminal lanes in m1, 0.3 um wide. L and R are the diffusion strips, G the gate pad.
# On a 1.8 V device the lane sits on the outer edge of its strip, so that it clears the gate pad,
# which is wider than the gate at l = 0.15, and can leave the device at either end.
proc terminal_x {name side} {
    if {[device $name thick]} {
        set offset [expr {[device $name l] / 2.0 + 0.35}]
    } else {
        set offset [expr {max([device $name l] / 2.0 - 0.02, 0.145) + 0.295}]
    }
    switch $side {
        L {return [expr {[device $name x] - $offset}]}
        R {return [expr {[device $name x] + $offset}]}
        G {return [device $name x]}
    }
}

proc terminal_y {name side toward} {
    set y [device $name y]
    if {$side ne "G"} {
        return $y
    }
    set reach [expr {[device $name w] / 2.0 + [reach $name 0.2 0.25 0.275 0.32]}]
    return [expr {$toward > $y ? $y + $reach : $y - $reach}]
}

# Centre of the guard ring's li on the side facing y
proc guard_y {name toward} {
    set y [device $name y]
    set reach [expr {[device $name w] / 2.0 + [reach $name 0.965 1.01 0.785 0.83]}]
    return [expr {$toward > $y ? $y + $reach : $y - $reach}]
}

# Distance beyond half the width, by oxide and polarity
proc reach {name thick_n thick_p thin_n thin_p} {
    set nfet [expr {[device $name kind] eq "nfet"}]
    if {[device $name thick]} {
        return [expr {$nfet ? $thick_n : $thick_p}]
    }
    return [expr {$nfet ? $thin_n : $thin_p}]
}

proc lane {x y1 y2} {
    rect metal1 [expr {$x - 0.15}] [expr {min($y1, $y2)}] [expr {$x + 0.15}] [expr {max($y1, $y2)}]
}

proc contact {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc mcon {x y} {contact mcon $x $y 0.17}
proc via1 {x y} {contact via1 $x $y 0.3}
proc via2 {x y} {contact metal2 $x $y 0.5; contact metal3 $x $y 0.5; contact via2 $x $y 0.4}
proc via3 {x y} {contact metal3 $x $y 0.5; contact metal4 $x $y 0.5; contact via3 $x $y 0.4}
proc via4 {x y} {contact via4 $x $y 1.18}

# One net on an m2 track at height y: a lane from each terminal (NAME.SIDE) and a via on the track
proc track {y terminals {more {}}} {
    set xs $more
    foreach terminal $terminals {
        lassign [split $terminal .] name side
        set x [terminal_x $name $side]
        set start [terminal_y $name $side $y]
        set end [expr {$y > $start ? $y + 0.25 : $y - 0.25}]
        lane $x $start $end
        via1 $x $y
        lappend xs $x
    }
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$y - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$y + 0.15}]
}

# Tie a guard ring to the lane that crosses it
proc tie {name side toward} {
    mcon [terminal_x $name $side] [guard_y $name $toward]
}

# Substrate tap ring, li on the tap with m1 only where a lane lands. A cell of 1.8 V devices
# gives psubdiff, so that the ring brings no thick-oxide layer.
proc tap_ring {x1 y1 x2 y2 {tap mvpsubdiff}} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.5}] $x1 [expr {$y2 - 0.5}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + 0.5}] $y2 [expr {$x2 - 0.5}] $y1 $x2 $y2] {
        rect $tap $a $b $c $d
        rect locali [expr {$a + 0.08}] [expr {$b + 0.08}] [expr {$c - 0.08}] [expr {$d - 0.08}]
        rect ${tap}cont [expr {$a + 0.165}] [expr {$b + 0.165}] [expr {$c - 0.165}] [expr {$d - 0.165}]
    }
}

proc probe {name layer x y} {
    box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $name c $layer
}

proc pin {name layer x y use} {
    probe $name $layer $x $y
    port make
    port use $use
    port class bidirectional
}

# GDS and the LEF view, with every shape but the pins hidden under obstructions
proc write_views {cell} {
    select top cell
    file mkdir build/layout
    gds write build/layout/$cell.gds
    lef write build/layout/$cell.lef -hide
}

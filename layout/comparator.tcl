# Saturation comparator layout from the kit's device generators, coordinates in um

units microns
snap internal
cellname create comparator
load comparator

source [file join [file dirname [info script]] draw.tcl]

# tap ring edges, which are the cell's edges
set left -24.2
set right 24.2
set bottom -1.0
set top 57.1


# input pair, common centroid about x = 0, in one n-well on the tail
set pair_order {xdummy_left xinp_1 xinn_1 xinn_2 xinp_2 xdummy_right}
foreach name $pair_order x {-6.075 -3.645 -1.215 1.215 3.645 6.075} {
    place $name pfet_01v8_lvt $x 24.96 w 30 l 1 nf 1
}
rect nwell -7.555 8.865 7.555 41.055

# folding sinks interdigitated about the same axis, with the input pair between the middle fingers
set sink_order {xsink_left_1 xsink_right_1 xsink_right_2 xsink_left_2}
foreach name $sink_order x {-16.165 -10.735 10.735 16.165} {
    place $name nfet_01v8 $x 28.005 w 24 l 4 nf 1
}

# degeneration units beside their sinks, four in series on each side
place xdeg_left res_high_po_0p35 -21.305 20.395 w 0.35 l 35.5 nx 4
place xdeg_right res_high_po_0p35 21.305 20.395 w 0.35 l 35.5 nx 4

# NMOS cascodes and the sink switches under the pair, mirrored about its axis
place xcasn_left nfet_01v8 -1.215 4.3 w 4 l 1 nf 1
place xcasn_right nfet_01v8 1.215 4.3 w 4 l 1 nf 1
place xsink_switch_left nfet_01v8 -4.5 4.3 w 1 l 0.15 nf 1
place xsink_switch_right nfet_01v8 4.5 4.3 w 1 l 0.15 nf 1

# PMOS cascodes and mirror loads above the pair, mirrored about its axis
place xload_left pfet_01v8_lvt -11.145 45.83 w 2 l 16 nf 1
place xcasp_left pfet_01v8_lvt -1.215 45.83 w 4 l 1 nf 1
place xcasp_right pfet_01v8_lvt 1.215 45.83 w 4 l 1 nf 1
place xload_right pfet_01v8_lvt 11.145 45.83 w 2 l 16 nf 1

# common-source stage on top
place xcs pfet_01v8_lvt 0 52.68 w 5 l 16 nf 1
rect nwell -20.125 42.735 20.125 56.275

# tail, its switch and the enable inverter under the left sinks
place xtail pfet_01v8 -15.9 5.35 w 8.8 l 4 nf 1
place xtail_switch pfet_01v8 -11.955 8.3 w 2 l 0.15 nf 1
place xen_p pfet_01v8 -11.955 4.0 w 0.84 l 0.15 nf 1
rect nwell -18.88 -0.145 -10.9 10.845
place xtail_gate_switch nfet_01v8_lvt -9.4 6.2 w 0.42 l 0.15 nf 1
place xen_n nfet_01v8 -9.4 3.0 w 0.42 l 0.15 nf 1

# output stage and the sinks' bias switch under the right sinks
place xcs_sink nfet_01v8 11.2 9.45 w 2 l 4 nf 1
place xcs_switch nfet_01v8 17.6 9.45 w 1 l 0.15 nf 1
place xsink_gate_switch nfet_01v8_lvt 10.0 5.3 w 0.42 l 0.15 nf 1
place xinv_n nfet_01v8 14.5 5.3 w 0.42 l 1 nf 1
place xsecond_pull pfet_01v8 11.8 1.35 w 0.42 l 0.15 nf 1
place xinv_p pfet_01v8 14.5 1.35 w 0.84 l 1 nf 1
rect nwell 10.745 -0.165 15.98 2.865


tap_ring $left $bottom $right $top psubdiff

# input pair
# inp and inn leave by opposite edges. The inn track sits 1.215 um higher, so the m1 that its two
# lanes add equals the m2 that the inp track spends reaching its outer fingers, and both gate nets
# are 31.2 um long.
track 41.45 {xinp_1.G xinp_2.G} $left
track 42.665 {xinn_1.G xinn_2.G} $right
track 8.45 {xdummy_left.L xdummy_left.G xdummy_left.R xinp_1.R xinn_1.L xinn_2.R xinp_2.L
    xdummy_right.L xdummy_right.G xdummy_right.R xtail_switch.R}
track 7.75 {xinp_1.L xinp_2.R xcasn_left.L xsink_switch_left.L}
track 7.05 {xinn_1.R xinn_2.L xcasn_right.R xsink_switch_right.R}
foreach {name side} {xdummy_left L xdummy_left R xinp_1 R xinn_1 L xinn_2 R xinp_2 L xdummy_right L xdummy_right R} {
    tie $name $side -10
}

# folding sinks
track 14.6 {xsink_left_1.G xsink_right_1.G xsink_right_2.G xsink_left_2.G xcs_sink.G}
track 13.9 {xsink_left_1.R xsink_left_2.L}
track 13.2 {xsink_right_1.L xsink_right_2.R}
track 12.5 {xsink_left_1.L xsink_left_2.R} {-20.06}
track 11.8 {xsink_right_1.R xsink_right_2.L} {20.06}

# degeneration strips from the sink side outwards, joined top, bottom, top
foreach {side source_y} {-1 12.5 1 11.8} {
    lassign [lmap offset {-1.245 -0.415 0.415 1.245} {expr {$side * (21.305 + $offset)}}] one two three four
    lane $one 1.65 [expr {$source_y + 0.25}]
    via1 $one $source_y
    foreach {a b y} [list $one $two 39.2 $two $three 1.65 $three $four 39.2] {
        rect metal1 [expr {min($a, $b) - 0.125}] [expr {$y - 0.2}] [expr {max($a, $b) + 0.125}] [expr {$y + 0.2}]
    }
    lane $four 1.65 [expr {$bottom + 0.1}]
    mcon $four 0.0
    mcon $four [expr {$bottom + 0.25}]
}

# sink switches up to the sinks' drains in m3
foreach {name y} {xsink_switch_left 13.9 xsink_switch_right 13.2} {
    set x [terminal_x $name [expr {[device $name x] < 0 ? "R" : "L"}]]
    lane $x 4.3 2.5
    via1 $x 2.75
    via2 $x 2.75
    rect metal3 [expr {$x - 0.15}] 2.75 [expr {$x + 0.15}] $y
    via2 $x $y
}

# NMOS cascodes
track 1.3 {xcasn_left.G xcasn_right.G} $left
foreach {name side y} {xcasn_left R 48.2 xcasn_right L 49.75} {
    set x [terminal_x $name $side]
    lane $x 4.3 2.5
    via1 $x 2.75
    via2 $x 2.75
    rect metal3 [expr {$x - 0.15}] 2.75 [expr {$x + 0.15}] $y
    via2 $x $y
}

# cascodes, loads and the common-source stage
track 48.2 {xload_left.G xcasp_left.R xload_right.G}
track 48.9 {xcasp_left.G xcasp_right.G} $left
foreach {a b} {xload_left.R xcasp_left.L xcasp_right.R xload_right.L} {
    lassign [split $a .] name side
    lassign [split $b .] other other_side
    set x1 [terminal_x $name $side]
    set x2 [terminal_x $other $other_side]
    rect metal1 [expr {min($x1, $x2) - 0.15}] 45.68 [expr {max($x1, $x2) + 0.15}] 45.98
}
lane [terminal_x xcasp_right L] 45.83 49.975
via1 [terminal_x xcasp_right L] 49.75
set second_x [terminal_x xcs R]
lane $second_x 52.3 53.0
via1 $second_x 52.68
via2 $second_x 52.68
rect metal3 [expr {$second_x - 0.15}] 7.2 [expr {$second_x + 0.15}] 52.68
via2 $second_x 7.2

# supply: the top track, down to each island in m3 over the resistors
track 56.3 {xload_left.L xcs.L xload_right.R} [list $left 21.3]
foreach {name side toward} {xload_left L 50 xload_right R 50 xcs L 60} {
    tie $name $side $toward
}
foreach x {-21.3 21.3} {
    via2 $x 56.3
    rect metal3 [expr {$x - 0.25}] -0.35 [expr {$x + 0.25}] 56.3
    via2 $x -0.35
}
track -0.35 {xtail.L xen_p.L} {-21.3}
track -0.35 {xsecond_pull.L xinv_p.R} {21.3}
tie xtail L -10
tie xinv_p R -10

# tail and the enable inverter
lane [terminal_x xtail_switch R] 8.0 8.3
rect metal1 [expr {[terminal_x xtail R] - 0.15}] 8.15 [expr {[terminal_x xtail_switch L] + 0.15}] 8.45
track 5.45 {xtail_switch.G xen_p.R xen_n.R}
track 7.1 {xtail_gate_switch.R} $left
track 10.5 {xtail.G xtail_gate_switch.L}
lane [device xen_n x] [terminal_y xen_n G 10] [terminal_y xtail_gate_switch G -10]
lane [terminal_x xen_n L] 3.0 [expr {$bottom + 0.1}]
mcon [terminal_x xen_n L] [expr {$bottom + 0.25}]

# enable: m3 under the cascodes, m2 across the output stage
foreach name {xen_p xen_n xsink_switch_left xsink_switch_right} {
    set x [device $name x]
    lane $x [terminal_y $name G -10] 1.65
    via1 $x 1.9
    via2 $x 1.9
}
rect metal3 -12.205 1.75 9.05 2.05
rect metal3 8.75 1.75 9.05 3.3
via2 8.9 3.3
track 3.3 {xsink_gate_switch.G xsecond_pull.G xcs_switch.G} {8.9}

# output stage
rect metal1 [expr {[terminal_x xcs_sink R] - 0.15}] 9.3 [expr {[terminal_x xcs_switch L] + 0.15}] 9.6
lane [terminal_x xcs_sink L] 9.45 [expr {$bottom + 0.1}]
mcon [terminal_x xcs_sink L] [expr {$bottom + 0.25}]
lane [terminal_x xsink_gate_switch R] 5.3 8.29
track 6.6 {xsink_gate_switch.L} $right
track 7.2 {xsecond_pull.R xcs_switch.R} [list $second_x]
lane [device xinv_n x] [terminal_y xinv_p G 10] 7.45
via1 [device xinv_n x] 7.2
lane [terminal_x xinv_n L] 1.35 5.3
track 4.0 {xinv_n.L} $right
rect metal1 [expr {[terminal_x xinv_n R] - 0.15}] 5.15 17.05 5.45
lane 16.9 5.45 [expr {$bottom + 0.1}]
mcon 16.9 [expr {$bottom + 0.25}]

# unused gate pads of the short devices, grown to the least m1 area
foreach {name toward} {xtail_switch 10 xen_p 10 xtail_gate_switch 10 xsink_switch_left 10 xsink_switch_right 10
                       xsink_gate_switch 10 xcs_switch 10 xsecond_pull -10} {
    set x [device $name x]
    set y [terminal_y $name G $toward]
    if {$toward > [device $name y]} {
        rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.175}]
    } else {
        rect metal1 [expr {$x - 0.145}] [expr {$y - 0.175}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    }
}


# pins at the edges, then the probed nets
# The probes carry the flattened schematic names, which the extraction gives these nets after LVS,
# so a bench probes the same names under a layout fault, when no LVS names them.
rect metal3 -6.65 $bottom -6.35 1.9
rect metal1 2.0 $bottom 4.0 [expr {$bottom + 0.5}]
rect metal2 2.0 $bottom 4.0 [expr {$bottom + 0.5}]
foreach x {2.3 3.7} {
    mcon $x [expr {$bottom + 0.25}]
    via1 $x [expr {$bottom + 0.25}]
}
pin inp metal2 [expr {$left + 0.3}] 41.45 signal
pin inn metal2 [expr {$right - 0.3}] 42.665 signal
pin out metal2 [expr {$right - 0.3}] 4.0 signal
pin en metal3 -6.5 [expr {$bottom + 0.3}] signal
pin vbn metal2 [expr {$right - 0.3}] 6.6 signal
pin vbp metal2 [expr {$left + 0.3}] 7.1 signal
pin vcn metal2 [expr {$left + 0.3}] 1.3 signal
pin vcp metal2 [expr {$left + 0.3}] 48.9 signal
pin vdd metal2 [expr {$left + 0.3}] 56.3 power
pin vss metal2 3.0 [expr {$bottom + 0.25}] ground
probe xstages_first metal3 0.44 30.0
probe xstages_mirror metal3 -0.44 30.0
probe xstages_second metal2 13.0 7.2
probe xstages_tail metal2 -8.0 8.45


write_views comparator
quit -noprompt

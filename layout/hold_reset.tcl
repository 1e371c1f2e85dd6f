# Hold reset layout from the kit's device generators, coordinates in um

units microns
snap internal
cellname create hold_reset
load hold_reset

source [file join [file dirname [info script]] draw.tcl]

# tap ring edges, which are the cell's edges but for the capacitors above
set left -3.35
set right 24.05
set bottom -3.1
set ring_top 11.3


# NMOS row, each under the PMOS that shares its gate
place xon_b_n nfet_g5v0d10v5 0 0 w 0.42 l 0.5 nf 1
place xpull_rst nfet_g5v0d10v5 3.4 0 w 0.42 l 0.5 nf 1
place xpull_bottom nfet_g5v0d10v5 6.8 0 w 0.42 l 0.5 nf 1
place xbottom_n nfet_g5v0d10v5 10.2 0 w 0.42 l 0.5 nf 1
place xpulldown nfet_g5v0d10v5 17.3 0 w 0.42 l 0.5 nf 1
place xswitch nfet_g5v0d10v5 20.7 0 w 0.42 l 0.5 nf 1

# PMOS row, bulk on vdd
place xon_b_p pfet_g5v0d10v5 0 6.5 w 0.84 l 0.5 nf 1
place xpull_rst_p pfet_g5v0d10v5 3.4 6.5 w 0.84 l 0.5 nf 1
place xpull_bottom_p pfet_g5v0d10v5 6.8 6.5 w 0.84 l 0.5 nf 1
place xbottom_p pfet_g5v0d10v5 10.2 6.5 w 0.84 l 0.5 nf 1

# PMOS row, bulk on top
place xtop pfet_g5v0d10v5 17.3 6.5 w 0.42 l 0.5 nf 1
place xprecharge pfet_g5v0d10v5 20.7 6.5 w 0.42 l 0.5 nf 1

# one n-well for each bulk net, 4 um apart
rect nwell -1.54 4.595 11.74 8.405
rect nwell 15.76 4.805 22.24 8.195

# capacitors above the ring
place xonb_cap cap_mim_m3_1 2.0 14.0 w 3 l 3
place xpull_cap cap_mim_m3_1 8.0 14.0 w 3 l 3
place xboost cap_mim_m3_1 17.5 15.0 w 6 l 6


tap_ring $left $bottom $right $ring_top

# middle tracks
# gate and the pull-down stay at the right, and hold leaves the cell at the bottom right, away
# from gate, top and the bottom plate.
track 2.3 {xon_b_n.G xpull_rst.G xon_b_p.G xpull_rst_p.G} $left
track 2.3 {xpull_bottom.G xbottom_n.R xpull_bottom_p.G xbottom_p.R} {14.25}
track 2.3 {xpulldown.R xswitch.G xtop.R xprecharge.G}
track 3.0 {xon_b_n.R xbottom_n.G xon_b_p.R xbottom_p.G}
track 3.7 {xpull_rst.R xpull_bottom.R xpull_bottom_p.R xpulldown.G xtop.G}

# the switch drain and the precharge source share one lane to the vdd track
lane [terminal_x xswitch L] 0 9.85
via1 [terminal_x xswitch L] 9.6

# north tracks, PMOS bulk ties where the lanes cross the guard rings
track 9.6 {xon_b_p.L xpull_rst_p.L xbottom_p.L} [list $left [terminal_x xswitch L]]
track 10.3 {xpull_rst_p.R xpull_bottom_p.L}
track 10.3 {xtop.L xprecharge.R} {17.5}
foreach name {xon_b_p xpull_rst_p xbottom_p xtop} {
    tie $name L 10
}
tie xprecharge R 10

# south: hold to the right edge
track -2.0 {xswitch.R} $right

# NMOS sources to the ring
foreach name {xon_b_n xpull_rst xpull_bottom xbottom_n xpulldown} {
    set x [terminal_x $name L]
    lane $x 0 [expr {$bottom + 0.1}]
    tie $name L -10
    mcon $x [expr {$bottom + 0.25}]
}


# Every m3 island that is not a bottom plate keeps 1.34 um from the MIM layer (capm.11).

# top: boost top plate down to its track
rect metal4 17.25 10.05 17.75 12.3
via3 17.5 10.3
via2 17.5 10.3

# bottom: boost bottom plate down to its track
rect metal3 13.75 2.05 14.25 12.0
via2 14.0 2.3

# onb and pull: each small capacitor's top plate down to its track
rect metal4 1.25 10.45 1.75 12.8
via3 1.5 10.7
rect metal3 1.25 2.75 1.75 10.95
via2 1.5 3.0
rect metal4 7.95 10.45 8.45 12.8
via3 8.2 10.7
rect metal3 7.95 3.45 8.45 10.95
via2 8.2 3.7

# small capacitors' bottom plates to the ring
foreach x {-0.2 10.2} {
    rect metal3 [expr {$x - 0.25}] 10.8 [expr {$x + 0.25}] 12.5
    via2 $x 11.05
    via1 $x 11.05
    rect metal1 [expr {$x - 0.25}] 10.8 [expr {$x + 0.25}] 11.3
    mcon $x 11.05
}


# ports in the schematic's order, then the probed nets
pin hold metal2 [expr {$right - 0.3}] -2.0 signal
pin rst_hold metal2 [expr {$left + 0.3}] 2.3 signal
pin vdd metal2 [expr {$left + 0.3}] 9.6 power
rect metal1 -1.5 $bottom 1.5 [expr {$bottom + 0.5}]
rect metal2 -1.5 $bottom 1.5 [expr {$bottom + 0.5}]
foreach x {-1.2 1.2} {
    mcon $x [expr {$bottom + 0.25}]
    via1 $x [expr {$bottom + 0.25}]
}
pin vss metal2 0.0 [expr {$bottom + 0.25}] ground
probe onb metal2 5.0 3.0
probe pull metal2 12.0 3.7
probe pull_mid metal2 5.0 10.3
probe bottom metal2 12.5 2.3
probe gate metal2 19.3 2.3
probe top metal2 19.3 10.3


write_views hold_reset
quit -noprompt

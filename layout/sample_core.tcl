# Sample core layout from the kit's device generators, coordinates in um

units microns
snap internal
cellname create sample_core
load sample_core

source [file join [file dirname [info script]] draw.tcl]

# NMOS row
place xon_b_n nfet_g5v0d10v5 0 0 w 0.42 l 0.5 nf 1
place xon_d_n nfet_g5v0d10v5 3.4 0 w 1 l 0.5 nf 1
place xselect_on nfet_g5v0d10v5 6.8 0 w 1 l 0.5 nf 1
place xselect nfet_g5v0d10v5 10.2 0 w 1 l 0.5 nf 1
place xpulldown nfet_g5v0d10v5 13.6 0 w 1 l 0.5 nf 1
place xbottom nfet_g5v0d10v5 17.0 0 w 1 l 0.5 nf 1
place xinput nfet_g5v0d10v5 21.7 0 w 0.42 l 3 nf 1
place xswitch_in nfet_g5v0d10v5 26.4 0 w 1 l 0.5 nf 1
place xswitch_out nfet_g5v0d10v5 29.8 0 w 1 l 0.5 nf 1

# PMOS row, bulk on vdd
place xon_b_p pfet_g5v0d10v5 1.7 6.5 w 0.84 l 0.5 nf 1
place xon_d_p pfet_g5v0d10v5 4.7 6.5 w 2 l 0.5 nf 1

# PMOS row, bulk on top
place xrelease pfet_g5v0d10v5 12.0 6.5 w 0.42 l 0.5 nf 1
place xtop pfet_g5v0d10v5 15.0 6.5 w 0.42 l 1 nf 1
place xprecharge pfet_g5v0d10v5 18.4 6.5 w 0.42 l 0.5 nf 1

# PMOS guard of the switch middle, bulk on vdd
place xguard pfet_g5v0d10v5 28.1 6.5 w 0.42 l 0.5 nf 1

# one n-well for each bulk net, 4 um apart
rect nwell 0.16 4.015 6.24 8.985
rect nwell 10.46 4.805 19.94 8.195
rect nwell 26.16 4.805 30.04 8.195

# boost array, 3 by 3, bottom plates joined in m3
foreach row {0 1 2} {
    foreach column {0 1 2} {
        place xboost_[expr {3 * $row + $column + 1}] cap_mim_m3_1 [expr {15.0 + 5.8 * $column}] [expr {14.5 + 5.0 * $row}] w 3.4 l 3.4
    }
}
place xgate_cap cap_mim_m3_1 8.0 14.5 w 3.4 l 3.4

# hold array, 2 by 2, bottom plates joined in m3
foreach row {0 1} {
    foreach column {0 1} {
        place xhold_[expr {2 * $row + $column + 1}] cap_mim_m3_1 [expr {43.6 + 18.2 * $column}] [expr {4.5 + 17.6 * $row}] w 15.5 l 15.5
    }
}


# substrate ring around the transistors
tap_ring -2.6 -3.6 32.4 11.6

# middle tracks
# gate and top stay above the NMOS row, pd and hold below it, so the gate's 3.5 V swing
# does not reach the held value through the wiring.
track 2.3 {xon_b_n.R xon_d_n.G xpulldown.G xbottom.G xon_b_p.R xon_d_p.G}
track 3.0 {xon_b_n.G xselect_on.G xon_b_p.G}
track 3.0 {xselect.R xrelease.R xtop.G}
track 3.0 {xbottom.R xinput.L} {20.3}
track 3.7 {xon_d_n.R xselect.G xon_d_p.R}
track 3.7 {xpulldown.R xinput.G xswitch_in.G xswitch_out.G xrelease.G xtop.R xprecharge.G}
track 4.4 {xselect_on.R xselect.L}
track 4.4 {xswitch_in.R xswitch_out.L xguard.L}
track 5.1 {xon_d_p.R xguard.G}

# north tracks, PMOS bulk ties where the lanes cross the guard rings
track 9.6 {xon_b_p.L xon_d_p.L xprecharge.L xguard.R}
track 10.3 {xrelease.L xtop.L xprecharge.R} {14.25}
foreach name {xon_b_p xon_d_p xrelease xtop} {
    tie $name L 10
}
tie xprecharge R 10
tie xguard R 10

# south tracks
track -2.3 {xinput.R xswitch_in.L}
track -2.3 {xswitch_out.R} {33.25}

# NMOS sources to the ring
foreach name {xon_b_n xon_d_n xselect_on xpulldown xbottom} {
    set x [terminal_x $name L]
    lane $x 0 -3.5
    tie $name L -10
    mcon $x -3.35
}


# boost top plates: a tab from each unit to the bars between rows
rect metal4 11.4 16.74 28.2 17.26
rect metal4 11.4 21.74 28.2 22.26
rect metal4 11.4 16.74 11.9 22.26
foreach column {0 1 2} {
    set x [expr {15.0 + 5.8 * $column - 0.73}]
    rect metal4 [expr {$x - 0.5}] 15.9 [expr {$x + 0.5}] 17.0
    rect metal4 [expr {$x - 0.5}] 17.0 [expr {$x + 0.5}] 18.1
    rect metal4 [expr {$x - 0.5}] 22.0 [expr {$x + 0.5}] 23.1
}
rect metal3 12.37 12.6 29.23 26.4

# top: from the first boost unit down to its track
# Every m3 island that is not a bottom plate keeps 1.34 um from the MIM layer (capm.11).
rect metal4 14.0 10.9 14.5 13.1
via3 14.25 11.15
rect metal3 14.0 10.05 14.5 11.4
via2 14.25 10.3

# bottom: boost plates down to the xbottom / xinput track
rect metal3 20.05 2.8 20.55 12.7
via2 20.3 3.0

# gate: gate unit down to its track
rect metal4 8.2 10.9 8.7 13.1
via3 8.45 11.15
rect metal3 8.2 10.9 12.55 11.4
rect metal3 12.05 3.7 12.55 11.4
via2 12.3 3.7

# gate unit bottom plate to the ring
rect metal3 5.4 11.1 6.4 12.7
mcon 5.65 11.35
mcon 6.15 11.35
via1 5.65 11.35
rect metal1 5.4 11.1 6.4 11.6
rect metal2 5.4 11.1 6.4 11.6
via2 6.15 11.35

# hold top plates: a tab from each unit to the bar between rows
rect metal4 33.0 13.0 62.1 13.6
rect metal4 41.37 11.8 44.37 13.1
rect metal4 59.57 11.8 62.57 13.1
rect metal4 41.37 13.5 44.37 14.8
rect metal4 59.57 13.5 62.57 14.8
rect metal3 34.77 -3.6 70.63 30.2

# hold: bar down to the xswitch track
rect metal4 33.0 -2.55 33.5 13.6
via3 33.25 -2.3
via2 33.25 -2.3

# ring to the hold bottom plates
rect metal3 30.9 -3.6 35.1 -3.1
mcon 31.15 -3.35
mcon 31.65 -3.35
via1 31.15 -3.35
rect metal1 30.9 -3.6 31.9 -3.1
rect metal2 30.9 -3.6 31.9 -3.1
via2 31.65 -3.35


# vss shield in m5 over the hold array
# It stays inside the bottom plates' m3, so the cell keeps its outline.
rect metal5 32.5 -3.6 70.63 30.2

# shield down to the hold bottom plates through the generator's m4 strips on the right
rect metal4 69.2 -3.54 70.61 30.14
for {set y -2.5} {$y < 29.0} {set y [expr {$y + 3.0}]} {
    via4 69.905 $y
}

# m5 cover over the boost array and the gate unit, on the boost bottom plates
# A vss cover here loads the boosted top plate with 13 fF, and at ss_cold the top of the span
# then no longer settles within its sample. On the bottom plates' net the cover adds to the boost
# capacitor instead, and it swings only as far as pd.
rect metal5 5.3 10.6 30.3 26.6

# cover down to the bottom-plate strips of the right column
foreach y {14.5 19.5 24.5} {
    rect metal4 28.73 [expr {$y - 1.84}] 30.1 [expr {$y + 1.84}]
    via4 29.5 $y
}


# pin stubs to the cell's edge
# Each port's label sits on a stub that runs from its track to the outline, with no contact
# between label and edge, so the LEF pin is the stub and a router lands on it from outside.
rect metal2 24.55 -3.6 24.85 -2.3
rect metal4 33.0 -3.6 33.5 -2.55
rect metal2 -2.6 2.85 -0.25 3.15
rect metal2 -2.6 9.45 0.85 9.75

# ports in the schematic's order, then the probed nets
pin pd metal2 24.7 -3.3 signal
pin hold metal4 33.25 -3.3 signal
pin sample metal2 -2.3 3.0 signal
pin vdd metal2 -2.3 9.6 power
pin vss metal3 32.9 -3.35 ground
probe xswitch_gate metal2 20.0 3.7
probe xswitch_top metal2 16.0 10.3
probe xswitch_bottom metal2 18.5 3.0
probe xswitch_onb metal2 8.0 2.3
probe xswitch_ond metal2 7.0 3.7
probe xswitch_select metal2 13.5 3.0
probe xswitch_select_mid metal2 8.5 4.4
probe xswitch_middle metal2 28.3 4.4


write_views sample_core
quit -noprompt

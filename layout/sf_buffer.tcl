# Source follower layout from the kit's device generators, coordinates in um

units microns
snap internal
cellname create sf_buffer
load sf_buffer

source [file join [file dirname [info script]] draw.tcl]

# A via at the end of a wire, with the wider landing that a line end needs
proc via_end {x y} {
    foreach layer {metal1 metal2} {
        rect $layer [expr {$x - 0.23}] [expr {$y - 0.23}] [expr {$x + 0.23}] [expr {$y + 0.23}]
    }
    via1 $x $y
}

# cell edges, on the outside of the tap ring, and the li of its right side
set right 11.35
set top 167.79
set ring_x [expr {$right - 0.25}]

# follower column: its thick-oxide marker (hvi) ends 0.185 um from the thin taps on either side,
# past the 0.18 um of the kit's rule diff/tap.23
set follower_x 9.07


# level shift strip, three units side by side
# Each bar runs the length of the strip, so one link between bars has to run it too. We give
# that length to shift_2, which lets source and out both leave the strip at its top end.
place xshift res_high_po_1p41 4.045 75.03 w 1.41 l 143 nx 3

# native follower beside the top of the strip
# One 16 um finger like each replica copy, because the native's threshold changes bin at 1 and
# 4 um of finger width. Its gate contact is at the bottom only, where in arrives.
place xfollower nfet_03v3_nvt $follower_x 140.155 w 16 l 0.9 nf 1 topc 0

# sink above the strip, gate contact at the top only
place xsink nfet_01v8 5.6 158.275 w 16 l 8 nf 1 botc 0

tap_ring 0 0 $right $top psubdiff


# Below y = 130 the cell holds only the strip, the shift_2 link and the in wire, so hold and pd
# may cross it there in met3 and above. Source and out stay above y = 131.

# in: up the right column to the follower's gate
via_end $follower_x 131.75
rect metal2 [expr {$follower_x - 0.15}] 0 [expr {$follower_x + 0.15}] 131.9

# source: follower source to the right bar's top end
rect metal1 5.8 146.9 [expr {$follower_x - 0.48}] 147.5

# shift_1: right and middle bars joined at the bottom
rect metal1 4.6 1.9 5.4 3.2

# shift_2: middle bar's top end down to the left bar's bottom end
via_end 4.045 147.53
rect metal2 3.895 2.38 4.195 147.68
rect metal2 2.005 2.38 4.195 2.68
via_end 2.155 2.53

# out: left bar's top end to the sink drain
rect metal1 1.31 147.8 1.8 150.4

# vdd: follower drain to the right edge
via_end [expr {$follower_x + 0.595}] 140.155
rect metal2 [expr {$follower_x + 0.595}] 140.005 $right 140.305


# vss: sink source, then each guard ring, strapped to the cell's ring
foreach y {152.275 158.275 164.275} {
    rect metal1 9.66 [expr {$y - 0.15}] [expr {$right - 0.08}] [expr {$y + 0.15}]
    mcon 10.315 $y
    mcon $ring_x $y
}
foreach y {136.155 144.155} {
    rect metal1 [expr {$follower_x + 1.115}] [expr {$y - 0.15}] [expr {$right - 0.08}] [expr {$y + 0.15}]
    mcon [expr {$follower_x + 1.265}] $y
    mcon $ring_x $y
}
foreach y {20.0 75.0 130.0} {
    rect metal1 0.08 [expr {$y - 0.15}] 1.035 [expr {$y + 0.15}]
    mcon 0.25 $y
    mcon 0.885 $y
}


# pin stubs to the cell's edge
# out and vbn leave at the top, vdd at the right, in and vss at the bottom.
via_end 1.425 165.8
rect metal2 1.275 165.65 1.575 $top
via_end 5.6 166.395
rect metal2 5.45 166.245 5.75 $top
rect metal1 1.0 0 4.0 0.5
rect metal2 1.0 0 4.0 0.5
foreach x {1.3 3.7} {
    mcon $x 0.25
    via1 $x 0.25
}

# ports in the schematic's order, then the probed nets
pin in metal2 $follower_x 0.3 signal
pin out metal2 1.425 [expr {$top - 0.3}] signal
pin vbn metal2 5.6 [expr {$top - 0.3}] signal
pin vdd metal2 [expr {$right - 0.3}] 140.155 power
pin vss metal2 2.5 0.25 ground
probe source metal1 7.5 147.2
probe shift_1 metal1 5.0 2.55
probe shift_2 metal2 4.045 75.0


write_views sf_buffer
quit -noprompt

* Hold reset: a bootstrapped NMOS from the supply to the hold node
.subckt hold_reset hold rst_hold vdd vss

* Every device is a g5v0d10v5, since the boosted gate and top plate reach twice the supply.

* control phases
* pull drives both the gate pull-down and the top-plate switch, so the gate is never left floating
* between them. It falls with rst_hold, ahead of the bottom plate, and rises only once the bottom
* plate is low, so the pull-down never drains the boosted top plate.
xon_b_n onb rst_hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xon_b_p onb rst_hold vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpull_rst pull rst_hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_bottom pull bottom vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_rst_p pull_mid rst_hold vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpull_bottom_p pull bottom pull_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* edge loads, 3 um units
* The control edges from the standard-cell buffer take 0.1 ns. Loaded only by gates, onb and pull
* would pass that edge on to the boost capacitor and the gate, whose few fF to ground let them
* overshoot below vss. About 20 fF on each slows their edges to about 1 ns.
xonb_cap onb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xpull_cap pull vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* bottom-plate driver
* The bottom plate swings between the rails from this inverter, so it is never left floating and
* the top plate's charge sharing at turn-on cannot pull it below vss.
xbottom_n bottom onb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbottom_p bottom onb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* boost capacitor, one 6 um unit
* About 80 fF against a few fF on the gate, so the gate reaches about 1.9 times the supply.
xboost top bottom sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* precharge and top-plate switch, n-wells on top
xprecharge top gate vdd top sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtop gate pull top top sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate pull-down
xpulldown gate pull vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* switch
* Off, it sits at Vgs = -hold, below -0.6 V over the held span. It passes only the supply, so
* the smallest device settles the hold in well under a tick and keeps the junction on hold small.
xswitch vdd gate hold vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* Bootstrapped NMOS switch
.subckt boot_switch in out on vdd vss

* Every device is a g5v0d10v5. The boosted net reaches 3.9 V, a saturated photodiode takes in
* to -0.3 V against out at the supply, and the control edges kick the inner nodes past both
* rails, so no 1.8 V device could stay within its rating here.

* control phases
* ond lags on by two inverters. The select stack needs both, so it starts only after the gate
* pull-down has let go and stops on the first edge of on.
xon_b_n onb on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xon_b_p onb on vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xon_d_n ond onb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon_d_p ond onb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switch, split
* Two halves in series. While the cell is off, xguard holds their middle at the supply, so the
* half on out sits at Vgs below -0.6 V even when a saturated photodiode pulls in below ground,
* and out does not leak into in. xguard follows ond, so it lets go before the switch closes and
* takes hold only after the gate pull-down has started.
xswitch_in middle gate in vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_out out gate middle vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xguard middle ond vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bottom plate
* xinput sits at Vgs = 0 against in whenever the cell is off, so it is long
xinput in gate bottom vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbottom bottom onb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* boost and gate capacitors, 3.4 um units
* Nine units boost and one loads the gate, so alpha stays near 0.87 at every cap corner
xboost_1 top bottom sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xboost_2 top bottom sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xboost_3 top bottom sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xboost_4 top bottom sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xboost_5 top bottom sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xboost_6 top bottom sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xboost_7 top bottom sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xboost_8 top bottom sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xboost_9 top bottom sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xgate_cap gate vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4

* precharge and top-plate switch, n-wells on top
* xtop is much weaker than xpulldown. At turn-off the gate then falls ahead of top, xrelease
* opens xtop, and the boost charge is not pulled through the bottom plate below vss.
xprecharge top gate vdd top sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtop gate select top top sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* select drive of xtop
xrelease select gate top top sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselect select ond select_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselect_on select_mid on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate pull-down
xpulldown gate onb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* Bootstrapped NMOS switch
.subckt boot_switch in out on vdd vss

* control phases
* ond lags on by two inverters. The select stack needs both, so it starts only after the gate
* pull-down has let go and stops on the first edge of on. Its second inverter is wide because
* the select gates kick ond as the boosted nets move.
xon_b_n onb on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xon_b_p onb on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xon_d_n ond onb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon_d_p ond onb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switch
* Narrow so its channel charge stays near 1 fC, still near 2 kohm at ss, 0 C, 1.62 V. Its gate
* rises to about 3.6 V above the substrate, but only while the channel is inverted, so the
* oxide sees no more than the gate-source voltage.
xswitch out gate in vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bottom plate
* xinput has its gate on the boosted net, and it sits at Vgs = 0 against in whenever the cell
* is off, so it is thick and long (0.2 pA at ff, 70 C).
xinput in gate bottom vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbottom bottom onb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* boost capacitor, about 200 fF
xboost top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* gate capacitor, 0.118 to 0.127 of xboost over the cap corners, so alpha stays below 0.90
xgate_cap gate vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4

* precharge and top-plate switch, n-wells on top
* xtop is much weaker than xpulldown. At turn-off the gate then falls ahead of top, xrelease
* opens xtop, and the boost charge is not pulled through the bottom plate below vss.
xprecharge top gate vdd top sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtop gate select top top sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* select drive of xtop
xrelease select gate top top sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselect select ond select_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselect_on select_mid on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate pull-down
xpulldown gate onb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

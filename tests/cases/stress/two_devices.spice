* two devices for the stress measurement
.subckt pair in out on vdd vss
xlow out on mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xhigh mid gate in vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xcap gate vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends

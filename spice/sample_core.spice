* Sample core: bootstrapped switch into the hold capacitor
.subckt sample_core pd hold sample vdd vss

xswitch pd hold sample vdd vss boot_switch

* hold capacitor, 2 pF, top plate on hold
xhold hold vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
.ends

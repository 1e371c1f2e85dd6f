* Sample core: bootstrapped switch into the hold capacitor
.include boot_switch.spice

.subckt sample_core pd hold sample vdd vss

xswitch pd hold sample vdd vss boot_switch

* hold capacitor, four 15.8 um units for 2 pF, top plates on hold
xhold_1 hold vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xhold_2 hold vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xhold_3 hold vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xhold_4 hold vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
.ends

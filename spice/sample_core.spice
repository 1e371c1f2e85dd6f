* Sample core: bootstrapped switch into the hold capacitor
.include boot_switch.spice

.subckt sample_core pd hold sample vdd vss

xswitch pd hold sample vdd vss boot_switch

* hold capacitor, four 15.5 um units, top plates on hold
* 1.96 pF of MIM, which the drawn core's wiring and m5 shield bring to 2.14 pF at tt
xhold_1 hold vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xhold_2 hold vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xhold_3 hold vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xhold_4 hold vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
.ends

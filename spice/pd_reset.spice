* Photodiode reset switch
.subckt pd_reset pd rst_pd_b vdd

* Thick oxide, because a saturated photodiode falls to -0.3 V against the supply. L = 0.5 holds
* its off-state leakage into pd near 2 pA at ff, 70 C.
xreset pd rst_pd_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

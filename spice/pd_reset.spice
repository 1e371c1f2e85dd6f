* Photodiode reset switch
.subckt pd_reset pd rst_pd_b vdd

* L = 0.5 holds its off-state leakage into pd near 2 pA at ff, 70 C, and it still
* restores 8 pF from below 0 V in well under a microsecond
xreset pd rst_pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* Native source follower for the stimulator input
.subckt sf_buffer in out vbn vdd vss

* The narrowest native runs at 0.12 to 0.18 V of overdrive at 2 uA. Its shift at ss, 0 C is
* 0.33 V at the bottom of the held span and 0.44 V at the half-span threshold, which keeps the
* comparator inputs low. L stays inside the model's 0.5 to 0.9 um bins.
xfollower vdd in out vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sink, two vbn units for 2 uA
* It keeps 0.17 V above its saturation voltage at the bottom of the held span at 1.62 V.
xsink out vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends

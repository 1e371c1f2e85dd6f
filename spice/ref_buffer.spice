* Comparator reference: threshold select and replica follower
.subckt ref_buffer vref vref_half ref_sel vcmp vbn vdd vss

* select complement
* minimum inverter, it drives two small gates
xsel_n sel_b ref_sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel_p sel_b ref_sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* vref when ref_sel is low
* 1 um transmission gates, they only charge the follower gate
xlow_n vref sel_b selected vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlow_p vref ref_sel selected vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vref_half when ref_sel is high
xhalf_n vref_half ref_sel selected vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhalf_p vref_half sel_b selected vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica follower, 4 uA
* Two copies of the channel's follower and two of its sink, so the shift matches the channels.
* We repeat the devices rather than draw them twice as wide because the native model changes bin
* at 0.7 um and the sink's threshold depends on width, either of which leaves a shift error.
xfollower_1 vdd selected vcmp vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfollower_2 vdd selected vcmp vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsink_1 vcmp vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsink_2 vcmp vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends

* Comparator reference: threshold select and replica follower
.subckt ref_buffer vref vref_half ref_sel en vcmp vbn vdd vss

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

* replica follower, 5.2 uA
* Two copies of the channel's follower, string and sink, so the shift matches the channels.
* We repeat the devices rather than draw them twice as wide because the native model changes bin
* at 0.7 um and the sink's threshold depends on width, either of which leaves a shift error.
* Each sink's enable switch sits on its drain, below vcmp, where the sink fixes the current. 4 um
* drops under 1 mV, which the sink's output conductance turns into about 0.1 mV of shift. With en low
* nothing pulls vcmp down, so it floats from the level of the last look and the followers'
* subthreshold current lifts it slowly.
xfollower_1 vdd selected source_1 vss sky130_fd_pr__nfet_03v3_nvt w=16 l=0.9 ad=4.64 as=4.64 pd=32.58 ps=32.58
xshift_1_1 source_1 shift_1_1 vss sky130_fd_pr__res_high_po w=1.41 l=143
xshift_1_2 shift_1_1 shift_1_2 vss sky130_fd_pr__res_high_po w=1.41 l=143
xshift_1_3 shift_1_2 vcmp vss sky130_fd_pr__res_high_po w=1.41 l=143
xswitch_1 vcmp en drain_1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_1 drain_1 sink_gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

xfollower_2 vdd selected source_2 vss sky130_fd_pr__nfet_03v3_nvt w=16 l=0.9 ad=4.64 as=4.64 pd=32.58 ps=32.58
xshift_2_1 source_2 shift_2_1 vss sky130_fd_pr__res_high_po w=1.41 l=143
xshift_2_2 shift_2_1 shift_2_2 vss sky130_fd_pr__res_high_po w=1.41 l=143
xshift_2_3 shift_2_2 vcmp vss sky130_fd_pr__res_high_po w=1.41 l=143
xswitch_2 vcmp en drain_2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_2 drain_2 sink_gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* bias switch
* While off, the sinks' gates float on their own charge, so the sinks' channels, which change as
* their drains open and close, leave vbn alone. Minimum size, it carries no current, and lvt to be
* well on while it passes vbn at 1.62 V and 0 C, as in the comparator.
xsink_gate_switch vbn en sink_gate vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* Native source follower for the stimulator input
.subckt sf_buffer in out vbn vdd vss

* native follower, 14.4 um2
* Its threshold mismatch is about six times below that of the 0.42 um device. At 2.6 uA so wide a
* native runs near its threshold, at a gate-source voltage of -0.05 to 0.2 V, so the string below
* restores the shift. L stays inside the model's 0.5 to 0.9 um bins.
xfollower vdd in source vss sky130_fd_pr__nfet_03v3_nvt w=16 l=0.9 ad=4.64 as=4.64 pd=32.58 ps=32.58

* level shift, three res_high_po units, about 100 kohm
* The sink current follows the bias reference, which scales as 1/R, so the drop tracks the
* resistor corner. The shift stays within 0.21 to 0.47 V at both thresholds.
xshift_1 source shift_1 vss sky130_fd_pr__res_high_po w=1.41 l=143
xshift_2 shift_1 shift_2 vss sky130_fd_pr__res_high_po w=1.41 l=143
xshift_3 shift_2 out vss sky130_fd_pr__res_high_po w=1.41 l=143

* sink, 2.6 uA at tt
* The string multiplies its current mismatch, so it has four times the area of an 8/4 sink.
* It keeps 0.15 V or more above its saturation voltage at the bottom of the held span at 1.62 V.
xsink out vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends

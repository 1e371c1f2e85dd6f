* Saturation comparator: folded-cascode preamplifier, common-source stage and inverter, with enable
.subckt comparator_stages inp inn out en vbn vbp vcn vcp vdd vss

* tail, 1.1 uA
* 1.1 vbp units, moderate inversion, so it saturates at about 0.1 V and the inputs reach 1.0 V at 1.62 V
xtail tail_drain tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8.8 l=4 ad=2.552 as=2.552 pd=18.18 ps=18.18

* input pair, own n-well on the tail
* 60 um2 each for 2 mV of offset sigma, W/L = 60 for weak inversion
xinp fold_left inp tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xinn fold_right inn tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58

* folding sinks, 0.75 uA each
* Each sink is a 3/4 copy of the degenerated device of the bias cell (twelve 4/4 units over four
* resistor units), so it tracks the reference. A plain mirror at the vbn density sits in moderate
* inversion with more gm than the pair, so we degenerate it to hold its gm below half the pair's.
xsink_left drain_left sink_gate sink_left vss sky130_fd_pr__nfet_01v8 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
xsink_right drain_right sink_gate sink_right vss sky130_fd_pr__nfet_01v8 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
xdeg_left_1 sink_left deg_left_1 vss sky130_fd_pr__res_high_po w=0.35 l=35.5
xdeg_left_2 deg_left_1 deg_left_2 vss sky130_fd_pr__res_high_po w=0.35 l=35.5
xdeg_left_3 deg_left_2 deg_left_3 vss sky130_fd_pr__res_high_po w=0.35 l=35.5
xdeg_left_4 deg_left_3 vss vss sky130_fd_pr__res_high_po w=0.35 l=35.5
xdeg_right_1 sink_right deg_right_1 vss sky130_fd_pr__res_high_po w=0.35 l=35.5
xdeg_right_2 deg_right_1 deg_right_2 vss sky130_fd_pr__res_high_po w=0.35 l=35.5
xdeg_right_3 deg_right_2 deg_right_3 vss sky130_fd_pr__res_high_po w=0.35 l=35.5
xdeg_right_4 deg_right_3 vss vss sky130_fd_pr__res_high_po w=0.35 l=35.5

* NMOS cascodes, weak inversion at 0.2 uA
xcasn_left mirror vcn fold_left vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasn_right first vcn fold_right vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS cascodes, weak inversion at 0.2 uA
xcasp_left mirror vcp top_left vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasp_right first vcp top_right vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror loads, 0.2 uA each
* lvt so the mirror keeps its headroom at 1.62 V, W/L = 1/8 for gm below 0.3 of the pair's, 32 um2
xload_left top_left mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_right top_right mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* common-source stage, 0.5 uA
* the load density at 2.5 times the width, against one half vbn unit
xcs second first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcs_sink cs_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output inverter
* L = 1 um to limit the crowbar current while second slews
xinv_n out second vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_p out second vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* enable
* With en low every current path is open: the tail, both folding sinks and the common-source
* sink. The devices come last, so that the offset bench's mismatch samples draw the same values
* for the signed-off devices as before.

* bias switches
* While off, the sinks' and the tail's gates float on their own charge. Their channels change as
* the drains open and close, and with the gates cut off that charge moves the floating gates
* instead of vbn and vbp, which the channel followers share and whose outputs move several times
* as far as vbn. Minimum size, they carry no current. They are lvt because a standard device that
* passes vbn at 1.62 V and 0 C is barely on, which left some offset sweeps on stray DC solutions.
xsink_gate_switch vbn en sink_gate vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtail_gate_switch vbp en tail_gate vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enable complement
* minimum inverter, it drives the tail switch alone
xen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tail switch
* Below the tail rather than above it, so the tail keeps its source at vdd and its current. 2 um
* drops 3 to 5 mV with the inputs at 1.0 V; at low inputs it drops more but the tail has headroom.
xtail_switch tail en_b tail_drain vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sink switches
* On the drains, where the degenerated sinks fix the current, so their resistance moves neither
* current nor offset. 1 um drops under 1 mV of the folding sinks' 0.13 V.
xsink_switch_left fold_left en drain_left vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_switch_right fold_right en drain_right vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcs_switch second en cs_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output rest
* Pulls second to vdd while off, so out rests low and the receiving cell's input never floats.
* Minimum size, it carries no current once second is up.
xsecond_pull second en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* Constant-gm bias generator with start-up
.subckt bias_gen vbn vbp vcn vcp vdd vss

* Cascode headroom assumed by vcn and vcp (comparator, inputs 0.15 to 1.0 V):
* vcn holds the folding nodes near 0.25 V, which leaves the degenerated sinks 0.11 V over their
* resistors and 0.13 V across the device (saturation at 0.05 V). vcp sits 0.8 to 1.0 V below vdd,
* which leaves the mirror loads 0.33 to 0.45 V against a saturation voltage of 0.2 to 0.29 V.

* PMOS mirror, 1 uA a branch
* the vbp convention device
xmirror_n vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_p vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* NMOS pair, K = 16
* the vbn convention device, and sixteen of it over three resistor units (109 kohm at tt) for 1 uA
xdiode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwide vbp vbn source vss sky130_fd_pr__nfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=129.16 ps=129.16
xres_1 source res_1 vss sky130_fd_pr__res_high_po w=0.35 l=35.5
xres_2 res_1 res_2 vss sky130_fd_pr__res_high_po w=0.35 l=35.5
xres_3 res_2 vss vss sky130_fd_pr__res_high_po w=0.35 l=35.5

* NMOS cascode bias, 0.48 uA
* 0.48 vbp units into a long diode, which sits about 0.27 V above the cascode gate-source voltage
xcn_source vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.8 l=4 ad=1.102 as=1.102 pd=8.18 ps=8.18
xcn_diode vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58

* PMOS cascode bias, 0.48 uA
* 0.48 vbn units from a long lvt diode, in strong inversion
xcp_sink vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=1.9 l=4 ad=0.551 as=0.551 pd=4.38 ps=4.38
xcp_diode vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* start-up
* While the cell is off, vcn is at vss and the weak pull-up holds kick high, so xkick drives current
* from the PMOS diode into the NMOS diode at any supply ramp rate. Once the cell runs, vbn pulls kick
* to within 20 mV of vss and xkick sits at a gate-source voltage of -0.6 V. The pull-up is two
* 20 um devices in series so it draws 5 nA at tt and under 50 nA at ff, 70 C with vcn up
* (W = 0.5 um because the 0.42 um by 20 um device fails the ss model's parameter check).
xkick_pull_1 kick_1 vcn vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkick_pull_2 kick vcn kick_1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkick_sense kick vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkick vbp kick vbn vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

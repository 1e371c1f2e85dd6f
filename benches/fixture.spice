* Bench fixture: the stimulator load and the controller link of the whole-circuit benches

* Stimulator input: a pfet_01v8 gate and its wiring
.subckt stimulator out vdd vss
xgate vdd out vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
cwire out vss 0.15p
.ends

* Stimulator inputs of all sixteen outputs
.subckt stimulators out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15 vdd vss
xload0 out0 vdd vss stimulator
xload1 out1 vdd vss stimulator
xload2 out2 vdd vss stimulator
xload3 out3 vdd vss stimulator
xload4 out4 vdd vss stimulator
xload5 out5 vdd vss stimulator
xload6 out6 vdd vss stimulator
xload7 out7 vdd vss stimulator
xload8 out8 vdd vss stimulator
xload9 out9 vdd vss stimulator
xload10 out10 vdd vss stimulator
xload11 out11 vdd vss stimulator
xload12 out12 vdd vss stimulator
xload13 out13 vdd vss stimulator
xload14 out14 vdd vss stimulator
xload15 out15 vdd vss stimulator
.ends

* Controller link
* alr_ctrl runs in d_cosim under the model name controller, which each deck defines because
* its path is the deck's own. Each sat output drives one standard-cell input before its bridge,
* and the five controls reach the array through standard-cell buffers. rst_n and lp come from the
* deck.
.subckt alr_link sat0 sat1 sat2 sat3 sat4 sat5 sat6 sat7 sat8 sat9 sat10 sat11 sat12 sat13 sat14 sat15
+ rst_pd_b rst_hold sample ref_sel cmp_en code0 code1 code2 code3 rst_n lp vdd vss

* comparator receivers
xreceive0 sat0 vss vss vdd vdd sat_cell0 sky130_fd_sc_hd__buf_1
xreceive1 sat1 vss vss vdd vdd sat_cell1 sky130_fd_sc_hd__buf_1
xreceive2 sat2 vss vss vdd vdd sat_cell2 sky130_fd_sc_hd__buf_1
xreceive3 sat3 vss vss vdd vdd sat_cell3 sky130_fd_sc_hd__buf_1
xreceive4 sat4 vss vss vdd vdd sat_cell4 sky130_fd_sc_hd__buf_1
xreceive5 sat5 vss vss vdd vdd sat_cell5 sky130_fd_sc_hd__buf_1
xreceive6 sat6 vss vss vdd vdd sat_cell6 sky130_fd_sc_hd__buf_1
xreceive7 sat7 vss vss vdd vdd sat_cell7 sky130_fd_sc_hd__buf_1
xreceive8 sat8 vss vss vdd vdd sat_cell8 sky130_fd_sc_hd__buf_1
xreceive9 sat9 vss vss vdd vdd sat_cell9 sky130_fd_sc_hd__buf_1
xreceive10 sat10 vss vss vdd vdd sat_cell10 sky130_fd_sc_hd__buf_1
xreceive11 sat11 vss vss vdd vdd sat_cell11 sky130_fd_sc_hd__buf_1
xreceive12 sat12 vss vss vdd vdd sat_cell12 sky130_fd_sc_hd__buf_1
xreceive13 sat13 vss vss vdd vdd sat_cell13 sky130_fd_sc_hd__buf_1
xreceive14 sat14 vss vss vdd vdd sat_cell14 sky130_fd_sc_hd__buf_1
xreceive15 sat15 vss vss vdd vdd sat_cell15 sky130_fd_sc_hd__buf_1

* A single threshold at mid-supply, so the logic never reads an unknown while a cell switches
asat_in [sat_cell0 sat_cell1 sat_cell2 sat_cell3 sat_cell4 sat_cell5 sat_cell6 sat_cell7
+ sat_cell8 sat_cell9 sat_cell10 sat_cell11 sat_cell12 sat_cell13 sat_cell14 sat_cell15]
+ [sat_d0 sat_d1 sat_d2 sat_d3 sat_d4 sat_d5 sat_d6 sat_d7
+ sat_d8 sat_d9 sat_d10 sat_d11 sat_d12 sat_d13 sat_d14 sat_d15] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}

* reset and mode
areset [rst_n lp] [rst_n_d lp_d] input_bridge

* clock
* An event-domain oscillator into d_cosim, so its edges cost the analog solver no timepoint.
vclock_rate clock_rate vss 1
aclock clock_rate clk clock_source
.model clock_source d_osc cntl_array=[0 1] freq_array=[100k 100k] duty_cycle=0.5 init_phase=0
+ rise_delay=1n fall_delay=1n

* controller
alogic [clk rst_n_d lp_d sat_d0 sat_d1 sat_d2 sat_d3 sat_d4 sat_d5 sat_d6 sat_d7
+ sat_d8 sat_d9 sat_d10 sat_d11 sat_d12 sat_d13 sat_d14 sat_d15]
+ [rst_pd_b_d rst_hold_d sample_d ref_sel_d cmp_en_d saturated_d low_swing_d
+ code3_d code2_d code1_d code0_d]
+ controller

* control drivers
acontrol [rst_pd_b_d rst_hold_d sample_d ref_sel_d cmp_en_d]
+ [rst_pd_b_a rst_hold_a sample_a ref_sel_a cmp_en_a] control_bridge
.model control_bridge dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
xdrive_rst_pd_b rst_pd_b_a vss vss vdd vdd rst_pd_b sky130_fd_sc_hd__buf_2
xdrive_rst_hold rst_hold_a vss vss vdd vdd rst_hold sky130_fd_sc_hd__buf_2
xdrive_sample sample_a vss vss vdd vdd sample sky130_fd_sc_hd__buf_2
xdrive_ref_sel ref_sel_a vss vss vdd vdd ref_sel sky130_fd_sc_hd__buf_2
xdrive_cmp_en cmp_en_a vss vss vdd vdd cmp_en sky130_fd_sc_hd__buf_2

* code, for the log
acode [code3_d code2_d code1_d code0_d] [code3 code2 code1 code0] code_bridge
.model code_bridge dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
rcode3 code3 vss 1meg
rcode2 code2 vss 1meg
rcode1 code1 vss 1meg
rcode0 code0 vss 1meg
.ends

* Scene: sixteen photodiodes of 8 pF, each taking a fixed share of the light (volts read as nA)
* Channel 6 is the brightest. The dimmest takes 0.15 of its light.
.subckt scene pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 light vss
gpd0 pd0 vss light vss 0.3n
cpd0 pd0 vss 8p
gpd1 pd1 vss light vss 0.45n
cpd1 pd1 vss 8p
gpd2 pd2 vss light vss 0.6n
cpd2 pd2 vss 8p
gpd3 pd3 vss light vss 0.2n
cpd3 pd3 vss 8p
gpd4 pd4 vss light vss 0.75n
cpd4 pd4 vss 8p
gpd5 pd5 vss light vss 0.5n
cpd5 pd5 vss 8p
gpd6 pd6 vss light vss 1n
cpd6 pd6 vss 8p
gpd7 pd7 vss light vss 0.4n
cpd7 pd7 vss 8p
gpd8 pd8 vss light vss 0.85n
cpd8 pd8 vss 8p
gpd9 pd9 vss light vss 0.25n
cpd9 pd9 vss 8p
gpd10 pd10 vss light vss 0.65n
cpd10 pd10 vss 8p
gpd11 pd11 vss light vss 0.35n
cpd11 pd11 vss 8p
gpd12 pd12 vss light vss 0.55n
cpd12 pd12 vss 8p
gpd13 pd13 vss light vss 0.15n
cpd13 pd13 vss 8p
gpd14 pd14 vss light vss 0.7n
cpd14 pd14 vss 8p
gpd15 pd15 vss light vss 0.8n
cpd15 pd15 vss 8p
.ends

* Photodiode with a junction
* A 10 um square n+ junction beside the 8 pF, so that light past saturation takes pd a few hundred
* mV below ground as in a real photodiode. It adds about 0.1 pF near 1 V of reverse bias.
.subckt photodiode pd vss
cpd pd vss 8p
xjunction vss pd sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40
.ends

* Whole circuit at the typical corner: light steps from bright to dim and back under the controller
.include spice/channel.spice
.include spice/array.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* Thresholds
* Both come from the bench through a source resistance. vref is the held level of a photodiode at
* 0.35 V, and vref_half sits a held swing of 0.48 V below the supply.
vref_source vref_source 0 {0.8*0.35 + 0.2*vdd}
vref_half_source vref_half_source 0 {vdd - 0.48}
rref vref_source vref 10k
rref_half vref_half_source vref_half 10k

* Light, in nA on the brightest photodiode
* From reset the code walks down from 8 at 5 nA and holds at 1. Frame 8 is dim (2.5 nA), so the
* code steps up to 2 and holds there, and frame 10 is bright again, so it returns to 1. Each step
* falls in the hold phase of the frame before (frame 7 ends at 63.39 ms, frame 9 at 71.96 ms).
vlight light 0 pwl(0 5 63.9m 5 63.91m 2.5 72.5m 2.5 72.51m 5)

* Photodiodes
* Channel 6 is the brightest. The others take fixed shares of its light, down to 0.375 nA in the
* dim step, above the 0.1 nA floor.
gpd0 pd0 vss light 0 0.3n
cpd0 pd0 vss 8p
gpd1 pd1 vss light 0 0.45n
cpd1 pd1 vss 8p
gpd2 pd2 vss light 0 0.6n
cpd2 pd2 vss 8p
gpd3 pd3 vss light 0 0.2n
cpd3 pd3 vss 8p
gpd4 pd4 vss light 0 0.75n
cpd4 pd4 vss 8p
gpd5 pd5 vss light 0 0.5n
cpd5 pd5 vss 8p
gpd6 pd6 vss light 0 1n
cpd6 pd6 vss 8p
gpd7 pd7 vss light 0 0.4n
cpd7 pd7 vss 8p
gpd8 pd8 vss light 0 0.85n
cpd8 pd8 vss 8p
gpd9 pd9 vss light 0 0.25n
cpd9 pd9 vss 8p
gpd10 pd10 vss light 0 0.65n
cpd10 pd10 vss 8p
gpd11 pd11 vss light 0 0.35n
cpd11 pd11 vss 8p
gpd12 pd12 vss light 0 0.55n
cpd12 pd12 vss 8p
gpd13 pd13 vss light 0 0.15n
cpd13 pd13 vss 8p
gpd14 pd14 vss light 0 0.7n
cpd14 pd14 vss 8p
gpd15 pd15 vss light 0 0.8n
cpd15 pd15 vss 8p

* Pixel array
xarray pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
+ sat0 sat1 sat2 sat3 sat4 sat5 sat6 sat7 sat8 sat9 sat10 sat11 sat12 sat13 sat14 sat15
+ rst_pd_b rst_hold sample ref_sel vref vref_half vdd vss array

* Stimulator inputs
xstimulator0 vdd out0 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
cstimulator0 out0 vss 0.15p
xstimulator1 vdd out1 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
cstimulator1 out1 vss 0.15p
xstimulator2 vdd out2 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
cstimulator2 out2 vss 0.15p
xstimulator3 vdd out3 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
cstimulator3 out3 vss 0.15p
xstimulator4 vdd out4 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
cstimulator4 out4 vss 0.15p
xstimulator5 vdd out5 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
cstimulator5 out5 vss 0.15p
xstimulator6 vdd out6 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
cstimulator6 out6 vss 0.15p
xstimulator7 vdd out7 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
cstimulator7 out7 vss 0.15p
xstimulator8 vdd out8 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
cstimulator8 out8 vss 0.15p
xstimulator9 vdd out9 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
cstimulator9 out9 vss 0.15p
xstimulator10 vdd out10 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
cstimulator10 out10 vss 0.15p
xstimulator11 vdd out11 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
cstimulator11 out11 vss 0.15p
xstimulator12 vdd out12 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
cstimulator12 out12 vss 0.15p
xstimulator13 vdd out13 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
cstimulator13 out13 vss 0.15p
xstimulator14 vdd out14 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
cstimulator14 out14 vss 0.15p
xstimulator15 vdd out15 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
cstimulator15 out15 vss 0.15p

* Comparator receivers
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
+ sat_d8 sat_d9 sat_d10 sat_d11 sat_d12 sat_d13 sat_d14 sat_d15] sat_bridge
.model sat_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}

* Controller
* clk is an event-domain oscillator straight into d_cosim, so its edges cost the analog solver no
* timepoint. The wrapper gives frame_sync 1 ms after each frame instead of the chip's 50 ms.
vclock_rate clock_rate 0 1
aclock clock_rate clk clock_source
.model clock_source d_osc cntl_array=[0 1] freq_array=[100k 100k] duty_cycle=0.5 init_phase=0
+ rise_delay=1n fall_delay=1n
alogic [clk sat_d0 sat_d1 sat_d2 sat_d3 sat_d4 sat_d5 sat_d6 sat_d7
+ sat_d8 sat_d9 sat_d10 sat_d11 sat_d12 sat_d13 sat_d14 sat_d15]
+ [rst_pd_b_d rst_hold_d sample_d ref_sel_d saturated_d low_swing_d code3_d code2_d code1_d code0_d]
+ controller
* Icarus runs only after ngspice accepts a step, so a new control edge always lies in the past.
* Its output delay is kept at the largest step (9 us), which places every edge exactly 9 us
* after its clock edge and never makes ngspice take back an accepted step. A shorter delay does,
* and Icarus, which cannot go back, then reports a time reversal.
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/alr_bench.vvp"]
+ delay=9u queue_size=4096

* Control drivers
acontrol [rst_pd_b_d rst_hold_d sample_d ref_sel_d] [rst_pd_b_a rst_hold_a sample_a ref_sel_a] control_bridge
.model control_bridge dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
xdrive_rst_pd_b rst_pd_b_a vss vss vdd vdd rst_pd_b sky130_fd_sc_hd__buf_2
xdrive_rst_hold rst_hold_a vss vss vdd vdd rst_hold sky130_fd_sc_hd__buf_2
xdrive_sample sample_a vss vss vdd vdd sample sky130_fd_sc_hd__buf_2
xdrive_ref_sel ref_sel_a vss vss vdd vdd ref_sel sky130_fd_sc_hd__buf_2

* Code, for the log only
acode [code3_d code2_d code1_d code0_d] [code3 code2 code1 code0] code_bridge
.model code_bridge dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
rcode3 code3 0 1meg
rcode2 code2 0 1meg
rcode1 code1 0 1meg
rcode0 code0 0 1meg

.control
save vref vref_half rst_pd_b sample ref_sel pd6 out6 code3 code2 code1 code0 xarray.xchannel0.hold xarray.xchannel1.hold xarray.xchannel2.hold xarray.xchannel3.hold xarray.xchannel4.hold xarray.xchannel5.hold xarray.xchannel6.hold xarray.xchannel7.hold xarray.xchannel8.hold xarray.xchannel9.hold xarray.xchannel10.hold xarray.xchannel11.hold xarray.xchannel12.hold xarray.xchannel13.hold xarray.xchannel14.hold xarray.xchannel15.hold
* Frame 11 ends at 80.53 ms, and its held values stand until the next integration ends.
tran 9u 81m 0 9u

* Held values at the end
let last = length(time) - 1
let held = 0 * vector(16)
let held[0] = v(xarray.xchannel0.hold)[last]
let held[1] = v(xarray.xchannel1.hold)[last]
let held[2] = v(xarray.xchannel2.hold)[last]
let held[3] = v(xarray.xchannel3.hold)[last]
let held[4] = v(xarray.xchannel4.hold)[last]
let held[5] = v(xarray.xchannel5.hold)[last]
let held[6] = v(xarray.xchannel6.hold)[last]
let held[7] = v(xarray.xchannel7.hold)[last]
let held[8] = v(xarray.xchannel8.hold)[last]
let held[9] = v(xarray.xchannel9.hold)[last]
let held[10] = v(xarray.xchannel10.hold)[last]
let held[11] = v(xarray.xchannel11.hold)[last]
let held[12] = v(xarray.xchannel12.hold)[last]
let held[13] = v(xarray.xchannel13.hold)[last]
let held[14] = v(xarray.xchannel14.hold)[last]
let held[15] = v(xarray.xchannel15.hold)[last]
let vref_end = v(vref)[last]
let vref_half_end = v(vref_half)[last]
let final_code = 8 * v(code3)[last] + 4 * v(code2)[last] + 2 * v(code1)[last] + v(code0)[last] + 1
let timepoints = length(time)
let timepoints_per_ms = timepoints / 81
echo "final_code = $&final_code"
echo "timepoints = $&timepoints"
echo "timepoints_per_ms = $&timepoints_per_ms"
rusage all

* One row a channel
set run_plot = $curplot
setplot new
let channel = vector(16)
let vheld = {$run_plot}.held
let vref = {$run_plot}.vref_end + 0 * channel
let vref_half = {$run_plot}.vref_half_end + 0 * channel
set wr_singlescale
set wr_vecnames
wrdata system.txt vheld vref vref_half
.endc
.end

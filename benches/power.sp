* Channel power: the array through one 21.41 ms frame at code 16, light on one channel
.include spice/channel.spice
.include spice/array.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* Thresholds
vref_source vref_source 0 {0.8*0.35 + 0.2*vdd}
vref_half_source vref_half_source 0 {vdd - 0.48}
rref vref_source vref 10k
rref_half vref_half_source vref_half 10k

* Photodiodes
* Channel 0 swings about 1 V in 20 ms, and the others sit at the 0.1 nA floor.
ipd0 pd0 vss 0.4n
cpd0 pd0 vss 8p
ipd1 pd1 vss 0.1n
cpd1 pd1 vss 8p
ipd2 pd2 vss 0.1n
cpd2 pd2 vss 8p
ipd3 pd3 vss 0.1n
cpd3 pd3 vss 8p
ipd4 pd4 vss 0.1n
cpd4 pd4 vss 8p
ipd5 pd5 vss 0.1n
cpd5 pd5 vss 8p
ipd6 pd6 vss 0.1n
cpd6 pd6 vss 8p
ipd7 pd7 vss 0.1n
cpd7 pd7 vss 8p
ipd8 pd8 vss 0.1n
cpd8 pd8 vss 8p
ipd9 pd9 vss 0.1n
cpd9 pd9 vss 8p
ipd10 pd10 vss 0.1n
cpd10 pd10 vss 8p
ipd11 pd11 vss 0.1n
cpd11 pd11 vss 8p
ipd12 pd12 vss 0.1n
cpd12 pd12 vss 8p
ipd13 pd13 vss 0.1n
cpd13 pd13 vss 8p
ipd14 pd14 vss 0.1n
cpd14 pd14 vss 8p
ipd15 pd15 vss 0.1n
cpd15 pd15 vss 8p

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

* Frame at code 16
* The photodiode reset lets go at 1 ms (tick 0 of the frame, N = 2000 ticks of 10 us). The hold
* is reset at ticks N-3 and N-2, sampled at tick N, the photodiode reset comes back at N+2 and
* the second look runs from N+101 to N+141, where the frame ends at 21.41 ms after its start.
.param tick=10u start=1m ticks=2000 edge=2n
vrst_pd_b rst_pd_b_in 0 pwl(0 0 {start} 0 {start+edge} {vdd}
+ {start+(ticks+2)*tick} {vdd} {start+(ticks+2)*tick+edge} 0)
vrst_hold rst_hold_in 0 pwl(0 0 {start+(ticks-3)*tick} 0 {start+(ticks-3)*tick+edge} {vdd}
+ {start+(ticks-1)*tick} {vdd} {start+(ticks-1)*tick+edge} 0)
vsample sample_in 0 pwl(0 0 {start+ticks*tick} 0 {start+ticks*tick+edge} {vdd}
+ {start+(ticks+1)*tick} {vdd} {start+(ticks+1)*tick+edge} 0)
vref_sel ref_sel_in 0 pwl(0 0 {start+(ticks+101)*tick} 0 {start+(ticks+101)*tick+edge} {vdd}
+ {start+(ticks+141)*tick} {vdd} {start+(ticks+141)*tick+edge} 0)
xdrive_rst_pd_b rst_pd_b_in vss vss vdd vdd rst_pd_b sky130_fd_sc_hd__buf_2
xdrive_rst_hold rst_hold_in vss vss vdd vdd rst_hold sky130_fd_sc_hd__buf_2
xdrive_sample sample_in vss vss vdd vdd sample sky130_fd_sc_hd__buf_2
xdrive_ref_sel ref_sel_in vss vss vdd vdd ref_sel sky130_fd_sc_hd__buf_2

.control
save i(vsupply) vdd pd0 xarray.xchannel0.hold
tran 10u 22.5m 0 50u
meas tran supply_current avg i(vsupply) from=1m to=22.41m
meas tran supply_voltage avg v(vdd) from=1m to=22.41m
let array_uw = -1e6 * supply_voltage * supply_current
let channel_uw = array_uw / 16
echo "array_uw = $&array_uw"
echo "channel_uw = $&channel_uw"
rusage all
.endc
.end

* Channel power: the array through one frame at code 16, every hold starting in the held span
.include spice/channel.spice
.include spice/array.spice
.include benches/fixture.spice

* gmin at 1e-15 S. The default 1e-12 S across every junction drains a floating hold at about 1.4
* times its own voltage a second (2.4 mV/ms at 1.7 V), far more than its devices leak.
.option gmin=1e-15

vsupply vdd 0 {vdd}
vground vss 0 0

* Thresholds
vref_source vref_source 0 {0.8*0.35 + 0.2*vdd}
vref_half_source vref_half_source 0 {vdd - 0.48}
rref vref_source vref 10k
rref_half vref_half_source vref_half 10k

* Frame plan
* A first frame of 100 ticks samples every channel, so the measured frame at code 16 starts with
* its holds in the held span instead of near ground. The first frame's pd reset lets go at 0.1 ms
* (tick 0), the hold is reset at ticks 97 and 98, sampled at tick 100, and the pd reset comes back
* at tick 102. The measured frame starts at 1.3 ms with N = 2000 ticks of 10 us. The hold is
* reset at ticks N-3 and N-2, sampled at tick N, the pd reset comes back at N+2 and the second
* look runs from N+101 to N+141. With lp low the measured frame ends there, 21.41 ms after its
* start, since every current is steady through the rest of a frame. In low-power mode (lp = 1)
* it runs its whole 50 ms, and cmp_en is low from its start, high from tick N-100 to the end of
* the second look, then low again.
.param tick=10u edge=2n
.param first=0.1m first_ticks=100
.param start=1.3m ticks=2000
.param lp=0
.param frame_ticks={lp > 0.5 ? 5000 : ticks + 141}
.param cpd_total={8p + 32f}
.csparam start={start}
.csparam finish={start + frame_ticks*tick}

* Scene
* The light takes the brightest channel to 0.35 V at the end of each integration and the dimmest
* to 0.22 V below the supply. It steps inside the first frame's pd reset.
.param light_first={cpd_total*(vdd - 0.35)/(first_ticks*tick)/1n}
.param light_frame={cpd_total*(vdd - 0.35)/(ticks*tick)/1n}
vlight light 0 pwl(0 {light_first} {start - 10*tick} {light_first} {start - 10*tick + 1u} {light_frame})
xscene pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 light vss scene

* Array
* Channel 0's blocks stand here at the top level, each on a supply of its own through a 0 V
* source, so that their currents are read at their ports. Device probes would not survive the
* drawn blocks' extraction, which is flat and renumbered. The rest of the array is the one that
* every other bench holds, with the bias and the reference on supply pins of their own.
vprobe_pd_reset vdd vdd_pd_reset 0
vprobe_core vdd vdd_core 0
vprobe_hold_reset vdd vdd_hold_reset 0
vprobe_follower vdd vdd_follower 0
vprobe_comparator vdd vdd_comparator 0
vprobe_bias vdd vdd_bias 0
vprobe_reference vdd vdd_reference 0

xpd_reset pd0 rst_pd_b vdd_pd_reset pd_reset
xcore pd0 hold0 sample vdd_core vss sample_core
xhold_reset hold0 rst_hold vdd_hold_reset vss hold_reset
xfollower hold0 out0 vbn vdd_follower vss sf_buffer
xcomparator vcmp out0 sat0 cmp_en vbn vbp vcn vcp vdd_comparator vss comparator
xwiring0 pd0 out0 vcmp vbn vbp vcn vcp vss channel_wiring

xrest pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
+ sat1 sat2 sat3 sat4 sat5 sat6 sat7 sat8 sat9 sat10 sat11 sat12 sat13 sat14 sat15
+ rst_pd_b rst_hold sample ref_sel cmp_en vref vref_half vcmp vbn vbp vcn vcp
+ vdd vdd_bias vdd_reference vss array_rest

* Stimulator inputs
xload out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15 vdd vss
+ stimulators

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

* Controls
vrst_pd_b rst_pd_b_in 0 pwl(0 0 {first} 0 {first+edge} {vdd}
+ {first+(first_ticks+2)*tick} {vdd} {first+(first_ticks+2)*tick+edge} 0
+ {start} 0 {start+edge} {vdd}
+ {start+(ticks+2)*tick} {vdd} {start+(ticks+2)*tick+edge} 0)
vrst_hold rst_hold_in 0 pwl(0 0
+ {first+(first_ticks-3)*tick} 0 {first+(first_ticks-3)*tick+edge} {vdd}
+ {first+(first_ticks-1)*tick} {vdd} {first+(first_ticks-1)*tick+edge} 0
+ {start+(ticks-3)*tick} 0 {start+(ticks-3)*tick+edge} {vdd}
+ {start+(ticks-1)*tick} {vdd} {start+(ticks-1)*tick+edge} 0)
vsample sample_in 0 pwl(0 0
+ {first+first_ticks*tick} 0 {first+first_ticks*tick+edge} {vdd}
+ {first+(first_ticks+1)*tick} {vdd} {first+(first_ticks+1)*tick+edge} 0
+ {start+ticks*tick} 0 {start+ticks*tick+edge} {vdd}
+ {start+(ticks+1)*tick} {vdd} {start+(ticks+1)*tick+edge} 0)
vref_sel ref_sel_in 0 pwl(0 0 {start+(ticks+101)*tick} 0 {start+(ticks+101)*tick+edge} {vdd}
+ {start+(ticks+141)*tick} {vdd} {start+(ticks+141)*tick+edge} 0)
vcmp_en cmp_en_in 0 pwl(0 {vdd} {start} {vdd} {start+edge} {vdd*(1-lp)}
+ {start+(ticks-100)*tick} {vdd*(1-lp)} {start+(ticks-100)*tick+edge} {vdd}
+ {start+(ticks+141)*tick} {vdd} {start+(ticks+141)*tick+edge} {vdd*(1-lp)})
xdrive_rst_pd_b rst_pd_b_in vss vss vdd vdd rst_pd_b sky130_fd_sc_hd__buf_2
xdrive_rst_hold rst_hold_in vss vss vdd vdd rst_hold sky130_fd_sc_hd__buf_2
xdrive_sample sample_in vss vss vdd vdd sample sky130_fd_sc_hd__buf_2
xdrive_ref_sel ref_sel_in vss vss vdd vdd ref_sel sky130_fd_sc_hd__buf_2
xdrive_cmp_en cmp_en_in vss vss vdd vdd cmp_en sky130_fd_sc_hd__buf_2

.control
save i(vsupply) vdd hold0 xrest.xchannel6.hold xrest.xchannel13.hold
save i(vprobe_pd_reset) i(vprobe_core) i(vprobe_hold_reset) i(vprobe_follower)
+ i(vprobe_comparator) i(vprobe_bias) i(vprobe_reference)
let stop_time = finish + 1m
tran 10u $&stop_time 0 50u

meas tran supply_current avg i(vsupply) from=$&start to=$&finish
meas tran supply_voltage avg v(vdd) from=$&start to=$&finish
let array_uw = -1e6 * supply_voltage * supply_current
let channel_uw = array_uw / 16
echo "array_uw = $&array_uw"
echo "channel_uw = $&channel_uw"

* channel 0's blocks, the bias and the reference, each block's supply current
foreach block pd_reset core hold_reset follower comparator bias reference
  meas tran {$block}_current avg i(vprobe_{$block}) from=$&start to=$&finish
  let value = 1e6 * {$block}_current
  echo "{$block}_ua = $&value"
end

* held values of the brightest and the dimmest channel as the measured frame starts
meas tran hold_bright_v find v(xrest.xchannel6.hold) at=$&start
meas tran hold_dim_v find v(xrest.xchannel13.hold) at=$&start
rusage all
.endc
.end

* Bias generator start-up on a fast and a slow supply ramp
* supply
vsupply vdd 0 pwl(0 0 10u {vdd})

* reference levels from the supply
rref_top vdd vref 640k
rref_bottom vref 0 360k
rhalf_top vdd vref_half 270k
rhalf_bottom vref_half 0 730k

xbias vbn vbp vcn vcp vdd 0 bias_gen
xreference vref vref_half 0 vdd vcmp vbn vdd 0 ref_buffer

* the 16 channels' bias loads: followers with their hold nodes reset to the supply, comparators on vcmp
xfollower_0 vdd out_0 vbn vdd 0 sf_buffer
xfollower_1 vdd out_1 vbn vdd 0 sf_buffer
xfollower_2 vdd out_2 vbn vdd 0 sf_buffer
xfollower_3 vdd out_3 vbn vdd 0 sf_buffer
xfollower_4 vdd out_4 vbn vdd 0 sf_buffer
xfollower_5 vdd out_5 vbn vdd 0 sf_buffer
xfollower_6 vdd out_6 vbn vdd 0 sf_buffer
xfollower_7 vdd out_7 vbn vdd 0 sf_buffer
xfollower_8 vdd out_8 vbn vdd 0 sf_buffer
xfollower_9 vdd out_9 vbn vdd 0 sf_buffer
xfollower_10 vdd out_10 vbn vdd 0 sf_buffer
xfollower_11 vdd out_11 vbn vdd 0 sf_buffer
xfollower_12 vdd out_12 vbn vdd 0 sf_buffer
xfollower_13 vdd out_13 vbn vdd 0 sf_buffer
xfollower_14 vdd out_14 vbn vdd 0 sf_buffer
xfollower_15 vdd out_15 vbn vdd 0 sf_buffer
xcomparator_0 vcmp out_0 sat_0 vdd vbn vbp vcn vcp vdd 0 comparator
xcomparator_1 vcmp out_1 sat_1 vdd vbn vbp vcn vcp vdd 0 comparator
xcomparator_2 vcmp out_2 sat_2 vdd vbn vbp vcn vcp vdd 0 comparator
xcomparator_3 vcmp out_3 sat_3 vdd vbn vbp vcn vcp vdd 0 comparator
xcomparator_4 vcmp out_4 sat_4 vdd vbn vbp vcn vcp vdd 0 comparator
xcomparator_5 vcmp out_5 sat_5 vdd vbn vbp vcn vcp vdd 0 comparator
xcomparator_6 vcmp out_6 sat_6 vdd vbn vbp vcn vcp vdd 0 comparator
xcomparator_7 vcmp out_7 sat_7 vdd vbn vbp vcn vcp vdd 0 comparator
xcomparator_8 vcmp out_8 sat_8 vdd vbn vbp vcn vcp vdd 0 comparator
xcomparator_9 vcmp out_9 sat_9 vdd vbn vbp vcn vcp vdd 0 comparator
xcomparator_10 vcmp out_10 sat_10 vdd vbn vbp vcn vcp vdd 0 comparator
xcomparator_11 vcmp out_11 sat_11 vdd vbn vbp vcn vcp vdd 0 comparator
xcomparator_12 vcmp out_12 sat_12 vdd vbn vbp vcn vcp vdd 0 comparator
xcomparator_13 vcmp out_13 sat_13 vdd vbn vbp vcn vcp vdd 0 comparator
xcomparator_14 vcmp out_14 sat_14 vdd vbn vbp vcn vcp vdd 0 comparator
xcomparator_15 vcmp out_15 sat_15 vdd vbn vbp vcn vcp vdd 0 comparator

* bias and vcmp wiring across the array, 100 um a channel at 0.2 fF/um
cwire_vbn vbn 0 320f
cwire_vbp vbp 0 320f
cwire_vcn vcn 0 320f
cwire_vcp vcp 0 320f
cwire_vcmp vcmp 0 320f

.control
save v(vdd) @m.xbias.xwide.msky130_fd_pr__nfet_01v8[id]
set wr_singlescale
set wr_vecnames

* fast ramp
tran 0.2u 500u 0 0.5u
let iref = @m.xbias.xwide.msky130_fd_pr__nfet_01v8[id]
let supply = v(vdd)[length(iref) - 1]
wrdata startup_fast.txt iref

* slow ramp
alter @vsupply[pwl] = [ 0 0 10m $&supply ]
tran 2u 10.5m 0 10u
let iref = @m.xbias.xwide.msky130_fd_pr__nfet_01v8[id]
wrdata startup_slow.txt iref

* supply ramp ends
setplot new
let fast_end = 10u
let slow_end = 10m
wrdata ramps.txt fast_end slow_end
.endc
.end

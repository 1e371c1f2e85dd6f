* Sixteen-channel pixel array with its shared bias and reference
.subckt array pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
+ sat0 sat1 sat2 sat3 sat4 sat5 sat6 sat7 sat8 sat9 sat10 sat11 sat12 sat13 sat14 sat15
+ rst_pd_b rst_hold sample ref_sel cmp_en vref vref_half vdd vss

xchannel0 pd0 out0 sat0 rst_pd_b rst_hold sample cmp_en vcmp vbn vbp vcn vcp vdd vss channel
xrest pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
+ sat1 sat2 sat3 sat4 sat5 sat6 sat7 sat8 sat9 sat10 sat11 sat12 sat13 sat14 sat15
+ rst_pd_b rst_hold sample ref_sel cmp_en vref vref_half vcmp vbn vbp vcn vcp vdd vdd vdd vss array_rest
.ends

* The array less channel 0
* The power bench places channel 0's blocks itself and feeds the bias and the reference through
* supply pins of their own, which the array ties to vdd.
.subckt array_rest pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
+ sat1 sat2 sat3 sat4 sat5 sat6 sat7 sat8 sat9 sat10 sat11 sat12 sat13 sat14 sat15
+ rst_pd_b rst_hold sample ref_sel cmp_en vref vref_half vcmp vbn vbp vcn vcp
+ vdd vdd_bias vdd_reference vss

* shared bias and comparator reference
xbias vbn vbp vcn vcp vdd_bias vss bias_gen
xreference vref vref_half ref_sel cmp_en vcmp vbn vdd_reference vss ref_buffer

* channels
xchannel1 pd1 out1 sat1 rst_pd_b rst_hold sample cmp_en vcmp vbn vbp vcn vcp vdd vss channel
xchannel2 pd2 out2 sat2 rst_pd_b rst_hold sample cmp_en vcmp vbn vbp vcn vcp vdd vss channel
xchannel3 pd3 out3 sat3 rst_pd_b rst_hold sample cmp_en vcmp vbn vbp vcn vcp vdd vss channel
xchannel4 pd4 out4 sat4 rst_pd_b rst_hold sample cmp_en vcmp vbn vbp vcn vcp vdd vss channel
xchannel5 pd5 out5 sat5 rst_pd_b rst_hold sample cmp_en vcmp vbn vbp vcn vcp vdd vss channel
xchannel6 pd6 out6 sat6 rst_pd_b rst_hold sample cmp_en vcmp vbn vbp vcn vcp vdd vss channel
xchannel7 pd7 out7 sat7 rst_pd_b rst_hold sample cmp_en vcmp vbn vbp vcn vcp vdd vss channel
xchannel8 pd8 out8 sat8 rst_pd_b rst_hold sample cmp_en vcmp vbn vbp vcn vcp vdd vss channel
xchannel9 pd9 out9 sat9 rst_pd_b rst_hold sample cmp_en vcmp vbn vbp vcn vcp vdd vss channel
xchannel10 pd10 out10 sat10 rst_pd_b rst_hold sample cmp_en vcmp vbn vbp vcn vcp vdd vss channel
xchannel11 pd11 out11 sat11 rst_pd_b rst_hold sample cmp_en vcmp vbn vbp vcn vcp vdd vss channel
xchannel12 pd12 out12 sat12 rst_pd_b rst_hold sample cmp_en vcmp vbn vbp vcn vcp vdd vss channel
xchannel13 pd13 out13 sat13 rst_pd_b rst_hold sample cmp_en vcmp vbn vbp vcn vcp vdd vss channel
xchannel14 pd14 out14 sat14 rst_pd_b rst_hold sample cmp_en vcmp vbn vbp vcn vcp vdd vss channel
xchannel15 pd15 out15 sat15 rst_pd_b rst_hold sample cmp_en vcmp vbn vbp vcn vcp vdd vss channel

* estimated wiring
* Each channel carries its own share of vcmp and the bias lines. The array adds their feeds from
* the shared cells (about 100 um) and the four channel controls, which cross every channel
* (about 1.6 mm). ref_sel reaches the reference buffer alone. All near 0.2 fF/um.
cwire_vcmp vcmp vss 20f
cwire_vbn vbn vss 20f
cwire_vbp vbp vss 20f
cwire_vcn vcn vss 20f
cwire_vcp vcp vss 20f
cwire_rst_pd_b rst_pd_b vss 0.32p
cwire_rst_hold rst_hold vss 0.32p
cwire_sample sample vss 0.32p
cwire_cmp_en cmp_en vss 0.32p
cwire_ref_sel ref_sel vss 20f
.ends

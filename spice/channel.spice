* One pixel channel: photodiode reset, sample core, hold reset, follower and comparator
.subckt channel pd out sat rst_pd_b rst_hold sample cmp_en vcmp vbn vbp vcn vcp vdd vss

xpd_reset pd rst_pd_b vdd pd_reset
xcore pd hold sample vdd vss sample_core
xhold_reset hold rst_hold vdd vss hold_reset
xfollower hold out vbn vdd vss sf_buffer
xcomparator vcmp out sat cmp_en vbn vbp vcn vcp vdd vss comparator

* estimated wiring
xwiring pd out vcmp vbn vbp vcn vcp vss channel_wiring
.ends

* Estimated wiring of one channel
* Only the runs between blocks are estimated. pd runs about 100 um from the photodiode pad, out
* about 200 um to the stimulator input, and vcmp and the bias lines about 100 um across the cell,
* all near 0.2 fF/um. Every net inside the drawn blocks, hold included, comes with their
* extractions.
.subckt channel_wiring pd out vcmp vbn vbp vcn vcp vss
cwire_pd pd vss 20f
cwire_out out vss 40f
cwire_vcmp vcmp vss 20f
cwire_vbn vbn vss 20f
cwire_vbp vbp vss 20f
cwire_vcn vcn vss 20f
cwire_vcp vcp vss 20f
.ends

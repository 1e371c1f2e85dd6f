* Channel of the model bench: the blocks at the top level, driven by the bench's own sources

* bias
xbias vbn vbp vcn vcp vdd vss bias_gen

* photodiode
xphotodiode pd vss photodiode

* controls through standard-cell buffers
xbuffer_rst_pd_b rst_pd_b_drive vss vss vdd vdd rst_pd_b sky130_fd_sc_hd__buf_2
xbuffer_rst_hold rst_hold_drive vss vss vdd vdd rst_hold sky130_fd_sc_hd__buf_2
xbuffer_sample sample_drive vss vss vdd vdd sample sky130_fd_sc_hd__buf_2

* comparator threshold through its source resistance
vthreshold threshold vss 0.25
rthreshold threshold vcmp 10k

* channel
xpd_reset pd rst_pd_b vdd pd_reset
xcore pd hold sample vdd vss sample_core
xhold_reset hold rst_hold vdd vss hold_reset
xfollower hold out vbn vdd vss sf_buffer
xcomparator vcmp out sat vdd vbn vbp vcn vcp vdd vss comparator
cwire_pd pd vss 20f
cwire_out out vss 40f
cwire_vcmp vcmp vss 20f
cwire_vbn vbn vss 20f
cwire_vbp vbp vss 20f
cwire_vcn vcn vss 20f
cwire_vcp vcp vss 20f

* loads
xload out vdd vss stimulator
xsat_load sat vss vss vdd vdd sat_load sky130_fd_sc_hd__inv_1

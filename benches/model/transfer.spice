* Follower, replica and photodiode clamp at DC

* bias
xbias vbn vbp vcn vcp vdd vss bias_gen

* follower and replica from one input
* The replica's output carries the sixteen comparator inputs that it feeds on the chip; one
* comparator and its wiring stand in at DC.
vinput input vss 1
vselect select vss 0
xfollower input out vbn vdd vss sf_buffer
xload out vdd vss stimulator
cwire_out out vss 40f
xreplica input input select vdd vcmp vbn vdd vss ref_buffer
xcomparator vcmp out sat vdd vbn vbp vcn vcp vdd vss comparator
xsat_load sat vss vss vdd vdd sat_load sky130_fd_sc_hd__inv_1

* photodiode with every device on it off
* The current source pulls the photocurrent out of pd, which the junction then carries.
iclamp pd vss 1n
xphotodiode pd vss photodiode
vrst_pd_b rst_pd_b vss {vdd}
vsample sample vss 0
vhold hold vss 1
xpd_reset pd rst_pd_b vdd pd_reset
xcore pd hold sample vdd vss sample_core

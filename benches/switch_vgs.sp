* Sample switch gate-source voltage and device stress of the sample switch and the hold reset

.option reltol=1e-5

vsupply vdd 0 {vdd}
vground vss 0 0

* bias
xbias vbn vbp vcn vcp vdd vss bias_gen

* photodiode
* Frames sample the photodiode at 1.55 V, at 0.35 V, saturated at 0 V and driven on to -0.3 V.
* The same current runs throughout, and only the integration time changes.
.param ipd=6n
.param cpd=8p
.param cpd_total={cpd + 32f}
ipd pd vss {ipd}
cpd pd vss {cpd}

* frame timing
.param start_0=100u
.param sample_0={start_0 + cpd_total*(vdd - (1.55))/ipd}
.param start_1={sample_0 + 100u}
.param sample_1={start_1 + cpd_total*(vdd - (0.35))/ipd}
.param start_2={sample_1 + 100u}
.param sample_2={start_2 + cpd_total*(vdd - (0.0))/ipd}
.param start_3={sample_2 + 100u}
.param sample_3={start_3 + cpd_total*(vdd - (-0.3))/ipd}
.param stop_time={sample_3 + 100u}
.csparam stop_time={stop_time}

* controls through standard-cell buffers
vrst_pd_b rst_pd_b_drive 0 pwl(0 0
+ {start_0} 0 {start_0+2n} {vdd}
+ {sample_0+20u} {vdd} {sample_0+20u+2n} 0
+ {start_1} 0 {start_1+2n} {vdd}
+ {sample_1+20u} {vdd} {sample_1+20u+2n} 0
+ {start_2} 0 {start_2+2n} {vdd}
+ {sample_2+20u} {vdd} {sample_2+20u+2n} 0
+ {start_3} 0 {start_3+2n} {vdd}
+ {sample_3+20u} {vdd} {sample_3+20u+2n} 0
+ )
xbuffer_rst_pd_b rst_pd_b_drive vss vss vdd vdd rst_pd_b sky130_fd_sc_hd__buf_2
vrst_hold rst_hold_drive 0 pwl(0 0
+ {sample_0-30u} 0 {sample_0-30u+2n} {vdd}
+ {sample_0-10u} {vdd} {sample_0-10u+2n} 0
+ {sample_1-30u} 0 {sample_1-30u+2n} {vdd}
+ {sample_1-10u} {vdd} {sample_1-10u+2n} 0
+ {sample_2-30u} 0 {sample_2-30u+2n} {vdd}
+ {sample_2-10u} {vdd} {sample_2-10u+2n} 0
+ {sample_3-30u} 0 {sample_3-30u+2n} {vdd}
+ {sample_3-10u} {vdd} {sample_3-10u+2n} 0
+ )
xbuffer_rst_hold rst_hold_drive vss vss vdd vdd rst_hold sky130_fd_sc_hd__buf_2
vsample sample_drive 0 pwl(0 0
+ {sample_0} 0 {sample_0+2n} {vdd}
+ {sample_0+10u} {vdd} {sample_0+10u+2n} 0
+ {sample_1} 0 {sample_1+2n} {vdd}
+ {sample_1+10u} {vdd} {sample_1+10u+2n} 0
+ {sample_2} 0 {sample_2+2n} {vdd}
+ {sample_2+10u} {vdd} {sample_2+10u+2n} 0
+ {sample_3} 0 {sample_3+2n} {vdd}
+ {sample_3+10u} {vdd} {sample_3+10u+2n} 0
+ )
xbuffer_sample sample_drive vss vss vdd vdd sample sky130_fd_sc_hd__buf_2

* comparator threshold through its source resistance
vthreshold threshold vss 0.25
rthreshold threshold vcmp 10k

* channel blocks at the top level
* The sample core is built here from its schematic parts, the switch and the four hold units, so
* the row is judged on the schematic although the core is drawn. The gate net gets no estimated
* wiring, because wiring there only lowers the boost.
xpd_reset pd rst_pd_b vdd pd_reset
xswitch pd hold sample vdd vss boot_switch
xhold_1 hold vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xhold_2 hold vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xhold_3 hold vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xhold_4 hold vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xhold_reset hold rst_hold vdd vss hold_reset
xfollower hold out vbn vdd vss sf_buffer
xcomparator vcmp out sat vdd vbn vbp vcn vcp vdd vss comparator

* estimated wiring of the channel, on hold that of the drawn core with its shield
cwire_pd pd vss 20f
cwire_hold hold vss 0.18p
cwire_out out vss 40f
cwire_vcmp vcmp vss 20f
cwire_vbn vbn vss 20f
cwire_vbp vbp vss 20f
cwire_vcn vcn vss 20f
cwire_vcp vcp vss 20f

* stimulator input and the standard-cell input on sat
xstimulator vdd out vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
cstimulator out vss 0.15p
xsat_load sat vss vss vdd vdd sat_load sky130_fd_sc_hd__inv_1

.control
save v(pd) v(rst_pd_b) v(rst_hold) v(sample) v(vdd) v(vss) v(hold) v(xswitch.bottom)
save v(xswitch.gate) v(xswitch.onb) v(xswitch.ond)
save v(xswitch.select) v(xswitch.select_mid) v(xswitch.top) v(xswitch.middle)
save v(xhold_reset.onb) v(xhold_reset.bottom) v(xhold_reset.top) v(xhold_reset.gate)
save v(xhold_reset.pull) v(xhold_reset.pull_mid)
tran 100n $&stop_time 0 5u

let pd_min_v = vecmin(v(pd))
echo "pd_min_v = $&pd_min_v"

* waveforms for the gate-source voltage and the terminal stress of every device
set wr_singlescale
set wr_vecnames
wrdata switch_vgs.txt v(pd) v(rst_pd_b) v(rst_hold) v(sample) v(vdd) v(vss) v(hold)
+ v(xswitch.bottom) v(xswitch.gate) v(xswitch.onb)
+ v(xswitch.ond) v(xswitch.select) v(xswitch.select_mid)
+ v(xswitch.top) v(xswitch.middle) v(xhold_reset.onb) v(xhold_reset.bottom)
+ v(xhold_reset.top) v(xhold_reset.gate) v(xhold_reset.pull) v(xhold_reset.pull_mid)
.endc
.end

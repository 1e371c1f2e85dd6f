* Droop of the held value over 1 ms near both ends of the held span
.include spice/channel.spice

.option reltol=1e-4

vsupply vdd 0 {vdd}
vground vss 0 0

* bias
xbias vbn vbp vcn vcp vdd vss bias_gen

* photodiode
.param ipd=6n
.param cpd=8p
.param cpd_total={cpd + 32f}
ipd pd vss {ipd}
cpd pd vss {cpd}

* frame timing
* The first frame samples the photodiode at 0.35 V, the second at 1.55 V. After each sample the
* photodiode stays in reset for 1.05 ms, as in the settle phase of a frame, and the hold node floats.
.param start_0=100u
.param sample_0={start_0 + cpd_total*(vdd - 0.35)/ipd}
.param start_1={sample_0 + 1.1m}
.param sample_1={start_1 + cpd_total*(vdd - 1.55)/ipd}
.param stop_time={sample_1 + 1.1m}
.csparam stop_time={stop_time}

* controls through standard-cell buffers
vrst_pd_b rst_pd_b_drive 0 pwl(0 0
+ {start_0} 0 {start_0+2n} {vdd} {sample_0+20u} {vdd} {sample_0+20u+2n} 0
+ {start_1} 0 {start_1+2n} {vdd} {sample_1+20u} {vdd} {sample_1+20u+2n} 0)
xbuffer_rst_pd_b rst_pd_b_drive vss vss vdd vdd rst_pd_b sky130_fd_sc_hd__buf_2
vrst_hold rst_hold_drive 0 pwl(0 0
+ {sample_0-30u} 0 {sample_0-30u+2n} {vdd} {sample_0-10u} {vdd} {sample_0-10u+2n} 0
+ {sample_1-30u} 0 {sample_1-30u+2n} {vdd} {sample_1-10u} {vdd} {sample_1-10u+2n} 0)
xbuffer_rst_hold rst_hold_drive vss vss vdd vdd rst_hold sky130_fd_sc_hd__buf_2
vsample sample_drive 0 pwl(0 0
+ {sample_0} 0 {sample_0+2n} {vdd} {sample_0+10u} {vdd} {sample_0+10u+2n} 0
+ {sample_1} 0 {sample_1+2n} {vdd} {sample_1+10u} {vdd} {sample_1+10u+2n} 0)
xbuffer_sample sample_drive vss vss vdd vdd sample sky130_fd_sc_hd__buf_2

* comparator threshold through its source resistance
vthreshold threshold vss 0.25
rthreshold threshold vcmp 10k

xchannel pd out sat rst_pd_b rst_hold sample vcmp vbn vbp vcn vcp vdd vss channel

* stimulator input and the standard-cell input on sat
xstimulator vdd out vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
cstimulator out vss 0.15p
xsat_load sat vss vss vdd vdd sat_load sky130_fd_sc_hd__inv_1

.control
save v(xchannel.hold) v(rst_pd_b_drive)
tran 100n $&stop_time 0 5u

* the hold starts as the photodiode reset begins, 10 us after the sample opens
let vstart = vector(2)
let vend = vector(2)
let k = 0
repeat 2
  let edge = k + 1
  let held_start = 99
  let held_end = 99
  let time_start = 0
  meas tran time_start when v(rst_pd_b_drive)=0.1 fall=$&edge
  meas tran held_start find v(xchannel.hold) at=$&time_start
  let time_end = time_start + 1m
  meas tran held_end find v(xchannel.hold) at=$&time_end
  let vstart[k] = held_start
  let vend[k] = held_end
  let k = k + 1
end

* a plot of its own, so the two values are not written against the time scale
setplot new
let vstart = tran1.vstart
let vend = tran1.vend
set wr_singlescale
set wr_vecnames
wrdata droop.txt vstart vend
.endc
.end

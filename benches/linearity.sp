* Held value against photodiode voltage at 13 levels in one transient
.include spice/channel.spice

.option reltol=1e-4

vsupply vdd 0 {vdd}
vground vss 0 0

* bias
xbias vbn vbp vcn vcp vdd vss bias_gen

* photodiode
* Every level takes the same current and its own integration time, so the share of the
* photocurrent that still flows while the switch is closed is the same offset at every level.
.param ipd=6n
.param cpd=8p
.param cpd_total={cpd + 32f}
ipd pd vss {ipd}
cpd pd vss {cpd}

* frame timing
* An integration starts at start_k and ends as the sample closes at sample_k. The hold reset
* and an idle tick come just before, the photodiode reset one idle tick after.
.param start_0=100u
.param sample_0={start_0 + cpd_total*(vdd - 0.35)/ipd}
.param start_1={sample_0 + 70u}
.param sample_1={start_1 + cpd_total*(vdd - 1.55)/ipd}
.param start_2={sample_1 + 70u}
.param sample_2={start_2 + cpd_total*(vdd - 0.45)/ipd}
.param start_3={sample_2 + 70u}
.param sample_3={start_3 + cpd_total*(vdd - 1.45)/ipd}
.param start_4={sample_3 + 70u}
.param sample_4={start_4 + cpd_total*(vdd - 0.55)/ipd}
.param start_5={sample_4 + 70u}
.param sample_5={start_5 + cpd_total*(vdd - 1.35)/ipd}
.param start_6={sample_5 + 70u}
.param sample_6={start_6 + cpd_total*(vdd - 0.65)/ipd}
.param start_7={sample_6 + 70u}
.param sample_7={start_7 + cpd_total*(vdd - 1.25)/ipd}
.param start_8={sample_7 + 70u}
.param sample_8={start_8 + cpd_total*(vdd - 0.75)/ipd}
.param start_9={sample_8 + 70u}
.param sample_9={start_9 + cpd_total*(vdd - 1.15)/ipd}
.param start_10={sample_9 + 70u}
.param sample_10={start_10 + cpd_total*(vdd - 0.85)/ipd}
.param start_11={sample_10 + 70u}
.param sample_11={start_11 + cpd_total*(vdd - 1.05)/ipd}
.param start_12={sample_11 + 70u}
.param sample_12={start_12 + cpd_total*(vdd - 0.95)/ipd}
.param stop_time={sample_12 + 30u}
.csparam stop_time={stop_time}

* controls through standard-cell buffers
vrst_pd_b rst_pd_b_drive 0 pwl(
+ 0 0
+ {start_0} 0 {start_0+2n} {vdd}
+ {sample_0+20u} {vdd} {sample_0+20u+2n} 0
+ {start_1} 0 {start_1+2n} {vdd}
+ {sample_1+20u} {vdd} {sample_1+20u+2n} 0
+ {start_2} 0 {start_2+2n} {vdd}
+ {sample_2+20u} {vdd} {sample_2+20u+2n} 0
+ {start_3} 0 {start_3+2n} {vdd}
+ {sample_3+20u} {vdd} {sample_3+20u+2n} 0
+ {start_4} 0 {start_4+2n} {vdd}
+ {sample_4+20u} {vdd} {sample_4+20u+2n} 0
+ {start_5} 0 {start_5+2n} {vdd}
+ {sample_5+20u} {vdd} {sample_5+20u+2n} 0
+ {start_6} 0 {start_6+2n} {vdd}
+ {sample_6+20u} {vdd} {sample_6+20u+2n} 0
+ {start_7} 0 {start_7+2n} {vdd}
+ {sample_7+20u} {vdd} {sample_7+20u+2n} 0
+ {start_8} 0 {start_8+2n} {vdd}
+ {sample_8+20u} {vdd} {sample_8+20u+2n} 0
+ {start_9} 0 {start_9+2n} {vdd}
+ {sample_9+20u} {vdd} {sample_9+20u+2n} 0
+ {start_10} 0 {start_10+2n} {vdd}
+ {sample_10+20u} {vdd} {sample_10+20u+2n} 0
+ {start_11} 0 {start_11+2n} {vdd}
+ {sample_11+20u} {vdd} {sample_11+20u+2n} 0
+ {start_12} 0 {start_12+2n} {vdd}
+ {sample_12+20u} {vdd} {sample_12+20u+2n} 0
+ )
xbuffer_rst_pd_b rst_pd_b_drive vss vss vdd vdd rst_pd_b sky130_fd_sc_hd__buf_2
vrst_hold rst_hold_drive 0 pwl(
+ 0 0
+ {sample_0-30u} 0 {sample_0-30u+2n} {vdd}
+ {sample_0-10u} {vdd} {sample_0-10u+2n} 0
+ {sample_1-30u} 0 {sample_1-30u+2n} {vdd}
+ {sample_1-10u} {vdd} {sample_1-10u+2n} 0
+ {sample_2-30u} 0 {sample_2-30u+2n} {vdd}
+ {sample_2-10u} {vdd} {sample_2-10u+2n} 0
+ {sample_3-30u} 0 {sample_3-30u+2n} {vdd}
+ {sample_3-10u} {vdd} {sample_3-10u+2n} 0
+ {sample_4-30u} 0 {sample_4-30u+2n} {vdd}
+ {sample_4-10u} {vdd} {sample_4-10u+2n} 0
+ {sample_5-30u} 0 {sample_5-30u+2n} {vdd}
+ {sample_5-10u} {vdd} {sample_5-10u+2n} 0
+ {sample_6-30u} 0 {sample_6-30u+2n} {vdd}
+ {sample_6-10u} {vdd} {sample_6-10u+2n} 0
+ {sample_7-30u} 0 {sample_7-30u+2n} {vdd}
+ {sample_7-10u} {vdd} {sample_7-10u+2n} 0
+ {sample_8-30u} 0 {sample_8-30u+2n} {vdd}
+ {sample_8-10u} {vdd} {sample_8-10u+2n} 0
+ {sample_9-30u} 0 {sample_9-30u+2n} {vdd}
+ {sample_9-10u} {vdd} {sample_9-10u+2n} 0
+ {sample_10-30u} 0 {sample_10-30u+2n} {vdd}
+ {sample_10-10u} {vdd} {sample_10-10u+2n} 0
+ {sample_11-30u} 0 {sample_11-30u+2n} {vdd}
+ {sample_11-10u} {vdd} {sample_11-10u+2n} 0
+ {sample_12-30u} 0 {sample_12-30u+2n} {vdd}
+ {sample_12-10u} {vdd} {sample_12-10u+2n} 0
+ )
xbuffer_rst_hold rst_hold_drive vss vss vdd vdd rst_hold sky130_fd_sc_hd__buf_2
vsample sample_drive 0 pwl(
+ 0 0
+ {sample_0} 0 {sample_0+2n} {vdd}
+ {sample_0+10u} {vdd} {sample_0+10u+2n} 0
+ {sample_1} 0 {sample_1+2n} {vdd}
+ {sample_1+10u} {vdd} {sample_1+10u+2n} 0
+ {sample_2} 0 {sample_2+2n} {vdd}
+ {sample_2+10u} {vdd} {sample_2+10u+2n} 0
+ {sample_3} 0 {sample_3+2n} {vdd}
+ {sample_3+10u} {vdd} {sample_3+10u+2n} 0
+ {sample_4} 0 {sample_4+2n} {vdd}
+ {sample_4+10u} {vdd} {sample_4+10u+2n} 0
+ {sample_5} 0 {sample_5+2n} {vdd}
+ {sample_5+10u} {vdd} {sample_5+10u+2n} 0
+ {sample_6} 0 {sample_6+2n} {vdd}
+ {sample_6+10u} {vdd} {sample_6+10u+2n} 0
+ {sample_7} 0 {sample_7+2n} {vdd}
+ {sample_7+10u} {vdd} {sample_7+10u+2n} 0
+ {sample_8} 0 {sample_8+2n} {vdd}
+ {sample_8+10u} {vdd} {sample_8+10u+2n} 0
+ {sample_9} 0 {sample_9+2n} {vdd}
+ {sample_9+10u} {vdd} {sample_9+10u+2n} 0
+ {sample_10} 0 {sample_10+2n} {vdd}
+ {sample_10+10u} {vdd} {sample_10+10u+2n} 0
+ {sample_11} 0 {sample_11+2n} {vdd}
+ {sample_11+10u} {vdd} {sample_11+10u+2n} 0
+ {sample_12} 0 {sample_12+2n} {vdd}
+ {sample_12+10u} {vdd} {sample_12+10u+2n} 0
+ )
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
save v(pd) v(xchannel.hold) v(sample_drive) v(rst_pd_b_drive)
tran 100n $&stop_time 0 5u

let vpd = vector(13)
let vhold = vector(13)
let k = 0
repeat 13
  let edge = k + 1
  let vpd_now = 99
  let vhold_now = 99
  meas tran vpd_now find v(pd) when v(sample_drive)=0.1 rise=$&edge
  meas tran vhold_now find v(xchannel.hold) when v(rst_pd_b_drive)=0.1 fall=$&edge
  let vpd[k] = vpd_now
  let vhold[k] = vhold_now
  let k = k + 1
end

* a plot of its own, so the 13 values are not written against the time scale
setplot new
let vpd = tran1.vpd
let vhold = tran1.vhold
set wr_singlescale
set wr_vecnames
wrdata linearity.txt vpd vhold
.endc
.end

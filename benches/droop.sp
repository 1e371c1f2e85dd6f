* Droop of the held value over 1 ms near both ends of the held span, and while the next photodiode saturates
.include spice/channel.spice
.include benches/fixture.spice

.option reltol=1e-4
* ngspice's default gmin of 1 pS across each of the three junctions on hold leaks eight to thirty
* times more than the devices do at 70 C, so it is set far below their leakage here.
.option gmin=1e-15

vsupply vdd 0 {vdd}
vground vss 0 0

* bias
xbias vbn vbp vcn vcp vdd vss bias_gen

* frame plan
* Each frame integrates, resets the hold for two ticks, idles for one, samples for one, idles for
* one and resets the photodiode for 108. The first frame samples the photodiode at 0.35 V and the
* second at 1.55 V, and the hold node floats through each long photodiode reset. The third frame
* integrates at 6 nA with no hold reset and no sample, so pd saturates below ground while the
* hold keeps the second frame's value.
.param tick=10u
.param edge=2n
.param lead=100u
.param integration=2.2m
.param frame={integration + 110*tick}
.param cpd=8p
.param cpd_total={cpd + 0.1p + 32f}
.param current_saturated=6n
.param step_time={lead + frame - 2*tick}
.param third={lead + 2*frame}
.param stop_time={third + cpd_total*vdd/current_saturated + 1.8m}
.csparam tick={tick}
.csparam lead={lead}
.csparam integration={integration}
.csparam frame={frame}
.csparam third={third}
.csparam stop_time={stop_time}

* photodiode
* The current steps inside the photodiode reset that ends each of the first two frames.
.param current_bottom={cpd_total*(vdd - 0.35)/integration}
.param current_top={cpd_total*(vdd - 1.55)/integration}
ipd pd vss pwl(0 {current_bottom} {step_time} {current_bottom} {step_time + 1u} {current_top}
+ {step_time + frame} {current_top} {step_time + frame + 1u} {current_saturated})
xphotodiode pd vss photodiode

* controls through standard-cell buffers
vrst_pd_b rst_pd_b_drive 0 pwl(0 0 {lead} 0 {lead + edge} {vdd}
+ {lead + integration + 2*tick} {vdd} {lead + integration + 2*tick + edge} 0
+ {lead + frame} 0 {lead + frame + edge} {vdd}
+ {lead + frame + integration + 2*tick} {vdd} {lead + frame + integration + 2*tick + edge} 0
+ {third} 0 {third + edge} {vdd})
vrst_hold rst_hold_drive 0 pwl(0 0
+ {lead + integration - 3*tick} 0 {lead + integration - 3*tick + edge} {vdd}
+ {lead + integration - tick} {vdd} {lead + integration - tick + edge} 0
+ {lead + frame + integration - 3*tick} 0 {lead + frame + integration - 3*tick + edge} {vdd}
+ {lead + frame + integration - tick} {vdd} {lead + frame + integration - tick + edge} 0)
vsample sample_drive 0 pwl(0 0
+ {lead + integration} 0 {lead + integration + edge} {vdd}
+ {lead + integration + tick} {vdd} {lead + integration + tick + edge} 0
+ {lead + frame + integration} 0 {lead + frame + integration + edge} {vdd}
+ {lead + frame + integration + tick} {vdd} {lead + frame + integration + tick + edge} 0)
xbuffer_rst_pd_b rst_pd_b_drive vss vss vdd vdd rst_pd_b sky130_fd_sc_hd__buf_2
xbuffer_rst_hold rst_hold_drive vss vss vdd vdd rst_hold sky130_fd_sc_hd__buf_2
xbuffer_sample sample_drive vss vss vdd vdd sample sky130_fd_sc_hd__buf_2

* comparator threshold through its source resistance
vthreshold threshold vss 0.25
rthreshold threshold vcmp 10k

xchannel pd out sat rst_pd_b rst_hold sample vdd vcmp vbn vbp vcn vcp vdd vss channel

* loads
xload out vdd vss stimulator
xsat_load sat vss vss vdd vdd sat_load sky130_fd_sc_hd__inv_1

.control
save v(xchannel.hold) v(pd)
tran 100n $&stop_time 0 5u

* held value from the start of the photodiode reset, 10 us after the sample opens, to 1 ms later
let vstart = 99*unitvec(2)
let vend = 99*unitvec(2)
foreach k 0 1
  let begin = lead + $k*frame + integration + 2*tick
  let finish = begin + 1m
  meas tran vstart_$k find v(xchannel.hold) at=$&begin
  meas tran vend_$k find v(xchannel.hold) at=$&finish
  let vstart[$k] = vstart_$k
  let vend[$k] = vend_$k
end

* held value over 1 ms from 0.5 ms after pd falls through ground in the third frame
meas tran pd_zero when v(pd)=0 fall=1 from=$&third
let begin = pd_zero + 0.5m
let finish = begin + 1m
meas tran vstart_saturated find v(xchannel.hold) at=$&begin
meas tran vend_saturated find v(xchannel.hold) at=$&finish
meas tran pd_lowest min v(pd) from=$&begin to=$&finish

* plots of their own, so the values are not written against the time scale
set wr_singlescale
set wr_vecnames
setplot new
let vstart = tran1.vstart
let vend = tran1.vend
wrdata droop.txt vstart vend
setplot new
let vstart = tran1.vstart_saturated
let vend = tran1.vend_saturated
let pd_lowest = tran1.pd_lowest
wrdata droop_saturated.txt vstart vend pd_lowest

* held value over each measured millisecond, from the sample at or before its start
setplot tran1
foreach k 0 1
  let begin = lead + $k*frame + integration + 2*tick
  let first = 0
  while time[first + 1] le begin
    let first = first + 1
  end
  let last = first
  while time[last] lt begin + 1m
    let last = last + 1
  end
  let elapsed_$k = time[first,last] - begin
  let vhold_$k = v(xchannel.hold)[first,last]
end
setplot new
let elapsed = tran1.elapsed_0
let vhold = tran1.vhold_0
wrdata droop_low.txt elapsed vhold
setplot new
let elapsed = tran1.elapsed_1
let vhold = tran1.vhold_1
wrdata droop_high.txt elapsed vhold
.endc
.end

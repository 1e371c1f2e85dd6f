* Droop of the held value over 1 ms near both ends of the held span
.include spice/channel.spice
.include benches/fixture.spice

.option reltol=1e-4

vsupply vdd 0 {vdd}
vground vss 0 0

* bias
xbias vbn vbp vcn vcp vdd vss bias_gen

* frame plan
* Each frame integrates, resets the hold for two ticks, idles for one, samples for one, idles for
* one and resets the photodiode for 108. The first frame samples the photodiode at 0.35 V and the
* second at 1.55 V, and the hold node floats through each long photodiode reset.
.param tick=10u
.param edge=2n
.param lead=100u
.param integration=2.2m
.param frame={integration + 110*tick}
.param cpd=8p
.param cpd_total={cpd + 32f}
.param step_time={lead + frame - 2*tick}
.csparam tick={tick}
.csparam lead={lead}
.csparam integration={integration}
.csparam frame={frame}

* photodiode
* The current steps inside the photodiode reset that ends the first frame.
.param current_bottom={cpd_total*(vdd - 0.35)/integration}
.param current_top={cpd_total*(vdd - 1.55)/integration}
ipd pd vss pwl(0 {current_bottom} {step_time} {current_bottom} {step_time + 1u} {current_top})
cpd pd vss {cpd}

* controls through standard-cell buffers
vrst_pd_b rst_pd_b_drive 0 pulse(0 {vdd} {lead} {edge} {edge} {integration + 2*tick} {frame})
vrst_hold rst_hold_drive 0 pulse(0 {vdd} {lead + integration - 3*tick} {edge} {edge} {2*tick} {frame})
vsample sample_drive 0 pulse(0 {vdd} {lead + integration} {edge} {edge} {tick} {frame})
xbuffer_rst_pd_b rst_pd_b_drive vss vss vdd vdd rst_pd_b sky130_fd_sc_hd__buf_2
xbuffer_rst_hold rst_hold_drive vss vss vdd vdd rst_hold sky130_fd_sc_hd__buf_2
xbuffer_sample sample_drive vss vss vdd vdd sample sky130_fd_sc_hd__buf_2

* comparator threshold through its source resistance
vthreshold threshold vss 0.25
rthreshold threshold vcmp 10k

xchannel pd out sat rst_pd_b rst_hold sample vcmp vbn vbp vcn vcp vdd vss channel

* loads
xload out vdd vss stimulator
xsat_load sat vss vss vdd vdd sat_load sky130_fd_sc_hd__inv_1

.control
save v(xchannel.hold)
let stop_time = lead + 2*frame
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

* a plot of its own, so the two values are not written against the time scale
setplot new
let vstart = tran1.vstart
let vend = tran1.vend
set wr_singlescale
set wr_vecnames
wrdata droop.txt vstart vend
.endc
.end

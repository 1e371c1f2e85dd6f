* Held value against photodiode voltage at 13 levels in one transient
.include spice/pd_reset.spice
.include spice/sample_core.spice
.include spice/sf_buffer.spice
.include spice/comparator.spice
.include spice/comparator_stages.spice
.include spice/bias_gen.spice
.include benches/fixture.spice

* At reltol=1e-4 the solver can ring on the sample line through a whole sample, which moves that
* frame's held value by up to 0.5 mV. From 1e-5 down the held values agree within a few uV.
.option reltol=1e-5

vsupply vdd 0 {vdd}
vground vss 0 0

* bias
xbias vbn vbp vcn vcp vdd vss bias_gen

* frame plan
* Each frame integrates, resets the hold for two ticks, idles for one, samples for one, idles for
* one and resets the photodiode for five. The integration time is the same in every frame, and
* 2.2 ms keeps the brightest level within the photodiode's 6 nA at 1.98 V.
.param tick=10u
.param edge=2n
.param lead=100u
.param integration=2.2m
.param frame={integration + 7*tick}
.param cpd=8p
.param cpd_total={cpd + 32f}
.csparam tick={tick}
.csparam lead={lead}
.csparam integration={integration}
.csparam frame={frame}
.csparam cpd_total={cpd_total}
.csparam supply={vdd}

* photodiode
* The control section gives ipd its PWL, one current a frame.
ipd pd vss 0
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

* channel
* The core sits at the top level, so this deck also serves the drawn core's own sign-off. hold
* carries the core's extracted wiring, and pd and out keep the estimates of their runs to the
* photodiode pad and the stimulator.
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

.control
* The levels alternate between the ends of the span, so a drift over the run shows up as
* deviation instead of folding into the fitted gain.
compose level values 0.35 1.55 0.45 1.45 0.55 1.35 0.65 1.25 0.75 1.15 0.85 1.05 0.95
let count = length(level)

* photocurrent steps
* Each frame's current starts 20 us before its integration, while the photodiode is still in reset.
let current = cpd_total*(supply - level)/integration
let steps = vector(4*count)
let k = 0
while k < count
  let begin = lead + k*frame - 2*tick
  let steps[4*k] = begin
  let steps[4*k + 1] = current[k]
  let steps[4*k + 2] = begin + frame - 1u
  let steps[4*k + 3] = current[k]
  let k = k + 1
end
alter @ipd[pwl] = steps

save v(pd) v(hold)
let stop_time = lead + count*frame
tran 100n $&stop_time 0 5u

* photodiode as the sample closes, hold node as the photodiode reset starts
let vpd = 99*unitvec(count)
let vhold = 99*unitvec(count)
let k = 0
while k < count
  let closing = lead + k*frame + integration
  let settled = closing + 2*tick
  meas tran vpd_$&k find v(pd) at=$&closing
  meas tran vhold_$&k find v(hold) at=$&settled
  let vpd[k] = vpd_$&k
  let vhold[k] = vhold_$&k
  let k = k + 1
end

* a plot of its own, so the values are not written against the time scale
setplot new
let vpd = tran1.vpd
let vhold = tran1.vhold
set wr_singlescale
set wr_vecnames
wrdata linearity.txt vpd vhold
.endc
.end

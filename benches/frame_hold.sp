* Held value over a whole 50 ms frame at both ends of the span, with the next integration saturated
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
* Two frames sample the photodiode at 0.35 V and then at 1.55 V. Each value is held for the
* 50 ms frame up to the next hold reset, and the next frame's integration, 20 ms at code 16,
* runs saturated at 6 nA in the last part of the hold. That integration is cut short at the hold
* reset, and the second frame starts afresh.
.param tick=10u
.param edge=2n
.param lead=100u
.param integration=2.5m
.param period=50m
.param longest=20m
.param cpd=8p
.param cpd_total={cpd + 0.1p + 32f}
.param current_saturated=6n
.param current_bottom={cpd_total*(vdd - 0.35)/integration}
.param current_top={cpd_total*(vdd - 1.55)/integration}
.param open_0={lead + integration + tick}
.param reset_0={open_0 + period}
.param start_1={reset_0 + 5*tick}
.param open_1={start_1 + integration + tick}
.param reset_1={open_1 + period}
.param stop_time={reset_1 + 3*tick}
.csparam tick={tick}
.csparam open_0={open_0}
.csparam reset_0={reset_0}
.csparam open_1={open_1}
.csparam reset_1={reset_1}
.csparam stop_time={stop_time}

* photodiode
ipd pd vss pwl(0 {current_bottom}
+ {reset_0 + 3*tick - longest} {current_bottom} {reset_0 + 3*tick - longest + 1n} {current_saturated}
+ {reset_0 + 2*tick} {current_saturated} {reset_0 + 2*tick + 1n} {current_top}
+ {reset_1 + 3*tick - longest} {current_top} {reset_1 + 3*tick - longest + 1n} {current_saturated})
xphotodiode pd vss photodiode

* controls through standard-cell buffers
vrst_pd_b rst_pd_b_drive 0 pwl(0 0 {lead} 0 {lead + edge} {vdd}
+ {open_0 + tick} {vdd} {open_0 + tick + edge} 0
+ {reset_0 + 3*tick - longest} 0 {reset_0 + 3*tick - longest + edge} {vdd}
+ {reset_0 + 2*tick} {vdd} {reset_0 + 2*tick + edge} 0
+ {start_1} 0 {start_1 + edge} {vdd}
+ {open_1 + tick} {vdd} {open_1 + tick + edge} 0
+ {reset_1 + 3*tick - longest} 0 {reset_1 + 3*tick - longest + edge} {vdd})
vrst_hold rst_hold_drive 0 pwl(0 0
+ {open_0 - 4*tick} 0 {open_0 - 4*tick + edge} {vdd}
+ {open_0 - 2*tick} {vdd} {open_0 - 2*tick + edge} 0
+ {reset_0} 0 {reset_0 + edge} {vdd}
+ {reset_0 + 2*tick} {vdd} {reset_0 + 2*tick + edge} 0
+ {open_1 - 4*tick} 0 {open_1 - 4*tick + edge} {vdd}
+ {open_1 - 2*tick} {vdd} {open_1 - 2*tick + edge} 0
+ {reset_1} 0 {reset_1 + edge} {vdd})
vsample sample_drive 0 pwl(0 0
+ {open_0 - tick} 0 {open_0 - tick + edge} {vdd}
+ {open_0} {vdd} {open_0 + edge} 0
+ {open_1 - tick} 0 {open_1 - tick + edge} {vdd}
+ {open_1} {vdd} {open_1 + edge} 0)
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
* The step limit opens to 50 us, because the only fast events are the control edges, which the
* sources' breakpoints already resolve.
tran 100n $&stop_time 0 50u

* held value from one tick after the sample opens to the next hold reset
let vstart = 99*unitvec(2)
let vend = 99*unitvec(2)
let pd_lowest = 99*unitvec(2)
foreach k 0 1
  let begin = open_$k + tick
  let finish = reset_$k - 1n
  meas tran vstart_$k find v(xchannel.hold) at=$&begin
  meas tran vend_$k find v(xchannel.hold) at=$&finish
  meas tran pd_lowest_$k min v(pd) from=$&begin to=$&finish
  let vstart[$k] = vstart_$k
  let vend[$k] = vend_$k
  let pd_lowest[$k] = pd_lowest_$k
end
let timepoints = length(time)
echo "timepoints = $&timepoints"
rusage all

set wr_singlescale
set wr_vecnames
setplot new
let vstart = tran1.vstart
let vend = tran1.vend
let pd_lowest = tran1.pd_lowest
wrdata frame_hold.txt vstart vend pd_lowest
.endc
.end

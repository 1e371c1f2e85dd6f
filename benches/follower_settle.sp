* Follower settling: out after the hold steps from the dark level to each end of the span
.include spice/bias_gen.spice
.include spice/comparator_stages.spice
.include spice/comparator.spice
.include benches/fixture.spice

* The band is 1 mV on about 1 V, so the default reltol would be as wide as the band itself.
.option reltol=1e-5

vsupply vdd 0 {vdd}
vground vss 0 0

* bias, with the channel's vbn wiring
xbias vbn vbp vcn vcp vdd vss bias_gen
cwire_vbn vbn vss 20f

* hold
* The hold reset leaves the hold 0.27 to 0.44 mV below the supply at the three corners, well inside
* the band, so the dark level is taken as vdd. The sample opens at 100 us and the hold falls to its
* held value in 100 ns, the edge of a switch that settles in a few tens of ns. The control section
* sets the level.
.param opening=100u
.param edge=100n
.param held_bottom={0.8*0.35 + 0.2*vdd}
.param held_top={0.8*1.55 + 0.2*vdd}
.param stop_time={opening + 3m}
.csparam opening={opening}
.csparam edge={edge}
.csparam dark={vdd}
.csparam held_bottom={held_bottom}
.csparam held_top={held_top}
.csparam stop_time={stop_time}
vhold hold vss pwl(0 {vdd} {opening} {vdd} {opening + edge} {held_bottom})

* follower
xfollower hold out vbn vdd vss sf_buffer

* loads: the stimulator, out's estimated wiring and one comparator input
xstimulator out vdd vss stimulator
cwire_out out vss 40f
ven en vss {vdd}
vthreshold threshold vss 0
rthreshold threshold vcmp 10k
xcomparator vcmp out sat en vbn vbp vcn vcp vdd vss comparator
xsat_load sat vss vss vdd vdd sat_load sky130_fd_sc_hd__inv_1

.control
save v(out) v(hold)
set wr_singlescale
set wr_vecnames

* saturation threshold
* In the channel vcmp is the replica's output for vref, which is out with the hold at the bottom
* of the span. The bottom case therefore settles onto the comparator's trip point, as a
* photodiode at the saturation level does.
let level = vector(2)
let level[0] = 0
let level[1] = held_bottom
alter @vhold[pwl] = level
op
let threshold = v(out)
alter vthreshold dc = $&threshold

* one step to each end of the span
* out settles in about 2 us, so the step is held to 0.1 us. From 0.6 ms after the step to the
* end of the run, 3 ms after it, out stays within 1.2 uV of its last value at every corner, so the
* last sample is its final value.
foreach case bottom top
    let steps = vector(6)
    let steps[0] = 0
    let steps[1] = dark
    let steps[2] = opening
    let steps[3] = dark
    let steps[4] = opening + edge
    let steps[5] = held_{$case}
    alter @vhold[pwl] = steps
    tran 0.1u $&stop_time 0 0.1u
    wrdata settle_{$case}.txt v(out) v(hold)
end

setplot new
let opening_time = opening
wrdata sample_opening.txt opening_time
.endc
.end

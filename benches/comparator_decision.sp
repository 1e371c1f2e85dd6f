* Comparator decision time: sat after out steps to 5 mV either side of vcmp, at both thresholds
.include spice/bias_gen.spice
.include spice/ref_buffer.spice
* The comparator's schematic holds one comparator_stages instance. signoff drops the deck's own
* copy of every cell that a configuration lists, so these two lines serve plain ngspice runs and
* configurations that leave the leaf out.
.include spice/comparator_stages.spice
.include spice/comparator.spice
.include benches/fixture.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* bias
xbias vbn vbp vcn vcp vdd vss bias_gen

* controls through standard-cell buffers
ven_drive en_drive 0 {vdd}
vselect_drive select_drive 0 0
xbuffer_en en_drive vss vss vdd vdd en sky130_fd_sc_hd__buf_2
xbuffer_ref_sel select_drive vss vss vdd vdd ref_sel sky130_fd_sc_hd__buf_2

* thresholds through their source resistance, as in the whole-circuit benches
vref_source vref_source 0 {0.8*0.35 + 0.2*vdd}
vref_half_source vref_half_source 0 {vdd - 0.48}
rref vref_source vref 10k
rref_half vref_half_source vref_half 10k
xreference vref vref_half ref_sel en vcmp vbn vdd vss ref_buffer
cwire_vcmp vcmp vss 20f

* step plan
* Each case starts from an operating point at the start level and steps once, then runs 1.1 ms.
.param step_time=0.1m
.param edge=10n
.param stop={step_time + 1.1m}
.csparam supply={vdd}
.csparam step_time={step_time}
.csparam edge={edge}
.csparam stop={stop}

* start levels
* The largest steps the channel gives. With its hold at the supply (dark, or just reset) the
* follower's out sits 0.454, 0.477 and 0.499 V below vdd at ff_hot, tt and ss_cold, and with a
* saturated hold at 0.05 V it sits at 46, 28 and 17 mV (sf_buffer into the stimulator input,
* operating points). We start a little beyond both.
.param dark_start={vdd - 0.45}
.param saturated_start=0.015
.csparam dark_start={dark_start}
.csparam saturated_start={saturated_start}

* channel output
* A step source stands in for the follower, through its small-signal output resistance (the
* 100 kohm string and the native's 1/gm, 99 to 123 kohm over the corners).
.param rsource=110k
vstep step 0 pwl(0 {dark_start} 1 {dark_start})
rstep step out {rsource}
xstimulator out vdd vss stimulator
cwire_out out vss 40f

* comparator and its receiving cell
xcomparator vcmp out sat en vbn vbp vcn vcp vdd vss comparator
xload sat vss vss vdd vdd load_out sky130_fd_sc_hd__inv_1

.control
save v(vdd) v(vcmp) v(out) v(sat)
set wr_singlescale
set wr_vecnames

foreach threshold sat half
    strcmp other "$threshold" "sat"
    if $other = 0
        alter vselect_drive dc = 0
    else
        alter vselect_drive dc = $&supply
    end

    * settled threshold, read before the steps
    alter @vstep[pwl] = [ 0 $&dark_start 1 $&dark_start ]
    op
    let common = v(vcmp)
    let step = step_time
    wrdata comparator_decision_{$threshold}_ref.txt common step
    set common = "$&common"

    * From the dark level down to 5 mV below vcmp (sat must end high), and from the saturated
    * level up to 5 mV above it (sat must end low).
    foreach side high low
        strcmp other "$side" "high"
        if $other = 0
            let start = dark_start
            let target = $common - 5m
        else
            let start = saturated_start
            let target = $common + 5m
        end
        let edge_end = step_time + edge
        alter @vstep[pwl] = [ 0 $&start $&step_time $&start $&edge_end $&target ]
        tran 1u $&stop 0 1u
        let sat = v(sat)
        let out = v(out)
        let vcmp = v(vcmp)
        wrdata comparator_decision_{$threshold}_{$side}.txt sat out vcmp
    end
end
.endc
.end

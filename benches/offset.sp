* Comparator offset around the saturation threshold, or around the half-span threshold as the replica gives it
.param vref=0.2
.param rsource=10k
.param half_span=0
.csparam half_span={half_span}

* supply and bias
vdd vdd 0 {vdd}
xbias vbn vbp vcn vcp vdd 0 bias_gen

* inputs through the source impedance of the follower outputs
vsweep sweep 0 {vref}
rsweep sweep inp {rsource}
vthreshold threshold 0 {vref}
rthreshold threshold inn {rsource}
cinp inp 0 20f
cinn inn 0 20f

xdut inp inn out vdd vbn vbp vcn vcp vdd 0 comparator_stages

* one standard-cell input as the load
xload out 0 0 vdd vdd load_out sky130_fd_sc_hd__inv_1

* half-span common mode
* The replica follower with vref_half selected, its threshold through its source resistance as in
* the whole-circuit benches. It sets the common mode only where half_span is 1.
vref_half_source vref_half_source 0 {vdd - 0.48}
rref_half vref_half_source vref_half 10k
xreplica 0 vref_half vdd vdd replica vbn vdd 0 ref_buffer

.control
save v(sweep) v(threshold) v(inp) v(inn) v(out) v(vdd) v(replica)

op

* the replica's common mode, for the half-span row
if half_span > 0
    let common = v(replica)
    alter vthreshold dc = $&common
    alter vsweep dc = $&common
    op
end

* coarse sweep to place the fine one
* We sweep in two steps because every DC point of this high-gain chain falls back to gmin
* stepping under the HSPICE compatibility mode, which makes one fine sweep over the whole
* mismatch range too slow.
let start = v(threshold) - 25m
let stop = v(threshold) + 25m
dc vsweep $&start $&stop 0.5m
let half = v(vdd)[0] / 2
meas dc sweep_centre find v(sweep) when v(out)=$&half
let low = sweep_centre - 1m
let high = sweep_centre + 1m

* fine sweep
dc vsweep $&low $&high 10u
let vdiff = v(inp) - v(inn)
let vout = v(out)
let vref = v(inn)
set wr_singlescale
set wr_vecnames
wrdata offset.txt vdiff vout
wrdata offset_ref.txt vref
.endc
.end

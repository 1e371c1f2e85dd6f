* Comparator offset around the saturation threshold, or around the half-span threshold as the replica gives it
.param vref=0.2
.param rsource=10k
.param half_span=0
.csparam half_span={half_span}

* supply and bias
vdd vdd 0 {vdd}
xbias vbn vbp vcn vcp vdd 0 bias_gen

* inputs through 10 kohm source resistors
* The swept input is a centre plus a width times a triangle from -1 to 1 and back, so the control
* section sets an operating point (no width) or a ramp about any centre by altering two sources.
vcentre centre 0 {vref}
vwidth width 0 0
vshape shape 0 pwl(0 -1 1m -1 21m 1 41m -1)
bsweep sweep 0 v = v(centre) + v(width) * v(shape)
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
let half = v(vdd) / 2
set half = "$&half"

* the replica's common mode, for the half-span row
if half_span > 0
    let common = v(replica)
    alter vthreshold dc = $&common
    alter vcentre dc = $&common
    op
end

* Each sweep is a triangle in a transient, and the post script averages the rising and falling
* trips of the slow one. A DC sweep would be the natural bench, but under the HSPICE compatibility
* mode ngspice solves every DC point from scratch, and at ss_cold some points then land on a false
* state of the comparator. A transient follows the circuit from one step to the next instead.

* fast triangle over 50 mV (2.5 mV/ms) to place the slow one
alter vwidth dc = 25m
tran 20u 41m 0 20u
meas tran sweep_rising find v(sweep) when v(out)=$half cross=1
meas tran sweep_falling find v(sweep) when v(out)=$half cross=2
let centre = (sweep_rising + sweep_falling) / 2
alter vcentre dc = $&centre

* slow triangle over 4 mV (0.2 mV/ms)
alter vwidth dc = 2m
tran 20u 41m 0 20u
let vdiff = v(inp) - v(inn)
let vout = v(out)
let vref = v(inn)
set wr_singlescale
set wr_vecnames
wrdata offset.txt vdiff vout
wrdata offset_ref.txt vref
.endc
.end

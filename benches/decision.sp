* Decision path: trip of the held value against each threshold, through the follower, replica and comparator
.include benches/fixture.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* bias
xbias vbn vbp vcn vcp vdd vss bias_gen

* thresholds through their source resistance, as in the whole-circuit benches
vref_source vref_source 0 {0.8*0.35 + 0.2*vdd}
vref_half_source vref_half_source 0 {vdd - 0.48}
rref vref_source vref 10k
rref_half vref_half_source vref_half 10k
vselect ref_sel 0 0
xreference vref vref_half ref_sel vdd vcmp vbn vdd vss ref_buffer

* held value
* The held value is a centre plus a width times a triangle from -1 to 1 and back, so the control
* section sets an operating point (no width) or a ramp about any centre by altering two sources.
* It reaches the hold node through 10 kohm onto the 2 pF hold capacitor.
vcentre centre 0 {0.8*0.35 + 0.2*vdd}
vwidth width 0 0
vshape shape 0 pwl(0 -1 1m -1 21m 1 41m -1)
bheld held 0 v = v(centre) + v(width) * v(shape)
rheld held hold 10k
chold hold vss 2p

* one channel's decision path
xfollower hold out vbn vdd vss sf_buffer
xstimulator out vdd vss stimulator
xcomparator vcmp out sat vdd vbn vbp vcn vcp vdd vss comparator
xload sat vss vss vdd vdd load_out sky130_fd_sc_hd__inv_1

* estimated wiring, as in the channel
cwire_out out vss 40f
cwire_vcmp vcmp vss 20f

.control
save v(vdd) v(held) v(out) v(vcmp) v(sat) v(vref_source) v(vref_half_source)
set wr_singlescale
set wr_vecnames

op
let value = v(vdd)
set supply = "$&value"
let value = v(vdd) / 2
set level = "$&value"
let value = v(vref_source)
set threshold_sat = "$&value"
let value = v(vref_half_source)
set threshold_half = "$&value"

* Each threshold: the held value at the threshold, a triangle over 600 mV (30 mV/ms) to place the
* slow one, and the slow triangle over 4 mV (0.2 mV/ms), whose rising and falling trips the post
* script averages.
* A DC sweep would be the natural bench, but under the HSPICE compatibility mode ngspice solves
* every DC point from scratch, and at ss_cold some points then land on a false state
* of the comparator. A transient follows the circuit from one step to the next instead.
foreach name sat half
    strcmp other "$name" "sat"
    if $other = 0
        alter vselect dc = 0
        set threshold = "$threshold_sat"
    else
        alter vselect dc = $supply
        set threshold = "$threshold_half"
    end
    alter vcentre dc = $threshold
    alter vwidth dc = 0
    op
    let threshold = v(held)
    let common = v(vcmp)
    let output = v(out)
    wrdata decision_{$name}_ref.txt threshold common output

    * fast triangle
    alter vwidth dc = 300m
    tran 20u 41m 0 20u
    meas tran held_rising find v(held) when v(sat)=$level cross=1
    meas tran held_falling find v(held) when v(sat)=$level cross=2
    let centre = (held_rising + held_falling) / 2
    alter vcentre dc = $&centre

    * slow triangle
    alter vwidth dc = 2m
    tran 20u 41m 0 20u
    let held = v(held)
    let sat = v(sat)
    let out = v(out)
    let vcmp = v(vcmp)
    wrdata decision_{$name}.txt held sat out vcmp
end
.endc
.end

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
* The swept source stands for the held value. It reaches the hold node through 10 kohm onto the
* 2 pF hold capacitor, so only the follower gate's leakage drops across the resistor.
vheld held 0 {0.8*0.35 + 0.2*vdd}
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

* Each threshold: the held value at the threshold, a coarse sweep to place the fine one, and the
* fine sweep. We sweep in two steps because every DC point of the comparator falls back to gmin
* stepping, which makes one fine sweep over the whole mismatch range too slow.
foreach name sat half
    strcmp other "$name" "sat"
    if $other = 0
        alter vselect dc = 0
        set threshold = "$threshold_sat"
    else
        alter vselect dc = $supply
        set threshold = "$threshold_half"
    end
    alter vheld dc = $threshold
    op
    let threshold = v(held)
    let common = v(vcmp)
    let output = v(out)
    wrdata decision_{$name}_ref.txt threshold common output

    let start = v(held) - 300m
    let stop = v(held) + 300m
    dc vheld $&start $&stop 4m
    meas dc held_centre find v(held) when v(sat)=$level
    let low = held_centre - 3m
    let high = held_centre + 3m
    dc vheld $&low $&high 20u
    let held = v(held)
    let sat = v(sat)
    let out = v(out)
    let vcmp = v(vcmp)
    wrdata decision_{$name}.txt held sat out vcmp
end
.endc
.end

* Low-power wake-up: comparator decisions and the threshold vcmp after cmp_en rises
.include benches/fixture.spice

* Through the idle part of the frame vcmp and the comparators' inner nodes float on leakage alone,
* which ngspice's default gmin (1 pS across every junction) would outweigh, so the deck runs 1e-15 S.
.option gmin=1e-15

vsupply vdd 0 {vdd}
vground vss 0 0

* bias and its wiring across the array
xbias vbn vbp vcn vcp vdd vss bias_gen
cwire_vbn vbn vss 340f
cwire_vbp vbp vss 340f
cwire_vcn vcn vss 340f
cwire_vcp vcp vss 340f

* thresholds through their source resistance, as in the whole-circuit benches
vref_source vref_source 0 {0.8*0.35 + 0.2*vdd}
vref_half_source vref_half_source 0 {vdd - 0.48}
rref vref_source vref 10k
rref_half vref_half_source vref_half 10k

* frame plan
* The run starts in the previous frame's first look, settled by the operating point, and steps
* to its second look after 10 ticks. At the end of the second look ref_sel and cmp_en fall
* together. The idle part runs in full: the 50 ms frame, the datasheet's longest, less the 241
* ticks with cmp_en high, 47.59 ms. cmp_en then rises 100 ticks before the sample, and the first
* strobe reads sat 0.97 ms after the sample opens.
.param tick=10u
.param edge=2n
.param second_look={10*tick}
.param idle_start={second_look + 40*tick}
.param wake={idle_start + 50m - 241*tick}
.param strobe_delay={100*tick + 0.97m}
.param stop={wake + 200*tick}
.csparam strobe_delay={strobe_delay}
.csparam stop={stop}

* controls through standard-cell buffers
* cmp_en reaches the comparators and the reference buffer through two buffers driven alike, so
* that the wake-up runs can keep the reference on. The comparators' line crosses every channel.
vref_sel_drive ref_sel_drive 0 pwl(0 0 {second_look} 0 {second_look + edge} {vdd}
+ {idle_start} {vdd} {idle_start + edge} 0)
ven_drive en_drive 0 pwl(0 {vdd} {idle_start} {vdd} {idle_start + edge} 0
+ {wake} 0 {wake + edge} {vdd})
ven_reference_drive en_reference_drive 0 pwl(0 {vdd} {idle_start} {vdd} {idle_start + edge} 0
+ {wake} 0 {wake + edge} {vdd})
xbuffer_ref_sel ref_sel_drive vss vss vdd vdd ref_sel sky130_fd_sc_hd__buf_2
xbuffer_en en_drive vss vss vdd vdd en sky130_fd_sc_hd__buf_2
xbuffer_en_reference en_reference_drive vss vss vdd vdd en_reference sky130_fd_sc_hd__buf_2
cwire_ref_sel ref_sel vss 20f
cwire_en en vss 0.32p
cwire_en_reference en_reference vss 20f

* reference
xreference vref vref_half ref_sel en_reference vcmp vbn vdd vss ref_buffer
cwire_vcmp vcmp vss 20f

* One channel's decision path: the held value through 10 kohm onto its 2 pF, the follower into
* the stimulator input, and the comparator on vcmp with its wiring share and receiving cell
.subckt slice held out sat en vcmp vbn vbp vcn vcp vdd vss
rheld held hold 10k
chold hold vss 2p
xfollower hold out vbn vdd vss sf_buffer
xstimulator out vdd vss stimulator
cwire_out out vss 40f
xcomparator vcmp out sat en vbn vbp vcn vcp vdd vss comparator
cwire_vcmp vcmp vss 20f
xload sat vss vss vdd vdd load sky130_fd_sc_hd__inv_1
.ends

* sixteen channels, held values spread over the span (photodiode from 0.35 to 1.55 V)
* The wake-up runs move channels 0 and 1 to 5 mV either side of the threshold.
vheld0 held0 0 {0.8*0.35 + 0.2*vdd}
vheld1 held1 0 {0.8*0.43 + 0.2*vdd}
vheld2 held2 0 {0.8*0.51 + 0.2*vdd}
vheld3 held3 0 {0.8*0.59 + 0.2*vdd}
vheld4 held4 0 {0.8*0.67 + 0.2*vdd}
vheld5 held5 0 {0.8*0.75 + 0.2*vdd}
vheld6 held6 0 {0.8*0.83 + 0.2*vdd}
vheld7 held7 0 {0.8*0.91 + 0.2*vdd}
vheld8 held8 0 {0.8*0.99 + 0.2*vdd}
vheld9 held9 0 {0.8*1.07 + 0.2*vdd}
vheld10 held10 0 {0.8*1.15 + 0.2*vdd}
vheld11 held11 0 {0.8*1.23 + 0.2*vdd}
vheld12 held12 0 {0.8*1.31 + 0.2*vdd}
vheld13 held13 0 {0.8*1.39 + 0.2*vdd}
vheld14 held14 0 {0.8*1.47 + 0.2*vdd}
vheld15 held15 0 {0.8*1.55 + 0.2*vdd}
xchannel0 held0 out0 sat0 en vcmp vbn vbp vcn vcp vdd vss slice
xchannel1 held1 out1 sat1 en vcmp vbn vbp vcn vcp vdd vss slice
xchannel2 held2 out2 sat2 en vcmp vbn vbp vcn vcp vdd vss slice
xchannel3 held3 out3 sat3 en vcmp vbn vbp vcn vcp vdd vss slice
xchannel4 held4 out4 sat4 en vcmp vbn vbp vcn vcp vdd vss slice
xchannel5 held5 out5 sat5 en vcmp vbn vbp vcn vcp vdd vss slice
xchannel6 held6 out6 sat6 en vcmp vbn vbp vcn vcp vdd vss slice
xchannel7 held7 out7 sat7 en vcmp vbn vbp vcn vcp vdd vss slice
xchannel8 held8 out8 sat8 en vcmp vbn vbp vcn vcp vdd vss slice
xchannel9 held9 out9 sat9 en vcmp vbn vbp vcn vcp vdd vss slice
xchannel10 held10 out10 sat10 en vcmp vbn vbp vcn vcp vdd vss slice
xchannel11 held11 out11 sat11 en vcmp vbn vbp vcn vcp vdd vss slice
xchannel12 held12 out12 sat12 en vcmp vbn vbp vcn vcp vdd vss slice
xchannel13 held13 out13 sat13 en vcmp vbn vbp vcn vcp vdd vss slice
xchannel14 held14 out14 sat14 en vcmp vbn vbp vcn vcp vdd vss slice
xchannel15 held15 out15 sat15 en vcmp vbn vbp vcn vcp vdd vss slice

.control
save v(vdd) v(en) v(vcmp) v(vref_source) v(vref_half_source) v(sat0) v(sat1)
+ v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
+ v(out8) v(out9) v(out10) v(out11) v(out12) v(out13) v(out14) v(out15)

* settled threshold: vcmp with cmp_en high and vref selected
op
let value = v(vdd)
set supply = "$&value"
let value = v(vdd) / 2
set level = "$&value"
let value = v(vcmp)
set settled = "$&value"
let value = v(vref_source)
set threshold_sat = "$&value"
let value = v(vref_half_source)
set threshold_half = "$&value"

* low-power frame, for vcmp at the first strobe
tran 1u $&stop 0 10u
meas tran wake_edge when v(en)=$level rise=1
let strobe = wake_edge + strobe_delay
meas tran vcmp_strobe find v(vcmp) at=$&strobe
let vcmp_error_mv = 1000*abs(vcmp_strobe - $settled)
print vcmp_error_mv

* The channel outputs are the stimulator's inputs, so the deck also prints how far the enable's
* edges move them from their held level (no row judges it).
let moved = 0
foreach channel 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let step = vecmax(abs(v(out$channel) - v(out$channel)[0]))
    if step > moved
        let moved = step
    end
end
let out_disturbance_mv = 1000*moved
print out_disturbance_mv

* Wake-up at each threshold: the reference stays on with the threshold selected, channel 0 sits
* 5 mV above it and channel 1 5 mV below, so sat0 must settle low and sat1 high. The held values
* are trimmed on operating points with the follower's gain taken as 0.85.
alter @ven_reference_drive[pwl] = [ 0 $supply 1 $supply ]
set decide = 0
foreach name sat half
    strcmp other "$name" "sat"
    if $other = 0
        alter @vref_sel_drive[pwl] = [ 0 0 1 0 ]
        set threshold = "$threshold_sat"
    else
        alter @vref_sel_drive[pwl] = [ 0 $supply 1 $supply ]
        set threshold = "$threshold_half"
    end
    let value = $threshold + 5m/0.85
    set held_above = "$&value"
    let value = $threshold - 5m/0.85
    set held_below = "$&value"
    repeat 4
        alter vheld0 dc = $held_above
        alter vheld1 dc = $held_below
        op
        let value = $held_above - (v(out0) - v(vcmp) - 5m)/0.85
        set held_above = "$&value"
        let value = $held_below - (v(out1) - v(vcmp) + 5m)/0.85
        set held_below = "$&value"
    end
    alter vheld0 dc = $held_above
    alter vheld1 dc = $held_below
    op
    let overdrive_{$name}_low_mv = 1000*(v(out0) - v(vcmp))
    let overdrive_{$name}_high_mv = 1000*(v(vcmp) - v(out1))
    print overdrive_{$name}_low_mv overdrive_{$name}_high_mv

    * Each output's decision time is the last time after the edge at which it is off its rail by
    * more than a tenth of the supply. One still wrong at the end of the run counts the whole run.
    tran 1u $&stop 0 10u
    meas tran wake_edge when v(en)=$level rise=1
    let wrong = v(sat0) gt (0.1*$supply)
    let low_ms = 1000*(vecmax(time*wrong) - wake_edge)
    let wrong = v(sat1) lt (0.9*$supply)
    let high_ms = 1000*(vecmax(time*wrong) - wake_edge)
    if low_ms < 0
        let low_ms = 0
    end
    if high_ms < 0
        let high_ms = 0
    end
    let decide_{$name}_low_ms = low_ms
    let decide_{$name}_high_ms = high_ms
    print decide_{$name}_low_ms decide_{$name}_high_ms
    if low_ms > $decide
        set decide = "$&low_ms"
    end
    if high_ms > $decide
        set decide = "$&high_ms"
    end
end
let decide_ms = $decide
print decide_ms
.endc
.end

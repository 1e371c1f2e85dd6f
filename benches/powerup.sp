* Whole circuit from power-on: hold nodes from the release of rst_n until the first sample
.include spice/channel.spice
.include spice/array.spice
.include benches/fixture.spice

* gmin at 1e-15 S. The default 1e-12 S across every junction drains a floating hold at about 1.4
* times its own voltage a second (2.4 mV/ms at 1.7 V), far more than its devices leak.
.option gmin=1e-15

* Supply and thresholds ramp from 0 in 100 us
* The thresholds reach the array through the same 10 kohm source resistance as in the system decks.
vsupply vdd 0 pwl(0 0 100u {vdd})
vground vss 0 0
vref_source vref_source 0 pwl(0 0 100u {0.8*0.35 + 0.2*vdd})
vref_half_source vref_half_source 0 pwl(0 0 100u {vdd - 0.48})
rref vref_source vref 10k
rref_half vref_half_source vref_half 10k

* Light on the brightest photodiode, in nA
* At 6 nA the brightest photodiodes saturate below ground during the first integration, beside
* their floating holds.
vlight light 0 6
xscene pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 light vss scene

xarray pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
+ sat0 sat1 sat2 sat3 sat4 sat5 sat6 sat7 sat8 sat9 sat10 sat11 sat12 sat13 sat14 sat15
+ rst_pd_b rst_hold sample ref_sel cmp_en vref vref_half vdd vss array
xloads out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
+ vdd vss stimulators

* Controller
* rst_n rises halfway up the ramp (50 us) or after it (150 us), on a falling clock edge.
.param release = 150u
vreset rst_n vss pwl(0 0 {release} 0 {release + 1n} {vdd})
vlp lp vss 0
xlink sat0 sat1 sat2 sat3 sat4 sat5 sat6 sat7 sat8 sat9 sat10 sat11 sat12 sat13 sat14 sat15
+ rst_pd_b rst_hold sample ref_sel cmp_en code0 code1 code2 code3 rst_n lp vdd vss alr_link
* Icarus runs only after ngspice accepts a step, so a control edge always lands in the past. The
* output delay of 9 us with a step limit of 9 us places every edge exactly 9 us after its clock
* edge and never makes ngspice take an accepted step back, which Icarus cannot follow.
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/alr_bench.vvp"]
+ delay=9u queue_size=4096

* Start of the judged window, in volts read as seconds: 100 us after the later of the release
* and the end of the ramp
vwindow window_open 0 {max(release, 100u) + 100u}

.control
save vdd rst_n sample vref_half window_open
+ xarray.xchannel0.hold xarray.xrest.xchannel1.hold xarray.xrest.xchannel2.hold
+ xarray.xrest.xchannel3.hold xarray.xrest.xchannel4.hold xarray.xrest.xchannel5.hold
+ xarray.xrest.xchannel6.hold xarray.xrest.xchannel7.hold xarray.xrest.xchannel8.hold
+ xarray.xrest.xchannel9.hold xarray.xrest.xchannel10.hold xarray.xrest.xchannel11.hold
+ xarray.xrest.xchannel12.hold xarray.xrest.xchannel13.hold xarray.xrest.xchannel14.hold
+ xarray.xrest.xchannel15.hold
* The first sample comes 10.08 ms after the release.
tran 9u 10.3m 0 9u

let half_supply = 0.5 * v(vdd)[length(time) - 1]
let window_start = v(window_open)[0]
meas tran sample_at when v(sample)=$&half_supply rise=1
meas tran vref_half_held find v(vref_half) at=$&sample_at
let sample_ms = 1000 * sample_at
echo "sample_ms = $&sample_ms"
let lowest = 10
let lowest_channel = -1
foreach channel 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  * channel 0 stands in the array itself, the others in xrest
  set hold = xarray.xrest.xchannel{$channel}.hold
  if $channel = 0
    set hold = xarray.xchannel0.hold
  end
  meas tran low_$channel min v($hold) from=$&window_start to=$&sample_at
  if low_$channel lt lowest
    let lowest = low_$channel
    let lowest_channel = $channel
  end
end
let dark_mv = 1000 * (lowest - vref_half_held)
echo "lowest_hold_v = $&lowest"
echo "lowest_channel = $&lowest_channel"
echo "vref_half_v = $&vref_half_held"
echo "powerup_dark_mv = $&dark_mv"
let timepoints = length(time)
echo "timepoints = $&timepoints"
rusage all
.endc
.end

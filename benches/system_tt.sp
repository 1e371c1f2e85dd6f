* Whole circuit at the typical corner: light steps from bright to dim and back under the controller
.include spice/channel.spice
.include spice/array.spice
.include benches/fixture.spice

* gmin at 1e-15 S. The default 1e-12 S across every junction drains a floating hold at about 1.4
* times its own voltage a second (2.4 mV/ms at 1.7 V), far more than its devices leak.
.option gmin=1e-15

vsupply vdd 0 {vdd}
vground vss 0 0

* Thresholds
* vref is the held level of a photodiode at 0.35 V, and vref_half sits a held swing of 0.48 V
* below the supply. Both reach the array through a source resistance.
vref_source vref_source 0 {0.8*0.35 + 0.2*vdd}
vref_half_source vref_half_source 0 {vdd - 0.48}
rref vref_source vref 10k
rref_half vref_half_source vref_half 10k

* Light on the brightest photodiode, in nA
* 5 nA lies in the band where a fixed up-step level would make the loop cycle between codes 1
* and 2. From reset the code walks down from 8 and holds at 1. Frame 8 is dim (2.5 nA), so the
* code steps up to 2 and holds there, and frame 10 is bright again, so it returns to 1. Each step
* falls in the hold phase of the frame before (frame 7 ends at 63.38 ms, frame 9 at 71.95 ms).
vlight light 0 pwl(0 5 63.9m 5 63.91m 2.5 72.5m 2.5 72.51m 5)
xscene pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 light vss scene

xarray pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
+ sat0 sat1 sat2 sat3 sat4 sat5 sat6 sat7 sat8 sat9 sat10 sat11 sat12 sat13 sat14 sat15
+ rst_pd_b rst_hold sample ref_sel cmp_en vref vref_half vdd vss array
xloads out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
+ vdd vss stimulators

* Controller
xlink sat0 sat1 sat2 sat3 sat4 sat5 sat6 sat7 sat8 sat9 sat10 sat11 sat12 sat13 sat14 sat15
+ rst_pd_b rst_hold sample ref_sel cmp_en code0 code1 code2 code3 rst_n lp vdd vss alr_link
* rst_n rises between the third and fourth rising clock edges (25 and 35 us)
.param release = 30u
vreset rst_n vss pwl(0 0 {release} 0 {release + 1n} {vdd})
* lp low, the comparators always on
vlp lp vss 0
* Icarus runs only after ngspice accepts a step, so a control edge always lands in the past. The
* output delay of 9 us with a step limit of 9 us places every edge exactly 9 us after its clock
* edge and never makes ngspice take an accepted step back, which Icarus cannot follow.
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/alr_bench.vvp"]
+ delay=9u queue_size=4096

.control
save vref vref_half code3 code2 code1 code0
+ xarray.xchannel0.hold xarray.xrest.xchannel1.hold xarray.xrest.xchannel2.hold
+ xarray.xrest.xchannel3.hold xarray.xrest.xchannel4.hold xarray.xrest.xchannel5.hold
+ xarray.xrest.xchannel6.hold xarray.xrest.xchannel7.hold xarray.xrest.xchannel8.hold
+ xarray.xrest.xchannel9.hold xarray.xrest.xchannel10.hold xarray.xrest.xchannel11.hold
+ xarray.xrest.xchannel12.hold xarray.xrest.xchannel13.hold xarray.xrest.xchannel14.hold
+ xarray.xrest.xchannel15.hold
* Frame 11 ends at 80.52 ms, and its held values stand until the next integration ends.
tran 9u 81m 0 9u
set run_plot = $curplot

* Held values at the end
let vheld = vector(16)
foreach channel 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  * channel 0 stands in the array itself, the others in xrest
  set hold = xarray.xrest.xchannel{$channel}.hold
  if $channel = 0
    set hold = xarray.xchannel0.hold
  end
  meas tran held_$channel find v($hold) at=81m
  let vheld[$channel] = held_$channel
  let held_now = held_$channel
  echo "held channel $channel = $&held_now V"
end
meas tran vref_level find v(vref) at=81m
meas tran vref_half_level find v(vref_half) at=81m
* The code register holds code - 1 on four logic lines; each bit is read at 0.9 V
let final_code = 1
foreach bit 0 1 2 3
  meas tran final_bit$bit find v(code$bit) at=81m
  let final_code = final_code + (final_bit$bit gt 0.9) * 2^$bit
end
echo "final_code = $&final_code"
let timepoints = length(time)
echo "timepoints = $&timepoints"
rusage all

* brightest channel (6) over the whole run, for the datasheet
set wr_singlescale
set wr_vecnames
let brightest = v(xarray.xrest.xchannel6.hold)
wrdata system_tt_hold.txt brightest

setplot new
let vheld = {$run_plot}.vheld
let vref = {$run_plot}.vref_level + 0 * vheld
let vref_half = {$run_plot}.vref_half_level + 0 * vheld
set wr_singlescale
set wr_vecnames
wrdata system.txt vheld vref vref_half
.endc
.end

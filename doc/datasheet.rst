Grisel datasheet
================

Grisel is a 16-channel pixel sample-and-hold for a sub-retinal stimulator on SKY130 (sky130A). Each
channel resets its photodiode to the supply, lets it integrate, and shares its charge with a 2 pF
MIM hold capacitor through a bootstrapped switch. The held value is a linear share of the photodiode
voltage, with a gain near 0.8 over the 0.35 to 1.55 V span, and it stays within 0.1 mV of a straight
line at every corner. Over a whole 50 ms frame at 70 C it moves by less than 1.5 mV. A native source
follower with a resistor level shift drives each held value to one stimulator input. A comparator on
every channel tells the controller when the brightest photodiode has left its linear span, and the
controller steps the integration time by 1.25 ms a frame (codes 1 to 16, 1.25 to 20 ms) to bring it
back. In low-power mode the comparators and the reference buffer's replica followers run only around
the two decisions of each frame, which brings a channel from 8.4 to 5.2 uW at tt. In manual mode the
integration code is set from outside the chip and the search stands still.

Characteristics
---------------

Each figure below holds at the corner named in its column. The corners are tt (typical process,
1.8 V, 27 C), ss_cold (slow process, 1.62 V, 0 C, high resistors and capacitors) and ff_hot (fast
process, 1.98 V, 70 C, low resistors and capacitors). Droop rows run at 70 C at each corner's
process and supply. Offset and decision rows are the sigma of 30 fixed-seed mismatch samples.

Every figure comes from one run of the project's CI on a clean clone of commit 5c47c88, read from
the values files of its ``signoff run`` of signoff/grisel.toml, follower.toml and comparator.toml.
The Netlist column says where each figure comes from. "Extracted blocks" means that the four drawn
blocks, the sample core (the bootstrapped switch with its boost and hold capacitors), the hold
reset, the follower and the comparator, are simulated from their extracted layouts and every other
block (the photodiode reset, the reference buffer and the bias generator) from its schematic. Note
that signoff's values file for grisel.toml labels these rows schematic, although its run notes list
the drawn blocks as extracted. The gate-source voltage is judged on the sample switch's schematic,
where the specification puts it, and the device stress on that schematic and on the extracted hold
reset. The offset rows run on ``comparator_stages``, the comparator's schematic leaf, since the
specification puts the offset on a mismatch run on the schematic. The model rows compare the
real-number model with those same netlists, and the routed controller's figures come from the stock
OpenROAD flow's own slow and fast corners. The hold benches run with ngspice's gmin at 1e-15 S (see
Droop and gmin below).

.. list-table::
   :header-rows: 1
   :widths: 40 12 9 9 9 21

   * - Characteristic
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Netlist
   * - Held-value deviation from the best-fit line, 0.35 to 1.55 V (mV)
     - at most 3
     - 0.0181
     - 0.0177
     - 0.1014
     - extracted blocks
   * - Charge-sharing gain of the model, from charge steps
     - 0.762 to 0.828
     - 0.790
     - 0.771
     - 0.808
     - extracted blocks
   * - Droop of the held value over 1 ms at 70 C (mV)
     - at most 20
     - 0.022
     - 0.021
     - 0.023
     - extracted blocks
   * - Droop over 1 ms at 70 C with the next photodiode saturated (mV)
     - at most 20
     - 0.023
     - 0.021
     - 0.027
     - extracted blocks
   * - Change of the held value over a whole 50 ms frame at 70 C, next integration saturated (mV)
     - at most 20
     - 1.202
     - 1.075
     - 1.352
     - extracted blocks
   * - Lowest hold above vref_half, from 100 us after the later of the release of rst_n and the
       end of the supply ramp until the first sample, rst_n released at 50 us and at 150 us of a
       100 us ramp (mV)
     - at least 0
     - 479.7, 479.7
     - 479.7, 479.7
     - 479.6, 479.6
     - extracted blocks
   * - Hold reset level below the supply (mV)
     - 0 to 10
     - 0.346
     - 0.265
     - 0.439
     - extracted blocks
   * - Sample switch gate-source voltage (V)
     - at most 1.98
     - 1.673
     - 1.500
     - 1.829
     - schematic
   * - Worst voltage across a thick-oxide device of either bootstrapped switch (V)
     - at most 5
     - 3.424
     - 3.214
     - 3.605
     - schematic switch, extracted hold reset
   * - Comparator offset sigma at vref (mV)
     - at most 5
     - 1.793
     - 1.813
     - 1.774
     - schematic leaf
   * - Comparator offset sigma at the vref_half common mode (mV)
     - at most 5
     - 1.795
     - 1.814
     - 1.783
     - schematic leaf
   * - Decision-path sigma at vref, channel and replica followers with the comparator (mV)
     - at most 5
     - 2.518
     - 2.551
     - 2.477
     - extracted follower and comparator
   * - Decision-path sigma at vref_half, channel and replica followers with the comparator (mV)
     - at most 5
     - 2.542
     - 2.604
     - 2.495
     - extracted follower and comparator
   * - Replica shift, replica less channel follower at the same input (mV)
     - -5 to 5
     - 0.089
     - 0.130
     - 0.057
     - extracted follower, schematic reference buffer
   * - Channel power, with its share of the bias and reference (uW)
     - at most 15
     - 8.424
     - 
     - 
     - extracted blocks
   * - Channel power in low-power mode over a 50 ms frame, with its share of the bias and
       reference (uW)
     - at most 6
     - 5.239
     - 
     - 
     - extracted blocks
   * - Comparator decision after cmp_en rises, 5 mV of overdrive either way at both thresholds
       (ms)
     - at most 1
     - 0.0036
     - 0.0077
     - 0.0041
     - extracted follower and comparator
   * - Follower alone: out within 1 mV of its final value after the hold steps from the dark
       level to either end of the span, into the stimulator and one comparator input (ms)
     - at most 0.6
     - 0.0018
     - 0.0018
     - 0.0019
     - extracted follower
   * - Comparator alone: sat at its right level after out steps to 5 mV either side of vcmp,
       from the dark and the saturated output level, at both thresholds (ms)
     - at most 0.3
     - 0.0161
     - 0.0143
     - 0.0175
     - extracted comparator
   * - vcmp at the first strobe in low-power mode, distance from its settled value (mV)
     - at most 1
     - 0.000
     - 0.026
     - 0.009
     - extracted follower and comparator
   * - Bias start-up after a 10 us supply ramp (us)
     - at most 100
     - 21.40
     - 37.60
     - 20.20
     - schematic bias, extracted follower and comparator
   * - Bias reference current (uA)
     - 0.5 to 1.5
     - 0.999
     - 0.847
     - 1.250
     - schematic bias, extracted follower and comparator
   * - Window position of the brightest channel, light step, lp low (``system_tt``)
     - 0 to 1
     - 0.781
     - 
     - 
     - extracted blocks
   * - Window position of the brightest channel from reset, low-power mode (``system``)
     - 0 to 1
     - 0.600
     - 0.527
     - 0.648
     - extracted blocks
   * - Window position after the light drops to 1.5 nA (``system_recovery``)
     - 0 to 1
     - 0.876
     - 0.868
     - 0.881
     - extracted blocks
   * - Real-number model against the transistors, largest held-value difference, after the
       sample and after a whole hold (mV)
     - at most 1
     - 0.153
     - 0.222
     - 0.204
     - model against extracted blocks
   * - Real-number model's output against the transistors' out, settled after each sample and
       along four whole holds, one of them saturated (mV)
     - at most 1
     - 0.064
     - 0.101
     - 0.162
     - model against extracted blocks
   * - Logic bench around sixteen channel models, failed checks
     - 0
     - 0
     - 
     - 
     - model and RTL
   * - Outputs unknown during and after reset in Icarus
     - 0
     - 0
     - 
     - 
     - RTL
   * - Routed controller, router, antenna and DRC violations
     - 0
     - 0
     - 
     - 
     - routed layout
   * - Routed controller, worst setup slack, slow and fast corners with a 5% derate (ns)
     - at least 0
     - 3.465
     - 
     - 
     - routed layout
   * - Routed controller, worst hold slack, slow and fast corners with a 5% derate (ns)
     - at least 0
     - 0.156
     - 
     - 
     - routed layout

The window position places the brightest channel's held value between the saturation threshold
(0 at vref) and the half-span threshold (1 at vref_half). A value inside 0 to 1 means that the
controller has settled on a code that keeps the brightest photodiode in its linear span. Both
channel power rows and ``system_tt`` are judged at the typical corner only, and the logic and flow
rows run once. The system bench runs in low-power mode and ``system_tt`` with lp low.

Droop and gmin
~~~~~~~~~~~~~~

The droop and frame-hold figures above are simulated with ngspice's gmin at 1e-15 S. Its default
of 1e-12 S puts about 3 pS across the three junctions on the hold node, which alone droops a 1.6 V
hold by about 2.4 mV/ms, far more than the devices' own leakage at 70 C. The table gives the held
value's droop per millisecond and over the frame, each with the gmin and the run that it was
simulated with. The run at the default gmin had the earlier hold reset, a second bootstrapped
switch, which leaked more than the present cell.

.. list-table::
   :header-rows: 1
   :widths: 40 16 12 12 12 8

   * - Droop at 70 C
     - gmin
     - tt
     - ss_cold
     - ff_hot
     - Run
   * - Over 1 ms, largest of both ends of the span (mV)
     - 1e-15 S
     - 0.022
     - 0.021
     - 0.023
     - 5c47c88
   * - Over 1 ms, largest of both ends of the span (mV)
     - 1e-12 S
     - 2.279
     - 1.970
     - 2.684
     - a0a9a28
   * - Over a 50 ms frame, next integration saturated (mV)
     - 1e-15 S
     - 1.202
     - 1.075
     - 1.352
     - 5c47c88
   * - Mean rate over the 50 ms frame (mV/ms)
     - 1e-15 S
     - 0.024
     - 0.022
     - 0.027
     - 5c47c88

The held value is valid from the end of the sample until the next hold reset, and over the 50 ms
frame it changes by at most 1.4 mV at ff_hot, against the specification's droop limit of 20 mV.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Parameter
     - Min
     - Max
     - Note
   * - Supply vdd
     - 1.62 V
     - 1.98 V
     -
   * - Temperature
     - 0 C
     - 70 C
     -
   * - Photocurrent
     - 0.1 nA
     - 6 nA
     - photodiode of 8 pF
   * - Photodiode voltage at the sample (linear span)
     - 0.35 V
     - 1.55 V
     - reset level is vdd
   * - Clock clk
     - 100 kHz
     - 100 kHz
     - one tick is 10 us

The benches feed vref and vref_half through 10 kohm and load each output with one stimulator
input (a pfet_01v8 gate of 40 by 1 um with 0.15 pF of wiring) and each comparator output with one
standard-cell input. The five channel controls are driven through sky130_fd_sc_hd__buf_2 cells,
and each of rst_pd_b, rst_hold, sample and cmp_en carries about 0.32 pF of wiring across the
array.

Thresholds
----------

vref and vref_half come from the chip, and both must track vdd as their formulas do: vref by
0.2 x vdd and vref_half one for one. The loop relies on the window of photodiode swing between
them being wider than the factor of 2 from code 1 to code 2, and that window is narrowest at
ss_cold, where the linearity bench gives a dark held level of 1.607 V and a gain of 0.768, so the
window spans 1.306 V to 0.608 V of swing, a ratio of 2.15. A vref_half that is low or a vref that
is high narrows it. The ratio stays above 2 while vref - 2 vref_half is at most 69 mV above its
nominal value at ss_cold, and three sigma of the decision path's mismatch take 15 mV of that.
The thresholds must therefore hold these tolerances at the array pins, at every supply:

.. list-table::
   :header-rows: 1
   :widths: 20 34 16 30

   * - Pin
     - Nominal
     - Tolerance
     - Reason
   * - vref_half
     - vdd - 0.48 V
     - within 15 mV
     - window ratio above 2 at ss_cold
   * - vref
     - 0.28 V + 0.2 x vdd
     - within 20 mV
     - window ratio above 2 at ss_cold, and the saturation decision within 26 mV of the
       photodiode's 0.35 V

With both at the edges of their tolerance and the decision path three sigma off, the window ratio
at ss_cold is 2.008. A threshold that does not track vdd fails at the supply's ends. For example a
vref_half held at its 1.8 V value of 1.32 V gives a window ratio of 1.998 at ff_hot (dark held level
1.965 V), and the loop can then cycle between codes 1 and 2.

Pins
----

The analog array holds the sixteen channels with their shared bias generator and comparator
reference.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Pin
     - Type
     - Function
   * - pd0 to pd15
     - analog
     - Photodiode cathode, anode at vss. Held at vdd while rst_pd_b is low.
   * - out0 to out15
     - analog out
     - Held value through the native follower and its level shift, 0.21 to 0.47 V below the
       held value, to one stimulator input.
   * - sat0 to sat15
     - digital out
     - Comparator output, high while the channel's held value is below the selected threshold.
   * - rst_pd_b
     - digital in
     - Photodiode reset, active low.
   * - rst_hold
     - digital in
     - Hold capacitor reset to vdd, active high.
   * - sample
     - digital in
     - Sample switch closed while high.
   * - ref_sel
     - digital in
     - Comparator threshold, vref while low and vref_half while high.
   * - cmp_en
     - digital in
     - Comparators and replica followers on while high. While low they draw no current, every
       sat output rests low, and vcmp keeps its charge.
   * - vref
     - analog in
     - Saturation threshold, the held level of a photodiode at 0.35 V (0.8 x 0.35 V + 0.2 x vdd,
       0.64 V at 1.8 V).
   * - vref_half
     - analog in
     - Half-span threshold, a held swing of 0.48 V below the supply (vdd - 0.48 V).
   * - vdd, vss
     - supply
     - 1.8 V supply and ground.

The controller, alr_ctrl, runs the frame and the integration-time search. Its five controls
connect to the array pins of the same names, and sat[15:0] to the sixteen comparator outputs.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Pin
     - Type
     - Function
   * - clk
     - in
     - 100 kHz clock, one tick is 10 us.
   * - rst_n
     - in
     - Asynchronous reset, active low. The code returns to 8 (10 ms). The outputs are undefined
       while it is low. From its release until the first sample every hold is reset to the
       supply, two ticks in every ten.
   * - frame_sync
     - in
     - A rising edge starts a frame, two to three ticks later. It passes a two-flop synchroniser,
       so it may come from any clock domain, and must stay high for at least two ticks. An edge
       that arrives before the previous frame has ended is ignored.
   * - sat[15:0]
     - in
     - Comparator outputs of the array, combined in one OR and synchronised through two
       flip-flops.
   * - lp
     - in
     - Low-power mode, taken at each frame's start.
   * - manual
     - in
     - Manual mode, taken at each frame's start. The frame runs at code_in and the code does not
       step. saturated and low_swing are still reported.
   * - code_in[3:0]
     - in
     - Code of a manual frame, taken at the frame's start, so the integration time is
       1.25 ms x (code_in[3:0] + 1). Ignored while manual is low.
   * - rst_pd_b, rst_hold, sample, ref_sel, cmp_en
     - out
     - Array controls, registered. cmp_en is high during reset.
   * - code[3:0]
     - out
     - Integration code less one, so the integration time is 1.25 ms x (code[3:0] + 1).
   * - saturated
     - out
     - Decision of the last frame against vref.
   * - low_swing
     - out
     - Decision of the last frame against vref_half.

Frame timing
------------

A frame starts on the clock edge at which the synchronised frame_sync is first seen high, the
third rising edge after frame_sync rises, or the fourth where the first flip-flop resolves low.
With N = 125 x (code[3:0] + 1),
the photodiode integrates for exactly N ticks from the rising edge of rst_pd_b to the start of the
sample, which lasts one tick (10 us). The phases are:

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Phase
     - Ticks
     - rst_pd_b
     - rst_hold
     - sample
     - ref_sel
   * - Integration
     - N - 3
     - 1
     - 0
     - 0
     - 0
   * - Hold reset
     - 2
     - 1
     - 1
     - 0
     - 0
   * - Gap
     - 1
     - 1
     - 0
     - 0
     - 0
   * - Sample
     - 1
     - 1
     - 0
     - 1
     - 0
   * - Gap
     - 1
     - 1
     - 0
     - 0
     - 0
   * - Photodiode reset, compared against vref
     - 99
     - 0
     - 0
     - 0
     - 0
   * - Second look, compared against vref_half
     - 40
     - 0
     - 0
     - 0
     - 1
   * - Wait for frame_sync
     -
     - 0
     - 0
     - 0
     - 0

A frame therefore lasts N + 141 ticks, from 2.66 ms at code 1 to 21.41 ms at code 16, and
frame_sync must not come sooner. The held value is valid from the end of the sample until the
hold reset of the next frame, and the stimulator reads it in that time. Note that the outputs move
for a short time when vcmp steps up at the start of the second look (tick N + 101, by about
0.12 V for 10 us at tt) and, in low-power mode, when cmp_en rises (tick N - 100, by 0.12 to 0.31 V
over the corners, for about 1 us). The stimulator should not sample out in the 20 us after either
edge.

Modes
~~~~~

lp, manual and code_in are taken at each frame's start, so a change during a frame takes effect
at the next one. They must be steady from the rise of frame_sync until four ticks after it, and
may change at any other time.

In low-power mode cmp_en is low from the frame's start, rises 100 ticks before the sample so that
the comparators and vcmp have settled before the first strobe, and falls with ref_sel at the end of
the second look. With lp low it stays high, and the circuit runs as in the tables above. The first
strobe reads sat 0.97 ms after the sample opens, so the comparators have 1.97 ms from cmp_en.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Ticks of the frame
     - cmp_en, frame taken with lp low
     - cmp_en, frame taken with lp high
   * - 0 to N - 101
     - 1
     - 0
   * - N - 100 to N + 140
     - 1
     - 1
   * - from N + 141 until the next frame's start
     - 1
     - 0

The channel's power in each mode comes from the power bench at tt, a frame at code 16 with every
hold in the held span, from the same run as the table above. The currents are the supply
currents of channel 0's follower and comparator and of the shared reference buffer, each read at
its own supply port. The channel's other blocks draw under 0.2 nA each.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Mode
     - Channel (uW)
     - Follower (uA)
     - Comparator (uA)
     - Reference buffer (uA)
   * - lp low, 21.41 ms frame
     - 8.424
     - 2.658
     - 1.538
     - 5.158
   * - lp high, 50 ms frame
     - 5.239
     - 2.658
     - 0.074
     - 0.250

A shorter frame in low-power mode draws more, since cmp_en is high for 241 ticks of every frame.
In manual mode the frame integrates for 125 x (code_in + 1) ticks, and the code register shows
code_in from the frame's start. When manual falls, the search goes on from that code.

Power-up
~~~~~~~~

While rst_n is low the hold capacitors float and the outputs are undefined. After a power-on they
sit near 0 V, which the followers turn into the brightest stimulus, so the stimulator must not run
while rst_n is low. From the first clock edge after rst_n rises, the controller resets every hold
to the supply for two ticks at once, and then for two ticks in every ten until the first frame's
own hold reset. Once the supply has settled, every output is therefore dark from the first
start-up reset until the first sample. A start-up reset that runs while the supply is still rising
leaves each hold near the supply of that moment, so with rst_n released during the ramp the holds
sit below vref_half, a bright output, until the next start-up reset ten ticks later. Release rst_n
after the supply has settled. The start-up resets never run into the frame's own hold reset, so
rst_hold is never high for more than two ticks in a row, and the usual idle tick before the sample
is kept.

The release of rst_n must come from logic clocked by clk, because the flow constrains it as
launched by clk. Below about 0.26 nA
the swing stays under half the span even at 20 ms, so the loop rests at code 16 with the brightest
channel above vref_half.

At the end of the photodiode reset the controller stores saturated, which is set when any channel
holds less than vref. At the end of the second look it stores low_swing, which is set when no
channel holds less than vref_half. The code then steps down by one after a saturated frame, or up
by one after a low-swing frame, and stays within 1 to 16.

Real-number model
-----------------

model/channel.sv models one channel in SystemVerilog with real ports (i_pd in amperes, vref and
vref_half, and the outputs v_pd, v_hold, v_out and v_cmp in volts) and the channel's logic controls,
and it gives sat as the comparator does, low while cmp_en is low and for WAKE_NS (1 ms, the wake-up
budget) after it rises. It is evaluated on events and needs no analog solver, so a controller bench
of sixteen channels runs in Icarus in seconds. Its equations are those of the circuit. The
photodiode loses charge from its reset level to the photocurrent and to a leakage linear in the
level, on a capacitance C_PD + C_PD_SLOPE (v - 1 V), and stops at the junction's clamp -n Vt ln(I /
I0). The sample shares the photodiode's charge with the hold and leaves a pedestal quadratic in the
photodiode level. The hold then leaks along a line in its level, less a charging current
HOLD_REVERSE_A exp(-v / HOLD_REVERSE_FOLD_V) that takes over below about 0.3 V, so a saturated hold
rises slowly towards the dark level as it does on the transistors. The followers are cubic about
1 V, with a smoothed knee term below FOLLOWER_KNEE_V, where the follower's sink leaves saturation
and the output falls more slowly. OFFSET_V gives each channel's decision-path offset, so
mismatched dies can be run.

The model bench fits every parameter at each corner from block runs (DC sweeps of the followers
from 0 V and of the clamp, DC points of the hold's leakage from 0.05 V to the supply with the hold
forced, and five 3 ms frames with charge steps on both nodes). It then compares the model with the
transistors over sixteen other frames, thirteen levels at 2.5 ms, two at 6.25 ms and one saturated
frame, just after each sample. It also compares four whole 50 ms holds at their ends, three at the
bottom, middle and top of the span and one saturated at 6 nA, which starts below the span. The
output v_out is compared with the transistors' out wherever the follower has settled and along
each whole hold. The fitted values of the CI run are:

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - Photodiode capacitance at 1 V, C_PD (pF)
     - 8.118
     - 8.131
     - 8.104
   * - Its change with the level, C_PD_SLOPE (fF/V)
     - -21.75
     - -25.26
     - -17.62
   * - Hold capacitance, C_HOLD (pF)
     - 2.158
     - 2.410
     - 1.921
   * - Charge-sharing gain C_PD / (C_PD + C_HOLD)
     - 0.7900
     - 0.7714
     - 0.8084
   * - Pedestal at a photodiode level of 1 V (mV)
     - 10.23
     - 10.31
     - 10.36
   * - Hold reset level below the supply (mV)
     - 0.346
     - 0.265
     - 0.439
   * - Photodiode leakage at 1 V (pA)
     - 0.210
     - 0.002
     - 15.72
   * - Hold leakage at 1 V (pA)
     - 0.0022
     - 0.0020
     - 0.050
   * - Hold charging current at 0 V, HOLD_REVERSE_A (pA)
     - 4.97
     - 0.205
     - 154.4
   * - Its e-fold, HOLD_REVERSE_FOLD_V (mV)
     - 40.8
     - 36.7
     - 47.4
   * - Clamp ideality n
     - 1.529
     - 1.487
     - 1.510
   * - Follower gain at 1 V
     - 0.8424
     - 0.8389
     - 0.8437
   * - Follower knee, FOLLOWER_KNEE_V (mV)
     - 334
     - 376
     - 296
   * - Largest held-value difference just after the sample, 16 frames (mV)
     - 0.153
     - 0.222
     - 0.204
   * - Largest held-value difference at the end of the whole holds (mV)
     - 0.038
     - 0.135
     - 0.179
   * - Same, the saturated whole hold alone (mV)
     - 0.032
     - 0.089
     - 0.054
   * - Largest output difference, settled after each sample and along the whole holds (mV)
     - 0.064
     - 0.101
     - 0.162
   * - Same, along the saturated whole hold alone (mV)
     - 0.026
     - 0.087
     - 0.125

On the model, the held value over the span in 1 mV steps stays within 0.19 mV of its best-fit line
at every corner (Held value over the span on the model). A light sweep from 0.1 to 6 nA finds every
code from 1 to 16 at rest with no limit cycle (Light sweep on the model), and 59 of 60 random
scenes on dies with three times the project's decision-path sigma settle inside the window within
10 frames (Random scenes on mismatched dies, which lists the miss). The light sweep and the scenes
ran on the model before its leakage and follower laws gained their terms below the span, and they
have not been run again since.

Curves
------

The plots are made by ``make datasheet RUN=build/signoff/grisel`` from the folder that
``signoff run signoff/grisel.toml`` writes, here that of the CI run on commit 5c47c88.

.. figure:: datasheet_linearity.png

   Held value against the photodiode voltage at the sample (linearity bench), and its deviation
   from the same best-fit line that the linearity row uses. The largest deviation is 0.101 mV at
   ff_hot.

.. figure:: datasheet_droop.png

   Change of the held value over the millisecond that the droop row measures, at 70 C, with
   ngspice's gmin at 1e-15 S. Solid lines hold a photodiode sampled at 1.55 V, dashed lines one
   sampled at 0.35 V.

.. figure:: datasheet_frames.png

   Whole circuit at tt (``system_tt``). The light on the brightest channel is 5 nA, drops to 2.5 nA
   during frame 8 and returns to 5 nA during frame 10. The code walks from 8 down to 1, steps up to
   2 after the low swing of frame 8 and returns to 1 after frame 10 saturates. The left panel also
   gives the brightest channel's held value as each frame ends, near 0.12 V while its photodiode
   saturates. The right panel shows the sixteen held values at the end of the run, with the
   brightest channel at 1.171 V.

.. figure:: datasheet_offset.png

   Comparator input offset of the 30 mismatch samples at each corner (offset bench at vref). Each
   sample keeps its seed across the corners, so the three histograms nearly coincide.

Layout
------

Four blocks are drawn in Magic from the kit's device generators and signed off from their
extracted layouts: the sample core, the hold reset, the follower and the comparator. Each has a LEF
view (``make layout`` writes them under build/layout/) in which every port is a pin on a stub that
reaches the cell's edge and the rest of the cell, met5 included, is obstruction. Pin positions
below are measured from the cell's lower left corner. The photodiode reset, one thick-oxide PMOS,
the reference buffer and the bias generator are still schematics.

The sample core covers 2495 um2 (73.23 by 33.8 um), matches its schematic with 29 devices and 5
ports, and adds 270 fF of extracted wiring. A vss sheet of met5 covers the hold array, and a met5
cover on the boost capacitor's bottom plate covers the boost array, so no line routed above the
core can couple into the held value or be kicked by the boosted net.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Edge
     - Position (um)
   * - pd
     - met2
     - bottom
     - x 27.15 to 27.45
   * - hold
     - met4
     - bottom
     - x 35.6 to 36.1
   * - sample
     - met2
     - left
     - y 6.45 to 6.75
   * - vdd
     - met2
     - left
     - y 13.05 to 13.35
   * - vss
     - met3
     - bottom
     - x 34.45 to 54.46

.. figure:: sample_core_layout.png

   The drawn sample core (``make layout-png``).

The hold reset covers 599 um2 (27.9 by 21.3 um) and adds 44 fF of extracted wiring. Its three
capacitors sit above a substrate ring around the transistors, and hold leaves the cell at the lower
right, away from the gate, the boost capacitor and its bottom plate. The extracted cell couples 43
aF from its gate and 6 aF from its top plate into hold. It has no met5 cover, so the channel's
floorplan must keep 1.8 V lines from crossing it above hold and the boost capacitor.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Edge
     - Position (um)
   * - hold
     - met2
     - right
     - y 0.95 to 1.25
   * - rst_hold
     - met2
     - left
     - y 5.25 to 5.55
   * - vdd
     - met2
     - left
     - y 12.55 to 12.85
   * - vss
     - met2
     - bottom
     - x 2.55 to 4.65

.. figure:: hold_reset_layout.png

   The drawn hold reset (``make layout-png``).

The follower covers 1949 um2 (11.35 by 167.79 um) and adds 39 fF of extracted wiring, 13 fF of
it on ``in``. The three 143 um level-shift resistors run side by side up the cell, the 16 um
native sits beside their top end and the 16/8 sink above them. ``in`` enters at the bottom and
runs up to the native's gate, while its source and ``out`` stay above y = 131 um. Below y = 130 um
the cell holds only the resistors, one link between them and the ``in`` wire, so hold and pd may
cross it there in met3 and above.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Edge
     - Position (um)
   * - in
     - met2
     - bottom
     - x 8.92 to 9.22
   * - out
     - met2
     - top
     - x 1.275 to 1.575
   * - vbn
     - met2
     - top
     - x 5.45 to 5.75
   * - vdd
     - met2
     - right
     - y 140.005 to 140.305
   * - vss
     - met2
     - bottom
     - x 1.45 to 3.55

.. figure:: sf_buffer_layout.png

   The drawn follower, turned a quarter turn with its bottom edge on the right (``make
   layout-png``).

The comparator covers 2853 um2 (48.9 by 58.1 um) and adds 363 fF of extracted wiring. The input
pair is a row of 30 um fingers in the order dummy, inp, inn, inn, inp, dummy, in one n-well on the
tail. The folding sinks' 24 um fingers stand in the order left, right, right, left about the same
axis with their degeneration resistors beside them, and the cascodes and loads are mirrored about
it. inp and inn each run 31.2 um on m1 and m2.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Edge
     - Position (um)
   * - inp
     - met2
     - left
     - y 42.3 to 42.6
   * - inn
     - met2
     - right
     - y 43.515 to 43.815
   * - out
     - met2
     - right
     - y 4.85 to 5.15
   * - en
     - met3
     - bottom
     - x 17.8 to 18.1
   * - vbn
     - met2
     - right
     - y 7.45 to 7.75
   * - vbp
     - met2
     - left
     - y 7.95 to 8.25
   * - vcn
     - met2
     - left
     - y 2.15 to 2.45
   * - vcp
     - met2
     - left
     - y 49.75 to 50.05
   * - vdd
     - met2
     - left
     - y 57.15 to 57.45
   * - vss
     - met2
     - bottom
     - x 26.9 to 28.0

.. figure:: comparator_layout.png

   The drawn comparator (``make layout-png``).

The channel's blocks are meant to sit side by side as sketched below, in a column about 86.6 by
168 um (14,500 um2) set by the follower's length. The sketch is not drawn or checked. The follower
stands at the left with ``in`` at the bottom, level with the sample core's hold pin, so hold runs a
short way below the core and never past the follower's top end. The comparator is mirrored so that
inn faces the follower's out at the top, and vcmp and the bias lines run across the channel
between the comparator and the hold reset. The photodiode reset sits beside the core's pd pin.

::

     |<-11.35>|<2>|<-------------------- 73.2 --------------------->|
     +--------+   +-------------------------------+                 ---
     |  out   |   | comparator (mirrored)         |                  ^
     |  vbn   |   | inn <- out          vcmp -> inp  58.1            |
     |        |   +-------------------------------+                  |
     |        |    vcmp, vbn, vbp, vcn, vcp across the channel       |
     |        |   +------------+                                     |
     |  sf_   |   | hold_reset | 21.3                               167.8
     | buffer |   +------------+                                     |
     |        |   +-------------------------------------------------+|
     |        |   | sample_core                                33.8 ||
     |        |   |                                                 ||
     |   in   |   +------------ hold ------ pd ---------------------+|
     +--------+                  |          |                        v
         ^-----------------------+          +-- pd_reset, photodiode ---


Design notes
============

Each entry is a failure met while building Grisel, with its cause and the fix.

Bootstrapped switch
-------------------

Bottom plate kicked below ground at turn-off
   In the first cut the top-plate switch (``xtop``) was as strong as the gate pull-down. At
   turn-off the boost charge was dragged out through the bottom plate, which took ``bottom`` to
   -0.54 V and put 2.5 V across the 1.8 V ``xbottom`` device. We made ``xtop`` weak and the
   pull-down strong, so the gate falls first, ``xrelease`` opens ``xtop`` and the charge stays on
   the top plate.

Slow gate pull-down
   Slowing the pull-down instead let ``xinput`` and ``xbottom`` conduct together for about
   100 ns, which drew charge from pd and hold and made the linearity figure noisy at 0.2 mV. We
   dropped it in favour of the fix above.

Select stack order
   With the thin device of the ``select`` stack gated by ``ond``, it saw 70 mV above the supply
   on each edge. The stack now has the thick device on ``ond`` and the thin one on ``on``.

Edge overshoot on 1.8 V devices
   The inverters inside the cell saw short kicks past the rails on the control edges, through
   the overlap capacitance of the thick devices they drive. The worst was ``xon_d_n`` at 1.88 V
   at tt and 2.06 V at ff_hot, and ``xbottom`` and ``xselect_on`` went 10 to 40 mV past the
   supply as well. Slower inverters made it worse. Every device of the cell is now a
   g5v0d10v5, so the kicks stay far inside the rating, and ``thin_device_stress`` has no 1.8 V
   device left to hold.

Drain-source voltage with a saturated photodiode
   When the photodiode is driven to -0.3 V, the main switch sits between pd and a hold node at
   the supply, so its drain-source voltage reached 2.23 V at ff_hot. The photodiode reset
   device saw the same. A clamp on pd was the other choice, but a clamp on a fixed gate bias
   moves with the threshold by about 0.18 V over the corners and would leak about 120 pA into
   pd at ff_hot. Both the main switch (W = 1 um, L = 0.5 um) and the reset device are now
   thick-oxide devices. The switch's channel charge stays near 1 fC, and ``signoff sim`` of
   linearity on the schematic gave 0.004, 0.003 and 0.033 mV at tt, ss_cold and ff_hot.

Gate above the substrate
   The switch gate rises to about 3.6 V above the substrate while the switch is on. This is
   expected in a bootstrapped switch, because the inverted channel holds the oxide to the
   gate-source voltage. The stress figures of ``switch_vgs`` therefore leave the gate-bulk pair
   out and count drain, gate, source and junction pairs.

Hold leakage while the next photodiode saturates
   A saturated photodiode settles about 0.22 V below ground on its own junction. With the gate of
   the sample switch at vss, the thick switch then sits at Vgs = +0.22 V against pd and drained
   the hold by 0.37 to 1.23 V in 1 ms at 70 C (``droop_saturated_mv`` of ``droop``). A longer
   switch only buys a factor of a few. Holding the middle of a split switch at vss made even the
   normal droop 76 mV, because the thick device leaks about 150 pA at Vgs = 0 at ff, 70 C. The
   switch is now two halves in series whose middle ``xguard`` pulls to the supply while the cell
   is off, so the half on the hold side sits below Vgs = -0.6 V. The saturated case now droops
   2.1 to 2.8 mV in 1 ms and the linearity figure stays below 0.09 mV.

Droop figure and gmin
   Most of the simulated droop came from ngspice's default gmin of 1e-12 S across each junction,
   about 3 pS on the hold node, which alone droops a 1.6 V hold by about 2.4 mV/ms at any
   temperature. The droop bench, the whole-frame hold bench and the model bench now set
   ``gmin=1e-15``. With the default gmin the CI run on a0a9a28 gave 2.279, 1.970 and 2.684 mV over
   1 ms at tt, ss_cold and ff_hot (2.269, 1.962 and 2.670 mV with the next photodiode saturated).
   With gmin at 1e-15 the CI run on 2761d01, with the shielded core, gave 0.073, 0.046 and
   0.150 mV (0.076, 0.047 and 0.154 mV saturated).

Bottom plate below ground at the hold reset's turn-on
   When the hold-reset cell turns on, its top plate shares charge with the gate before ``xinput``
   conducts, and the floating bottom plate follows it down to -0.32, -0.38 and -0.47 V at
   ss_cold, tt and ff_hot (``switch_vgs`` on f37470c). That forward-biases the n+ junctions of
   ``xinput`` and ``xbottom`` (0.41 um2, 4.0 um of edge) for 10 to 50 ns while the photodiode
   still integrates. Integrating the kit's diode law (jss, jsws, njs and xtis of the
   nfet_g5v0d10v5) over the simulated dips gives 1e-5, 4e-4 and 0.25 fC per turn-on. At ff_hot
   that is twice the 0.125 fC that we allow to reach the photodiode (a thousandth of the 0.1 nA
   floor's charge over 1.25 ms). Changing the turn-on order of the shared cell would disturb the
   drawn sample core, so the hold-reset cell's bottom-plate devices go into a deep n-well on vdd,
   which collects the electrons before they reach the substrate. The cell is not drawn yet, so
   this stands in signoff/pending until it is.

Comparator, reference buffer and bias
-------------------------------------

Folding sinks in moderate inversion
   At the vbn current density an nfet_01v8 has gm/Id of 17 to 23, close to the weak-inversion
   input pair, so a plain mirror sink has 1.4 times the pair's gm and breaks the offset split.
   Each sink is now a 3/4 copy of the bias cell's degenerated device (twelve 4/4 units over four
   res_high_po units), which tracks the reference and lands at 0.45 to 0.49 of the pair's gm.

Native follower length
   nfet_03v3_nvt is modelled only for L from 0.5 to 0.9 um, so the plan's follower of L = 1 um
   does not simulate. Every follower has L = 0.9 um, and the replica in ref_buffer repeats the
   channel's follower, string and sink twice instead of drawing them twice as wide, because a
   wider device falls in another model bin and shifted by 1.5 mV at ss.

Follower mismatch in the decision path
   With followers of 0.42 by 0.9 um, a 30-sample run of the channel follower against the replica
   gave 22 to 23 mV of sigma at the comparator input, against 1.8 mV for the comparator alone.
   A channel 56 mV low at ss_cold takes the window ratio under 2 and the code cycles between 1
   and 2. The followers are now 16 um wide, which brings the decision path (rows
   ``decision_sigma_saturation`` and ``decision_sigma_half``) to 4.0 to 4.2 mV with the seeds
   that CI uses. A second draw of 30 at tt gave 3.5 mV.

Wide followers out of the comparator's range
   A 16 um native at 2 uA runs near its threshold and shifts by only 0.03 to 0.15 V. At sf,
   1.62 V, 0 C that put the half-span threshold at 1.06 V on the comparator, whose tail current
   starts to fall at 0.95 V there. More follower current does little (twice the current adds
   about 25 mV). Three res_high_po units of about 33 kohm each now sit between the follower
   source and its output, and the sink current follows the bias reference, which scales as 1/R,
   so the shift is 0.21 to 0.47 V at both thresholds over the corners and crossings.

Level shift multiplies the sink's mismatch
   With the old 8/4 sink and narrow resistors the decision sigma rose from 3.5 to 5.2 mV, because
   a sink current error appears across the string. The sink is now 16/8 and the resistors
   1.41 um wide. The larger sink draws 2.6 uA instead of 2.0 uA at tt, so the channel power rose
   from 7.6 to 8.5 uW.

Slower bias start-up
   The wider sinks add about 1700 um2 of gate to vbn. At ss_cold the reference current now
   settles 26 us after a 10 us supply ramp ends (36.2 us from the start), against 20 us before.
   The row's limit is 100 us, so the bias generator is not changed.

pfet_01v8 threshold
   pfet_01v8 has a threshold near 1.05 V at L = 4 um, which leaves no headroom at 1.62 V. The
   comparator's mirror loads and common-source stage are pfet_01v8_lvt.

Model check at ss
   A pfet_01v8 of W = 0.42 um, L = 20 um stops the simulation at ss with a fatal parameter check
   (negative Pclm). The start-up pull-up uses W = 0.5 um.

Reference level at ff_hot
   With the first followers the half-span threshold reached the comparator at 1.146 V at ff_hot,
   above the planned common mode of 1.0 V. With the level shift it sits at 0.72, 0.92 and
   1.13 V at ss_cold, tt and ff_hot (``cm_half_v`` of the ``decision`` bench), and the row
   ``comparator_offset_half`` runs the offset there.

Slow DC sweeps
   Under HSPICE compatibility every DC point of the comparator fell back to gmin stepping, at
   about 35 s a sample. The offset deck sweeps in two passes, 0.5 mV steps over +-25 mV and then
   10 uV steps over +-1 mV around the trip point, at about 3 s a sample.

Sample core layout
------------------

Devices off their places
   The first build of ``layout/sample_core.tcl`` had 70 Magic DRC errors, because the devices
   landed away from where the script put them. The fixed box that ``cellname list property``
   returns is already in microns, and the script had scaled it as internal units. It now uses
   the value as it comes.

MIM spacing of via islands (capm.11)
   The m3 islands that carry gate, top and hold up to their plates sat within 1.34 um of a MIM
   top plate. The gate and top islands moved below the arrays and the hold array moved right.

Via enclosure and ring contacts
   via2 and via3 lacked enclosure on their upper metal (met3.4, met4.3), and the tap ring's li was
   too narrow over its corner contacts (li.5). The via procedures now paint pads on both metals,
   and the ring's li is wider.

Extra capacitance under the MIM plates
   Magic extracts about 100 fF from hold to vss and 20 fF across the boost array on top of the
   MIM devices themselves, which lowers the held gain from 0.80 to 0.79 at tt. We keep Magic's
   extraction as the sign-off netlist.

Real-number model
-----------------

The model bench fits every parameter of model/channel.sv at each corner from block runs (DC sweeps
of the followers and the photodiode clamp, and five 3 ms frames with charge steps on both nodes),
then runs sixteen other frames on the transistors and on the model. Each row below is one attempt,
with the largest held-value difference at tt, ss_cold and ff_hot. The hold leakage and the follower
were fitted again later, as the section on the model over the whole hold describes.

Constant leakage and a linear pedestal (0.63, 1.19 and 1.41 mV)
   With one dark ramp for the photodiode leakage and the pedestal taken as linear through three
   samples in the span, the saturated frame and the 6.25 ms frames missed. A saturated sample
   was added to the parameter run, and the leakage became a line through dark ramps near the
   supply and near 0.6 V (about 4 pA/V at tt, which a DC sweep of the photodiode node confirmed).

Pedestal not linear below ground (1.26, 1.54 and 1.52 mV)
   Through the saturated sample at -0.32 V the pedestal line tilted, and the ends of the span
   moved by 1 mV in opposite directions. The pedestal fell 4.1 mV/V near the top of the span and
   only 3.0 mV/V below 0.6 V, so it is now quadratic in the photodiode level.

Photodiode junction capacitance (1.12, 1.08 and 1.43 mV)
   The lowest levels still came out about 1 mV low. A ramp to 0.6 V saw 8.113 pF and a ramp to
   1.3 V saw 8.106 pF at tt, because the junction's capacitance grows at low reverse bias. The
   model now holds the photodiode's charge as a line in the level, fitted from three lit ramps.

Clamp law (0.39, 0.23 and 1.45 mV)
   At ff_hot the saturated frame's photodiode was 0.86 mV off. The fit had taken the clamp as
   -n Vt ln(I / Is) while the model used ln(1 + I / Is), which differ where Is is near 0.1 nA at
   70 C. Both are now written about the current at which the clamp reaches ground.

Hold leakage depends on the level (0.37, 0.23 and 0.67 mV)
   The hold droops 2.5 mV/ms at 1.78 V and hardly at all at 0.11 V (tt), so one leakage figure
   was wrong at both ends. It is now a line through the droop of all five parameter frames, and
   the largest difference is 0.15, 0.20 and 0.19 mV.

Controller link
---------------

Time reversal in d_cosim
   Icarus advances only after ngspice accepts a step, so every control edge lands in the past.
   With the default 1 ns output delay ngspice took accepted steps back, and Icarus stopped with a
   time reversal error (93 times in the first 81 ms run). The d_cosim output delay is now 9 us
   and the step limit 9 us, so every edge lands exactly 9 us after its clock edge. This costs a
   floor of 111 timepoints per ms and takes 9 us off the comparator's settling before each
   strobe.

Clock source
   A clock made of an event-domain inverter feeding itself fails the operating point ("Too many
   iteration passes"). A ``d_osc`` with a constant control voltage works and puts its edges on
   the 10 us grid, and no clock edge costs an analog timepoint.

Icarus and ``$isunknown``
   ``$isunknown`` on a concatenation inside a function gave a wrong result in Icarus 13. The
   testbench uses ``(^{...}) !== 1'bx`` instead.

Controller on the model
-----------------------

The logic bench runs alr_ctrl around sixteen channel models whose parameters come from the design
equations, at each corner's thresholds, and checks every frame against a walk of the code that the
bench computes from the same equations.

Reset applied with no edge
   The first reset test started rst_n at 0, so asserting it gave no falling edge and the
   asynchronous reset never ran. rst_n now starts at 1 and falls.

Model refresh
   With the models refreshing their outputs every 50 us the first full bench took 5 min 53 s.
   The bench's models have no leakage, so their outputs move only on control events, and a
   refresh of 100 ms brings the bench to 23 s.

Checks that let slips pass
   Within 0.1 to 6 nA code 1 never saturates at any corner (at tt that needs 9.25 nA), so a
   controller with no stop at code 1 passed. A glare case of 20 nA now covers it. A controller
   that acts on the level of frame_sync instead of its edge also passed until a case held
   frame_sync high past the end of a frame.

Scene 12 at tt rests below vref
   In the scenes record (Random scenes on mismatched dies: 20 scenes at each corner, offsets
   drawn at 15 mV sigma, three times the project's row) the brightest channel of scene 12 has an
   offset of -20.2 mV. It rests 5.6 mV below vref at tt, inside the amount by which its offset
   moves the saturation trip, so that scene stays in the record as a listed miss. At the decision
   path's own sigma of 4 mV such an offset is about a 5 sigma draw.

Dim light below 0.26 nA
   Below about 0.26 nA the swing stays under half the span even at 20 ms, so the loop rests at
   code 16 with the brightest channel above vref_half. This is the limit of the specification's
   longest integration, not a fault of the loop.

Benches
-------

Solver ringing on the sample line
   At ``reltol=1e-4`` the solver could ring on the sample line through a whole sample, which
   moved that frame's held value by up to 0.5 mV and made the linearity figure depend on the
   level order. The linearity deck runs at ``reltol=1e-5``, where the held values agree within a
   few uV with tighter settings, and ``switch_vgs`` uses the same setting.

Starved followers in the power bench
   The power bench measured its only frame from the operating point, where every hold node sat
   near 0.04 V and each follower drew 0.34 uA of its 2 uA, so it printed 4.34 uW a channel. A
   short first frame now samples every channel inside the held span before the measured frame,
   and the bench prints the follower and comparator currents beside the power.

Decision search window
   Under the planted narrow-follower fault the trip sat up to 151 mV from the threshold, beyond
   the decision bench's coarse sweep of 150 mV either side, and one sample gave no figure. The
   coarse sweep now covers 300 mV either side in the same number of steps.

Code read-back in the whole-circuit decks
   ngspice 45 took ``meas ... find v(code3)*8+v(code2)*4+...`` as the name of one vector and
   stopped both whole-circuit decks with "no such vector" after the full transient. Each bit is now measured on its own and the code is added up with ``let``.

Repeated boot_switch definition
   The netlist of leaf cells that the sign-off tool gathers for each bench holds boot_switch
   twice, once as a listed cell and once as the cell that sample_core uses, so ngspice warns that
   boot_switch is redefined and ignores the second copy. Both copies come from
   spice/boot_switch.spice, so the warning is harmless.

Gate-source voltage judged on the extracted core
   ``switch_vgs`` held the drawn sample core, so the row was judged on its extraction, whose gate
   wiring lowers the boost (1.635 V against 1.674 V on the schematic at tt). The specification
   puts that row on the schematic. The bench now builds the core from ``boot_switch`` and the four
   hold units, with the drawn core's hold wiring as its estimate, and the CI run on 2761d01 gave
   1.673, 1.500 and 1.829 V at tt, ss_cold and ff_hot.

Held value over the whole frame
   Every row judged the held value just after its sample, while the stimulator reads it until the
   next hold reset, up to 50 ms later. The ``frame_hold`` bench holds values sampled at 0.35 and
   1.55 V for a whole 50 ms frame at 70 C, with the next 20 ms integration saturated, and opens
   the step limit to 50 us because only the control edges are fast. A run with a 2 us step at
   ff_hot gave the same change to 1 uV. The CI run on 2761d01 gave 3.80, 2.38 and 7.74 mV at
   tt, ss_cold and ff_hot, a mean of 0.076, 0.048 and 0.155 mV/ms.

Hold reset input device at the sf crossing
   At sf, 1.62 V, 70 C (``make crossings`` on b936c4f) the whole-frame hold reads 18.53 mV, still
   under the 20 mV limit but with little margin, against 7.7 mV at ff_hot. A run of the droop deck
   at that crossing with the device currents saved puts 0.70 pA through ``xinput`` of the
   hold-reset cell, from a hold at 0.60 V into its bottom plate at 0 V with its gate at 0 V, which
   is nearly all of the droop. A longer or stacked ``xinput`` in the hold-reset cell would restore
   the margin. It shares ``boot_switch`` with the drawn core, so the change waits for the
   hold-reset cell of its own that the deep n-well of R29 needs as well.

Shield and LEF view
-------------------

A vss sheet of m5 covers the whole hold array, tied to the hold bottom plates by a column of via4
on the generator's m4 strips at the right edge. The boost array and the gate unit have an m5 cover
of their own on the boost bottom plates' net. An m5 line can therefore cross neither array, and
the hold unit is now 15.5 um so that the hold node keeps the capacitance it was signed off with.
The cell keeps its outline. The layout script also writes the core's LEF view with Magic's ``lef
write -hide``. Its five pins are the tracks that carry the port labels, and everything else is
obstruction, m5 over both arrays included. The probed inner nets stay plain labels. The pins pd,
hold, sample and vdd lie inside the obstruction, so a router can't reach them from outside the
cell, and the channel's floorplan has to bring them to the edge.

The figures before come from the CI run on a0a9a28 and, for the extraction, from ``signoff run
signoff/core.toml`` on bfad286. The figures after come from ``signoff run signoff/core.toml`` and
``signoff sim signoff/grisel.toml BENCH --corner CORNER`` on the commit that adds this note.

.. list-table::
   :header-rows: 1
   :widths: 50 14 18 18

   * - Figure
     - Corner
     - Before
     - After
   * - Wiring of the core, ``sample_core.wiring_fF`` (fF)
     -
     - 177.0
     - 269.4
   * - Area, ``sample_core.area_um2`` (um2)
     -
     - 2495
     - 2495
   * - Extracted wiring from hold to vss (fF)
     -
     - 103.3
     - 175.3
   * - Hold MIM from the kit's model (pF)
     - tt
     - 2.035
     - 1.959
   * - Model's hold capacitance (pF)
     - tt
     - 2.151
     - 2.147
   * -
     - ss_cold
     - 2.412
     - 2.399
   * -
     - ff_hot
     - 1.905
     - 1.910
   * - ``model_gain``
     - tt
     - 0.791
     - 0.7909
   * -
     - ss_cold
     - 0.771
     - 0.7722
   * -
     - ff_hot
     - 0.810
     - 0.8092
   * - ``model_agreement`` (mV)
     - tt
     - 0.150
     - 0.155
   * -
     - ss_cold
     - 0.204
     - 0.212
   * -
     - ff_hot
     - 0.190
     - 0.194
   * - ``core_linearity`` (mV)
     - tt
     - 0.0139
     - 0.0156
   * -
     - ss_cold
     - 0.0209
     - 0.0191
   * -
     - ff_hot
     - 0.0952
     - 0.0954
   * - ``linearity`` (mV)
     - ss_cold
     - 0.0194
     - 0.0179
   * - ``droop`` (mV)
     - ff_hot
     - 2.684
     - 2.676

vss cover over the boost array
   With the boost array's cover on vss, its 13 fF to the boosted top plate lowered the boost, and
   at ss_cold the top of the span (pd at 1.55 V) no longer settled within its 10 us sample.
   ``core_linearity`` read 22.7 mV at ss_cold and stayed near 0.02 mV at tt. On the boost bottom
   plates' net the same coupling adds to the boost capacitor, the cover swings only between 0 and
   pd, and ``core_linearity`` reads 0.019 mV at ss_cold.

Little settling margin at ss_cold
   Extra capacitance from the boosted top plate to vss, added by hand to a copy of the ss_cold
   ``core_linearity`` deck, shows how near the switch runs to that edge. The figure stays near
   0.02 mV up to 7 fF, reaches 0.47 mV with 10 fF and 4.6 mV with 13.4 fF, because the thick
   switch, with its source at 1.55 V, has only about 1.2 V of gate drive there. Any further load on
   the top plate or the gate, or a shorter sample, needs this run again.

Hold capacitance under the shield
   A full vss sheet over the 15.8 um hold units added 76 fF to the hold node, and ``model_gain``
   at ss_cold fell from 0.771 to 0.7657, 0.0037 above its bound of 0.762. A slotted sheet (seven
   1.6 um fingers with 2.96 um slots, which still leave no room for an m5 line at its spacing)
   saved only 15 fF, because Magic prices each finger edge over m4 at 83 aF/um and a finger then
   costs as much as about 4 um of full sheet. The hold units are now 15.5 um instead, which takes
   76 fF of MIM off the hold at tt and brings ``model_gain`` at ss_cold to 0.7722.

The model over the whole hold
-----------------------------

The model bench now fits the hold leakage from DC points with the hold forced by a source, fits
the follower over the held span only, and adds three frames of the datasheet's 50 ms period at the
bottom, middle and top of the span. Their held values are compared at the end of each whole hold
as well, and the output at every settled point in the span. Every deck of the bench runs at gmin
1e-15 S. The figures below are from ``signoff sim signoff/grisel.toml model`` on commit 9b4d809 at
each corner, against the same command on commit bfad286 before the change.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Hold leakage at 1 V, default gmin, DC points (pA)
     - 3.003
     - 3.000
     - 3.288
   * - Hold leakage at 1 V, gmin 1e-15 S, DC points (pA)
     - 0.0062
     - 0.0031
     - 0.290
   * - Hold leakage at 1 V, droop line of bfad286 (pA)
     - 2.943
     - 2.992
     - 2.814
   * - Transistors' droop over a whole hold, top of the span (mV)
     - 0.189
     - 0.100
     - 7.690
   * - Model against transistors, just after the sample (mV)
     - 0.124
     - 0.200
     - 0.204
   * - Model against transistors, end of the whole holds (mV)
     - 0.039
     - 0.078
     - 0.190
   * - Model's output against the transistors' out (mV)
     - 0.076
     - 0.094
     - 0.161

The default-gmin row comes from the leakage decks of the same runs, with the gmin line taken out
and run by hand. Its slope is 3.0 pA/V at every corner, which is the 1 pS that the default puts across
each of the three junctions on the hold.

Hold leakage made of gmin
   The droop line of bfad286 gave 2.8 to 3.0 pA at 1 V, and the same DC points give 3.0 to 3.3 pA
   under the default gmin but 0.003 to 0.29 pA at 1e-15 S. The model followed the simulator's
   gmin, not the devices, and its line also leaned on a droop at 0.2 V below the span. The
   leakage is now a line through 21 DC points from 0.55 V to the supply, which stays within
   1.6 fA of the points at ff_hot.

Follower fitted through its sink's knee
   The quadratic fitted from 0.15 V was 15.2, 21.0 and 11.1 mV off inside the held span at tt,
   ss_cold and ff_hot. A quadratic from 0.55 V was still 1.09 mV off at 0.55 V at tt, so the law
   has a cubic term, fitted from 0.55 V to the supply, and is within 0.10, 0.21 and 0.15 mV. At
   the two thresholds the old law was 4.9 to 12.7 mV off and the new one is within 0.04 mV, so the
   replica's v_cmp, which uses the same law, moves by as much.

Time step too small on a saturated frame
   With gmin at 1e-15 the comparison stopped at ss_cold with a time step too small at the close of
   the saturated frame, with the trouble on pd. Gear integration passed there but stopped at the
   hold reset of the parameter run's saturated frame, and at the close under the planted
   hold-reset fault at every corner. The trouble comes from the kit's photodiode junction, forward
   biased 0.3 to 0.4 V below ground, because both failing cases ran with a plain diode in its place
   in a copy of the deck. A current tolerance of 10 pA in place of the default 1 pA let every case
   run at first, but the CI run on f9af279, with the shielded core, stopped again at ss_cold
   under the planted fault, first in the parameter run and then, with a charge tolerance of
   0.1 aC, at the close of the comparison's saturated frame. Three settings were then run through
   the bench at every corner, clean and under the fault, and the transient decks now take a current
   tolerance of 100 pA, a charge tolerance of 0.1 aC and 100 iterations a step, which ran every
   case. The clean figures moved by a few uV.

Step limit over the whole holds
   With the step opened to 50 us everywhere but near the control edges, at tt the photodiode of the
   4.6 nA frame ended 0.098 mV away from a run at 5 us. Breakpoints every 25 us from each
   photodiode release to just after its reset and a 30 us limit elsewhere stay within 0.004 mV of
   the 5 us run at all three corners. The bench takes about 28 s a corner with three corners at
   once, against about 22 s before, so ``minutes`` on the model bench is 4.

Planted hold-reset fault
   Under tests/faults/hold_reset_unboosted.patch, in a copy of the project, ``error_mv`` is 4.69,
   121.5 and 0.916 mV at tt, ss_cold and ff_hot, so ``model_agreement`` fails at tt and ss_cold.
   Before the change it was 1.21 mV at ff_hot. The hold reset row misses at every corner
   (326, 837 and 316 mV).

Power-up
--------

While rst_n is low the hold nodes float, and after power-on they sit near 0 V (between -0.37 and
-0.19 V in the power-up bench at 6 nA), which the follower would pass to the stimulator as the
brightest level until the first sample, up to 60 ms after power-on with the chip's 50 ms
frame_sync. From the first clock edge after the release of rst_n the controller now gives a
two-tick hold reset at once and then one every 10 ticks, until the first frame's own hold reset.
A start-up pulse starts only where it can end one idle tick before that hold reset, so rst_hold is
never high for more than two ticks in a row and never meets a sample.

The power-up bench ramps the supply and both thresholds from 0 in 100 us and releases rst_n at
50 us or at 150 us. The table gives powerup_dark (the lowest of the 16 holds from 100 us after the
later of the release and the end of the ramp until the first sample, less the held level of
vref_half) from ``signoff sim signoff/grisel.toml powerup`` on commit 0f4aa6f, and the same
figures again on commit 6ea8e40. One case takes 2.5 min of CPU at tt and ff_hot and 3.2 min at
ss_cold.

.. list-table::
   :header-rows: 1

   * - Corner
     - Release at 50 us (mV)
     - Release at 150 us (mV)
   * - tt
     - 437.6
     - 434.8
   * - ss_cold
     - 447.5
     - 444.9
   * - ff_hot
     - 435.3
     - 434.0

Lowest point at each turn-on of the hold reset
   Between start-up pulses every hold stays within 1.5 mV of the supply, yet the figure sits about
   45 mV lower. At each turn-on of the hold reset the hold dips by about 40 mV for 0.2 us before
   it settles at the supply (seen over the first 1.5 ms at tt with the release at 150 us). The
   figure keeps that dip, since the stimulator sees it too.

A lone first pulse passes after the ramp
   With the release after the ramp, a controller that keeps only the first start-up pulse still
   met powerup_dark at tt (423.0 mV), since one reset on a settled supply lasts until the sample.
   Released at 50 us it failed (-202.0 mV), because its one reset came at 64 to 84 us, on a
   supply still rising from 1.15 to 1.51 V, and the lowest hold read 1.118 V.
   The row keeps both cases for that reason, and the controller testbench checks the whole pulse
   train.

Planted fault
   With the start-up flag reset low (tests/faults/startup_flag_reset_low.patch) no start-up pulse
   is given, and powerup_dark at tt read -1519.0 mV with the release at 50 us and -1507.6 mV at
   150 us, with the lowest hold at -0.20 and -0.19 V.

Small move of system_tt
   After the change system_tt at tt gave a window position of 0.777 against 0.776, with the same
   code in every frame and final code 1. The old controller with the new rst_n wiring gave 0.7757,
   so the release of rst_n from the deck moves nothing. With the start-up pulses the run takes 36%
   more timepoints, and the held values differ from the old controller's by -0.5 to +0.6 mV over
   the first two frames and by +1.2 mV on every channel at 81 ms. system at tt moved the other
   way, to 0.596 against 0.597 and to 0.869 against 0.870 after the light drops, with codes 1 and
   3 as before. This is taken as the solver's spread at ``reltol=1e-4`` and was not isolated
   further.

Low-power and manual modes
--------------------------

In low-power mode the controller raises cmp_en only from 100 ticks before the sample to the end of
the second look, and the comparators and the reference buffer's replica sinks are off for the
rest of the frame. In manual mode the frame integrates for code_in and the search stands still.
The figures below come from single-bench runs with ``signoff sim`` unless a run is named.

Switching the tail alone saves nothing
   In a folded cascode the supply current is the folding sinks' current. With only the tail off,
   the mirror loads carry the sinks' current instead, and the channel still draws about 8 uW
   against the 6 uW of ``lp_channel_power``. The enable therefore opens the tail, both folding
   sinks and the common-source sink, and pulls ``second`` high so that sat rests low. The planted
   fault tests/faults/comparator_enable_tail_only.patch leaves the three sink switches on, and
   ``lp_channel_power`` read 8.525 uW at tt on a patched copy. Since the comparator was drawn the
   same slip is a patch to layout/comparator.tcl (the three switches and the sinks' bias switch
   with their gates on vdd), which read 8.527 uW.

Enable edges kicked the shared bias lines
   With switches on the sinks' drains alone, each cmp_en edge moved vbn by up to 130 mV, because
   the large sinks change their channel charge as their drains open and close, and that charge
   came from vbn. The channel followers share vbn, so every output moved by 0.73, 0.84 and 0.95 V
   at ss_cold, tt and ff_hot for about 20 us. Minimum switches now cut the sinks' and the tail's
   gates from vbn and vbp while off, so the gates keep their own charge. Pulling the folding nodes
   low while off only moved the kick to the turn-off edge, and reconnecting the gates 5 to 10 us
   late gained nothing, so neither was kept.

Outputs still move at each enable edge
   With the gate switches the outputs still move by 0.12, 0.22 and 0.31 V at ss_cold, tt and
   ff_hot, and by more than 0.1 V for about 1 us, at the rise of cmp_en after a whole idle
   (``out_disturbance_mv`` of the wake-up bench, which no row judges). During the idle the sinks'
   floating gates drift from 0.62 to about 0.48 V at tt, and at the rise the reconnection and the
   comparator inputs' own coupling move vbn by about 16 mV, which each follower multiplies. The
   start of the second look moves the outputs too, by about 0.12 V for 10 us at tt in either mode,
   through the comparator inputs when vcmp steps up. A separate bias line for the followers would
   remove the part that reaches them through vbn. It is not built, and the datasheet states the
   outputs' quiet windows.

Tail gate switch type
   A PMOS switch cannot pass vbp at ss_cold, where it sits at 0.44 V, so the tail's gate switch
   is an NMOS like the sinks'.

Gate switches barely on at ss_cold
   With standard nfet_01v8 gate switches, which are only just on at 1.62 V and 0 C, 4 of the 60
   offset samples at ss_cold landed on false DC points and the sigma read 1.846 mV instead of
   1.814 mV. The gate switches are now nfet_01v8_lvt, and every sample is back on its old value.

Replica shift from its enable switches
   With 1 um switches under the replica sinks, ``model_replica_shift`` read 0.30 mV at tt, because
   their 3 mV drop changes the sink current a little. The switches are now 4 um, and the shift
   reads 0.06 to 0.13 mV.

vcmp rises during the idle
   With the replica sinks off, the replica followers keep charging vcmp through their
   subthreshold current, and at tt it reaches 1.31 V by the end of a 47.6 ms idle, above the
   half-span level of 0.92 V where the second look left it. At the rise of cmp_en the sinks start
   with their gates on vbn and pull it down within about 20 us, so the 0.75 to 0.95 ms that the
   design review (R34) expected does not appear. ``vcmp_settle`` reads at most 0.011 mV at the
   first strobe.

Fresh mismatch draws in the decision deck
   The reference buffer's new devices come before the follower and the comparator in the decision
   deck, so its 30 samples are new draws of the same distribution. The decision-path rows read
   2.8 to 3.1 mV against 4.0 to 4.2 mV before, which is the spread of a 30-sample sigma and not an
   improvement. In the comparator the enable devices come last, so the offset rows keep their draws
   and moved by at most 0.01 mV.

Two ticks of frame_sync latency
   frame_sync now passes two flip-flops before the edge detector, so a frame starts two ticks
   later than before. The co-simulated controller's frame timer raises frame_sync two ticks
   earlier and holds it for its two-tick minimum, so every whole-circuit bench keeps its frame
   timing. An Icarus run of the old and the new controller inside that frame timer gave the same
   control edges to the nanosecond over the first 40 ms.

Decks left on the channel's old ports
   The first whole run after the enable failed droop, hold_leakage_saturated and frame_hold with
   "too few parameters for subcircuit channel", because those two decks place the channel
   directly and still had its ports from before cmp_en. They now tie cmp_en to vdd, so their
   comparator runs as before, and the droop and frame-hold figures came back to within 1 uV.

Mode pins left open in the co-simulation
   With the new controller and the old co-simulation wrapper, manual floated in Icarus, the
   frame counter went unknown and no frame ended. The wrapper now takes lp from the deck and
   ties manual and code_in low, since the whole-circuit benches run the search.

Faults on one core each
   signoff gives each planted fault an equal share of the cores, so with five faults on an
   eight-core machine each fault gets one. The narrow-follower fault, aimed at
   ``decision_sigma_saturation``, would then run its 90 decision samples one at a time, about
   22 minutes. It now aims at ``model_replica_shift``, which the same slip fails by 98 to 108 mV
   (a run on a patched copy). The faults check took 209 s in the CI run on b8609ce, against
   694 s for the four faults before.

Slower DC sweeps with the enable devices
   In the CI run on b8609ce the offset and decision samples took 2068 and 3359 s of CPU time in
   all, against 862 and 1799 s before the enable (a run of fa8083d on this machine), and the spec
   check took 1300 s against 774 s. The devices add nodes to every comparator and replica, and
   each DC point still falls back to gmin stepping. The whole CI run took 25.4 minutes, since the
   faults check gained more than the spec check lost, so the sweeps were left as they are.

System bench in low-power mode
   With lp high the system bench gave window positions of 0.594, 0.521 and 0.641, and 0.869,
   0.861 and 0.873 after the light drops, the same codes in every frame as with lp low and
   positions within 0.001 of the run on 2761d01. The comparators wake 100 ticks before each
   sample after an idle of about 1.25 ms at code 1, a shorter idle than on the chip, which the
   wake-up bench covers with a whole 47.6 ms idle.

Hold reset cell, the model below the span and the port-read power
-----------------------------------------------------------------

The hold reset is now a cell of its own (spice/hold_reset.spice, drawn by layout/hold_reset.tcl
in 599 um2). One minimum g5v0d10v5 NMOS runs from vdd to hold, and a 6 um MIM boosts its gate to
about 1.8 times the supply. An inverter drives the capacitor's bottom plate between the rails, and
``pull``, the NOR of rst_hold and the bottom plate, drives both the gate pull-down and the
top-plate switch. Off, the switch sits at Vgs = -hold, below -0.6 V over the held span. The
entries above on the hold reset's ``xinput`` and its bottom plate describe the earlier cell, a
second ``boot_switch``. The figures below come from single-bench runs with ``signoff sim``
unless a run is named.

Gate and bottom plate below vss in the plain cell
   In the first form one inverter gated both the top-plate switch and the pull-down, and a second
   drove the bottom plate. At turn-on at tt the gate went to -0.27 V and the bottom plate to
   -0.22 V, because the pull-down let go and the top-plate switch opened on the same 0.1 ns edge
   while the bottom-plate driver was between states. Cross-coupled NORs for non-overlapping
   phases then left ``pull`` floating at turn-off, and it went to -0.44 V.

Control edges kicked the capacitor pair
   With ``pull`` as the NOR of rst_hold and the bottom plate every node was driven, but the bottom
   plate still reached -0.25 V at turn-on and ``pull`` -0.37 V at turn-off. The capacitor pair has
   only a few fF to ground, so the 0.1 ns edges of the standard-cell buffer kicked it through the
   devices' overlap. A narrower bottom-plate driver made it worse (-0.31 V), and a long first
   inverter let the rst_hold edge kick ``onb`` itself to -0.72 V. About 20 fF of MIM on ``onb`` and
   on ``pull`` slows their edges to about 1 ns. The lowest n-type node is then -0.05 V at tt on
   the schematic and -0.09 to -0.11 V on the extraction (``switch_vgs``).

Injected charge from the drawn cell (R29 again)
   On the extraction the lowest node dips to -109 mV for 1.9 ns at ss_cold, -93 mV for 1.2 ns at
   tt and -89 mV for 0.7 ns at ff_hot, each at turn-on on the bottom plate or the gate, which
   carry one minimum drain each (0.1218 um2, 1.42 um). With the kit's junction law that is 7e-11,
   1.3e-9 and 1.3e-7 fC a turn-on, against the 0.125 fC bound, so the cell needs no deep n-well
   and hold_reset_wells has left signoff/pending.

Leakage at the sf crossing
   The new cell leaks about 0.02 pA from hold at 70 C, mostly through the switch's source
   junction. The hold_reset_leakage bench reads 0.41 to 0.52 mV over 50 ms at the three corners
   on the extraction, and 0.46 mV at sf and fs with 1.62 and 1.98 V on the schematic (one run of
   a configuration written for it and not kept). The whole-frame hold at sf, 1.62 V, 70 C fell
   from 18.53 mV to 1.21 mV on the extracted cell, and ``make crossings`` on 96af557 gave at most
   1.36 mV at every crossing.

Planted fault that gave no value
   The first layout slip took the precharge device's gate to the vdd track. Its top plate then
   floated at DC, the model bench's leakage sweep at ss_cold gave currents of up to 1 uA at some
   points, the leakage fit stopped, and the bench gave no figure there (``signoff run --only
   faults`` on 5fa33e2). The slip now takes the precharge gate to the tap ring. The top plate
   stays at the supply, the switch is never boosted, and ``model_hold_reset`` reads 643, 667 and
   595 mV at tt, ss_cold and ff_hot on a patched copy, with a figure at every corner.

The old model missed a saturated whole hold
   Below about 0.3 V the hold's leakage reverses and grows towards ground with an e-fold of 37 to
   48 mV. The leakage line fitted from 0.55 V still discharged a saturated hold, and the cubic
   follower law went negative below the sink's knee. With a whole 50 ms frame at 6 nA added to the
   comparison, the old model missed by 5.8, 0.9 and 34.5 mV at the hold and 121, 192 and 62 mV at
   the output at tt, ss_cold and ff_hot. The leakage is now fitted from 0.05 V as a line less a
   charging current ``HOLD_REVERSE_A`` exp(-v / ``HOLD_REVERSE_FOLD_V``), and the follower as the
   cubic plus a smoothed knee term, with the span's points weighted 16 times so that the knee
   costs nothing in the span. The saturated whole hold is then within 0.12 mV at the hold and
   0.13 mV at the output.

Reversal below the span is not the hold reset's
   Swapping the second ``boot_switch`` for the new cell changed the charging current below the
   span by only 3 to 9% (5.0, 0.21 and 154 pA at ground at tt, ss_cold and ff_hot), so nearly
   all of it comes through the sample core's switch and other devices on hold, not through the
   hold reset.

Leakage sweep short of the supply
   The first sweep from 0.05 V stopped about 30 uV short of the supply at ss_cold and ff_hot,
   because its step was printed with six decimals and the rounding added up over 70 steps. The
   bench's end-point check caught it, and the step is now printed with nine significant digits.

Channels moved down a level by the power deck's split
   To read channel 0's blocks at their supply ports, the power deck places them at its top level
   beside ``array_rest``, a subcircuit of the bias, the reference and channels 1 to 15 that
   ``array`` also uses. The array is the same circuit, but channels 1 to 15 sit one level lower,
   at ``xarray.xrest.xchannelN``, so the whole-circuit decks' hold probes had to follow. The
   comparator's figure is now its supply current, 0.0742 uA with lp high against 0.0753 uA as the
   sum of its five sinks.

Whole-circuit decks on gmin 1e-15
   Under the default gmin a floating hold falls by about 2.4 mV/ms at 1.7 V, which is the
   simulator and not the devices. The system, system_tt, power-up and power decks now run
   ``gmin=1e-15`` like the hold benches. Each converged, the held values rose by 2 to 5 mV, every
   code stayed the same, and the iteration counts moved by -7 to +2%.

Core configuration without the hold reset
   The first CI run after the merge (on 96af557) failed core.toml. Its linearity deck places the
   hold reset, which had been a ``boot_switch`` that the sample core's schematic brings along, and
   the new ``hold_reset`` cell was not in that configuration, so ngspice met an unknown subcircuit.
   A hold reset listed with no layout fails the row as "no layout yet", so core.toml now lists the
   drawn cell, and its DRC, LVS and lef checks run in core.toml as well as in hold_reset.toml.

Follower and comparator drawn
-----------------------------

The follower (layout/sf_buffer.tcl, signoff/follower.toml) and the comparator
(layout/comparator.tcl, signoff/comparator.toml) are drawn, and every bench that holds them
simulates their extractions. The comparator's cell holds one instance of ``comparator_stages``,
the schematic leaf with every device, which the offset benches instantiate so that the
specification's offset row stays on the schematic. The figures below come from single-bench runs
with ``signoff sim`` unless a run is named.

False DC states at ss_cold
   The offset and decision benches found each trip on a fine DC sweep. Under the HSPICE
   compatibility mode that the kit needs, ngspice solves every point of a DC sweep from scratch
   (a full operating point with junction start-up) instead of from the point before. At ss_cold
   gmin and source stepping failed on some points, and the fallback left the comparator in a
   false state, with ``first`` at 0.57 V where its neighbours sat near 1.4 V and sat low against
   2 mV of overdrive. The first crossing was early on 14 of 30 decision samples and 2 of 30
   offset samples at ss_cold (offset 0.12 and -0.81 mV where the circuit trips at 0.59 and
   -0.54 mV). Both benches now sweep a triangle in a transient, which follows the circuit from
   one step to the next, and take the mean of the rising and falling trips of a slow triangle
   (0.2 mV/ms) that a fast one places. On the schematic blocks the decision sigma at ss_cold went
   from 3.136 to 2.966 mV at vref and from 2.964 to 3.008 mV at vref_half, and tt and ff_hot moved
   by at most 0.002 mV. The other offsets moved by 10 to 20 uV, all the same way, and no offset
   sigma moved by more than 0.002 mV.

Bisection on single operating points
   The first attempt at a faster decision bench halved a 600 mV bracket with single operating
   points and swept only the last 0.15 mV. At ss_cold one sample of thirty ended with no trip in its
   fine sweep. An operating point is solved from scratch as a DC point is, so it can land on the
   same false state, which most likely sent the bisection the wrong way. The triangle replaced it.

Lag of the triangle
   The comparator trips late on a ramp, by the ramp rate times its delay near zero overdrive.
   At 0.2 mV/ms the rising trip is 0.06 to 0.10 mV past the falling one in the decision bench
   and 0.02 to 0.09 mV in the offset bench (printed as ``lag_*_mv``), and the mean cancels that to
   first order. On one ss_cold sample the means of a
   6 ms and a 60 ms ramp over 6 mV agreed within 0.04 mV. The transient also costs less: a
   decision run takes about 4 s of CPU, where the DC sweeps took about 50 s.

Follower settling budget
   The plan gives the follower 0.6 ms because it slews about 1.05 V into 0.92 pF at 2.2 uA, which
   it puts at 0.44 ms. It is 0.44 us. The drawn follower settles within 1 mV in 1.8 to 1.9 us at
   every corner, so ``follower_settle`` holds its 0.6 ms limit with more than two orders of
   margin and would pass a follower far slower than this one. The limit is left as the plan
   sets it.

Settling figure refused as not in ms
   signoff refused the follower's first figure, 0.0018 ms against a 0.6 ms limit, as not printed
   in the row's unit, since it sits so far below the limit. The figure is right (the follower slews
   in under 1 us), so follower.toml and comparator.toml list their figures in ``as_printed``.

Waveform file names in the control section
   ``wrdata settle_$case.txt`` made ngspice look for a variable named ``case.txt``, so the
   follower bench wrote no waveforms. The name is now written ``settle_{$case}.txt``.

Via landings at wire ends
   In the follower, 0.3 um landings where a wire ends failed KLayout's via.5a and m2.5 and Magic's
   matching rules. The script's ``via_end`` gives them 0.46 um.

Thick-oxide marker beside thin taps
   The kit's rule diff/tap.23 keeps hvi at least 0.18 um from any diff or tap that it does not
   mark. Neither Magic's rules nor the KLayout deck that signoff runs check it against a tap, and
   the native's marker ended 0.115 um from the cell's thin tap ring and the resistor strip's ring.
   The native now sits 0.07 um further right in a cell 0.14 um wider, so the marker ends 0.185 um
   from both. The kit's sky130A.lydrc, run by hand with its front-end rules on, finds no
   hvdifftap.23 in any of the four drawn cells; CI does not run that deck.

Resistor strip and the long link
   The three 143 um res_high_po bars are one generator strip, and each bar runs its length, so one
   link between bars must run it too. It is ``shift_2``, which lets source and out both leave at
   the strip's top end, away from where hold and pd may cross the cell.

Guard rings of different devices
   In the comparator, rings of different generator cells that shared a line (a sink beside its
   resistor group, the tail beside its switch) failed Magic's rule on overlapping subcells and
   licon.2. Only identical devices share ring lines now, and other rings keep 0.44 um between
   their centre lines.

Unused gate pads under the met1 area rule
   On l = 0.15 um devices the generator's unused gate pad is 0.29 by 0.23 um, under the
   0.083 um2 of met1.6. The comparator's script grows each one to 0.29 by 0.29 um.

Terminal lanes of thin devices
   The lane offset in layout/draw.tcl (half of l plus 0.35 um) fits only the g5v0d10v5 devices.
   For 1.8 V devices the lanes now sit on the diffusion strip's outer edge, 0.14 um clear of a
   gate lane.

Sources tied only through the substrate
   LVS refused ``inv_n``, ``en_n`` and ``cs_sink``, whose sources reached vss only through their
   own guard rings and the substrate. Each source now runs in metal to the tap ring.

Probe names under a layout fault
   Without LVS, as under a planted layout fault, the extraction names inner nets by their labels,
   while a matched run names them ``xstages_first`` and so on. The comparator's labels now carry
   the flattened names, so a probe reads the same net either way.

Split comparator refused
   A configuration that listed ``comparator`` but not ``comparator_stages`` stopped with "the
   schematic of comparator has no .subckt comparator_stages". grisel.toml lists the leaf as a cell
   with no layout key, and comparator.toml gives both files as the cell's schematic.

vcmp kicked by the decision step
   In the decision-time bench the 1 V step on out moves vcmp down by about 280 mV through the
   comparator's input, because only one comparator and 20 fF sit on it. It recovers in about 1 us,
   far inside the 0.3 ms.

Decision path on the extracted blocks
   With the follower and the comparator extracted, the decision sigma reads 2.964, 3.015 and
   2.906 mV at vref and 3.005, 3.076 and 2.936 mV at vref_half (tt, ss_cold, ff_hot, whole
   ``signoff run`` on 8e76fbd), against 2.899, 2.966 and 2.834 mV and 2.930, 3.008 and 2.856 mV on
   the schematic blocks with the same bench. The extraction splits the pair and the sinks into
   fingers and adds dummies, so every sample draws its mismatch afresh, and a 30-sample sigma
   has a standard error of about 13% (0.4 mV here), so the move of 0.05 to 0.08 mV is within the
   spread of the sampling alone.

Decision sigma and the order of the extracted devices
   Each mismatch sample draws its numbers in the order that the netlist lists the devices, and
   Magic lists the follower's native and its sink in an order that the layout sets. Since the
   native moved 0.07 um (Thick-oxide marker beside thin taps) the native comes first, and the
   decision sigma reads 2.518, 2.551 and 2.477 mV at vref and 2.542, 2.604 and 2.495 mV at
   vref_half (CI run on 5c47c88), against 2.964, 3.015 and 2.906 mV and 3.005, 3.076 and
   2.936 mV before. The tt decks of that run, rerun by hand with signoff's start-up file, give
   2.518 and 2.542 mV as they stand, 2.967 and 3.006 mV with the two devices listed the other way
   round, and 2.964 and 3.005 mV with the earlier layout's extraction. So the move is the
   sampling, not the circuit. ss_cold and ff_hot were not rerun.

Whole-circuit benches slower on the extracted comparator
   With all sixteen comparators extracted, system_tt took 861 s where it took 533 s on the
   schematic comparator, for about the same number of iterations (94,580 against 102,192), so
   each iteration costs more. The extracted cell carries 242 capacitors, most of them between its
   own nets and many under 1 fF, and 38 devices where the schematic has 30. Which of the two costs
   more was not measured. The whole sign-off's spec check still fell from about
   1,230 to 1,530 s to 912 s, because the offset and decision benches now take about a tenth of
   their old CPU time.

Whole-circuit benches past their time-out on a slower host
   A clean-clone CI run on 6ac5969, on an 8-core host whose processor reads 2.0 GHz, failed
   grisel.toml: system and system_tt had logged frames only up to 48.7 of their 82.3 ms, at every
   corner, when their 20-minute time-out ended them, so system, system_tt and system_recovery gave
   no value. The other 30 rows and the five faults passed. The power-up runs took 525 to 575 s of
   their 600 s, where grisel.toml's comment gives about 3.5 minutes, and the faults check took
   778 s against 352 to 470 s in the CI runs before, so the benches ran about 1.7 to 2.7 times
   slower. grisel.toml now sets ``patience = 3``, which triples every time-out. In the CI run on
   85013a4 on the same host, system and system_tt took 1597 to 1619 s and every row passed.

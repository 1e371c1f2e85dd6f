Design review
=============

The plan was reviewed before design work by reviewers who worked concrete cases through it
(headroom, range, stability and start-up at the worst corner, the logic's sequences and the CPU time
of the longest runs). Each fault below was shown with a failing case and then fixed in the plan. A
second reading of the plan later added two cases on the benches themselves (R10 and R11). No limit
was eased for any of them.

Where the covering run is still on the pending list, the fault is not yet shown to be fixed, and the
row says so.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A fixed up-step level (photodiode at 0.95 V) leaves a window of swing ratio 1.58 to 1.90,
       narrower than the factor of 2 from code 1 to code 2. At ff_hot with 6 nA the loop cycles
       between code 1 (too little swing) and code 2 (saturated).
     - breaks a locked row
     - The half-span threshold is a swing, 0.48 V below vdd in the hold domain, so the window ratio
       becomes 2.04 to 2.7.
     - ``system`` at every corner (6 nA, walks to code 1 and holds), ``system_tt`` with a light of
       4.6 to 5.4 nA at code 1 or 2
   * - R2
     - The switch gate-source voltage reaches 1.986 V at ff_hot with the plan's 10 fF of gate
       parasitics, and more with a saturated photodiode at or below 0 V, which the bench never
       drove.
     - breaks a locked row
     - A MIM capacitor of at least 0.11 C_boost on the gate net keeps alpha at 0.90 or less at every
       cap corner.
     - ``switch_vgs`` with the photodiode at 0 V and below, at every corner
   * - R3
     - An 8 um2 pfet_01v8_lvt input pair alone gives 5.4 mV of offset sigma.
     - breaks a locked row
     - Input pair of at least 60 um2 each, folding sinks and loads of at least 16 um2 with small gm
       ratios. The larger gates stretch the settle phase to 1 ms and the second look to 400 us.
     - ``offset``, 30 samples at every corner
   * - R4
     - The hold node floated through the whole integration with the hold reset device at
       Vgs = 0, so leakage at ff, 70 C sagged it by up to 200 mV before the sample.
     - threatens the model row
     - The hold is reset in the last two ticks before the sample, and both input-side devices are
       long or stacked.
     - ``droop`` at 70 C at every corner; ``model_agreement``
   * - R5
     - A 4-bit register holding the code cannot hold 16, so stepping up from 15 wraps to 0.
     - breaks function
     - The register holds code - 1, resets to 7 and saturates at 0 and 15.
     - Icarus testbench of the controller (``make test``); ``logic_bench``, whose planted fault
       ``code_wraps_past_16`` brings this wrap back and is caught
   * - R6
     - 1.8 V devices in the gate pull-down see 2.3 to 3.8 V from the boosted net every frame.
     - device overstress
     - Every device between the boosted net and a low node is a g5v0d10v5 thick-oxide device.
     - ``switch_vgs`` prints the worst terminal voltage of every boot_switch device; row
       ``thin_device_stress``, met once no 1.8 V device was left in either switch
   * - R7
     - The sample and the photodiode reset ended and started on the same edge, so the reset poured
       current into the closing switch and moved the held value by 0.3 to 4 mV.
     - breaks margin
     - One idle tick separates every pair of switches that must not conduct together.
     - ``linearity`` at every corner; Icarus testbench of the controller checks the idle ticks
   * - R8
     - With the clock as an analog pulse, nine frames of the whole circuit take over half an hour
       a corner.
     - breaks CI time
     - clk and frame_sync stay in the event domain, frame_sync follows each frame's end by 1 ms,
       and the light-step run stays within 12 frames.
     - CPU time and timepoints logged by ``system`` and ``system_tt``
   * - R9
     - The comparator common mode at the half-span threshold at ss_cold came to 0.97 V against a
       range of 1.0 V.
     - breaks margin
     - The follower's shift keeps the comparator inputs low. With today's level-shifted followers
       (R22) the ``decision`` bench puts the half-span threshold at 0.72, 0.92 and 1.13 V on the
       comparator at ss_cold, tt and ff_hot, inside its input range, which ends near 1.05 V at
       ss_cold and above 1.7 V at ff_hot.
     - ``system`` at ss_cold, which uses both thresholds; ``comparator_offset_half``
   * - R10
     - The all-corner ``system`` run only walks down to code 1, the counter's lower stop. A
       comparator stuck at "saturated" would walk the same way and pass, so no slow or fast corner
       shows an upward step or a working low-swing decision.
     - hides a fault
     - After holding code 1 in bright light (6 nA), the bench dims the brightest photodiode to
       1.5 nA, so that code 1 and code 2 swing too little and the code must climb to 3 and hold
       there. The project's own row places the dim frame's brightest held value inside the window.
     - ``system`` at every corner: rows ``system`` and ``system_recovery``
   * - R11
     - The start-up figure is measured against the current's own final value, so a constant-gm cell
       that stays in its zero-current state passes. The fast 10 us ramp can also kick the loop on
       through coupling where a slow supply would not.
     - hides a fault
     - The bench also ramps the supply over 10 ms, and the project's own rows hold the final current
       near its design value after both ramps and the slow start-up time to 100 us.
     - ``bias_startup``: rows ``bias_startup_slow`` and ``bias_current``

Review of the first cut and of the plan for the drawn core
----------------------------------------------------------

The first cut was read and run again on a clean clone, its blocks' shortest benches at the crossing
corners among them, and the plan for the drawn core and the model was read against the sign-off
tool's manual. R12 to R21 are the faults shown there.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - Each decision carries the mismatch of the channel follower and the replica follower, native
       devices of 0.42 by 0.9 um, 23 mV of sigma at the comparator input. A channel 56 mV low at
       ss_cold brings the window ratio under 2 and the R1 limit cycle back.
     - breaks function on some dies
     - See the decision-path change below (R22 on).
     - rows ``decision_sigma_saturation`` and ``decision_sigma_half``
   * - R13
     - The power bench measured its only frame from the operating point, with the hold nodes near
       0.04 V and the followers drawing 0.34 uA of their 2 uA, and printed 4.34 uW a channel.
     - wrong figure on a locked row
     - A short first frame samples every channel inside the held span and the measured frame starts
       from those values. The bench prints the follower and comparator currents beside the power.
     - ``channel_power``
   * - R14
     - A saturated photodiode falls below ground, which put 2.23 V across the 1.8 V main switch, and
       control edges kicked the cell's inverters to 2.0 to 2.06 V at ff_hot.
     - device overstress
     - Every device of ``boot_switch`` and the photodiode reset is a g5v0d10v5. A clamp on pd was
       not used (R21). The saturated photodiode then made the thick switch leak the hold away, which
       the split switch with its guarded middle node fixes.
     - rows ``thin_device_stress``, ``thick_device_stress`` and ``hold_leakage_saturated``
   * - R15
     - The comparator offset was run only at the saturation threshold's common mode.
     - unverified function
     - Offset at the half-span common mode as a row of its own.
     - row ``comparator_offset_half``
   * - R16
     - The kit's MIM generator draws at most 30 by 30 um, so a 31.6 um hold capacitor can't be drawn.
     - blocks the layout
     - Four hold units (15.5 um since the met5 shield), nine 3.4 um boost units and one 3.4 um
       gate unit, as repeated instances.
     - core.toml LVS
   * - R17
     - Once the core is extracted flat, the probes inside the switch change name, so switch_vgs would
       lose its gate and stress columns.
     - breaks a locked row
     - switch_vgs instantiates sample_core at its top level with the channel's other blocks beside
       it. The inner nets are labelled in the layout, and the measurement reads the dotted or the
       flattened name, with tests on both headers.
     - ``switch_vgs`` on the extracted core; tests of ``measure::probe``
   * - R18
     - A configuration listing sample_core alone can't find boot_switch, and listing boot_switch
       too fails the row, because its bench holds a listed cell with no layout.
     - blocks the work
     - spice/sample_core.spice includes boot_switch.spice, and core.toml lists sample_core alone.
     - core.toml
   * - R19
     - A planted fault in boot_switch.spice reaches only the hold-reset instance once the sample
       switch is extracted, and one in sample_core.spice reaches nothing simulated.
     - fault not caught
     - The circuit fault is aimed at the source follower, which stays schematic.
     - ``[[fault]]`` entries of grisel.toml
   * - R20
     - The model takes its parameters again from the faulted circuit, so a slip that moves only a
       parameter leaves the model's error where it was.
     - fault not caught
     - The model bench prints its parameters, and project rows bound the charge-sharing gain, the
       hold reset level and the replica shift from the design's equations.
     - rows ``model_gain``, ``model_hold_reset`` and ``model_replica_shift``, and the planted
       fault ``hold_reset_unboosted``, which the model's equations can't follow
   * - R21
     - A photodiode clamp on a fixed gate bias moves by about 0.18 V over the corners, so it either
       leaks far above the 10 pA budget at ff_hot or lets pd below ground at ss_cold.
     - breaks a budget
     - No clamp. The main switch and the photodiode reset are thick-oxide devices instead, and the
       switch's guarded middle node keeps the hold from leaking into a saturated photodiode.
     - ``thick_device_stress`` and ``hold_leakage_saturated``

Review of the decision-path change
----------------------------------

The fix of R12 changed the architecture, so the changed plan went to one reviewer who had no part
in it and got only the requirements and the plan. The plan made the channel and replica followers
16 um wide and restored their shift with a string of three res_high_po units above a 16/8 sink.
The reviewer ran the follower pairs and the comparator at the three corners and four crossings and
found no fault that breaks a limit or a function. Three cases break margin.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - The plan gave the follower at least 0.29 V across drain and source at the top of the span.
       At sf, 1.62 V, 70 C it is 0.156 V, and 0.110 V with the hold at the supply, about 0.08 V
       over saturation.
     - breaks margin
     - Figure corrected. The follower stays in saturation at every corner and crossing, so the
       design is not changed.
     - operating points of the built cells at the corners and crossings; ``decision`` at every
       corner
   * - R23
     - The plan gave the level shift as 0.25 to 0.42 V. It is 0.21 V at vref at sf, 1.62 V, 70 C
       and up to 0.47 V at vref_half at ss, 1.98 V, 0 C.
     - breaks margin
     - Range corrected to 0.21 to 0.47 V. Both ends keep the comparator inside its input range
       and the sink at least 0.15 V over saturation at 1.62 V.
     - ``decision`` (``cm_sat_v``, ``cm_half_v``) and ``comparator_offset_half``
   * - R24
     - The wider sinks add about 1700 um2 of gate to vbn, so the bias start-up after a 10 us ramp at
       ss_cold grows from 19.5 to 26.2 us after the ramp, past the 20 us budget.
     - breaks margin on a budget
     - The limit is 100 us and the row holds at every corner and crossing, so the budget is
       restated at 30 us and the bias generator is not changed.
     - ``bias_startup`` at every corner; crossings

Review of the signed-off design
-------------------------------

The design that signs off on both configurations was run on a clean clone, its whole-circuit
benches at the six crossings, a power-up with rst_n released halfway up the supply ramp, and the
model on frames that its bench never compares. Its netlists, benches, layout script, model and
datasheet were read as at a design review. The figures signed off, but they judged the held value
just after its sample, while the stimulator uses it for the whole frame and from power-up on.
R25 to R31 are the faults shown there.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R25
     - After power-up every hold sits near 0 V until the first sample, 10 ms after the first
       frame_sync, and the follower turns that into the brightest output. With the chip's 50 ms
       frame_sync that is up to 60 ms of full stimulus on all 16 channels.
     - unintended stimulus
     - From the first clock edge after rst_n rises, the controller resets every hold for two
       ticks at once and then every 10 ticks until the first frame's own hold reset. The
       datasheet says that the outputs are undefined while rst_n is low and that the stimulator
       must not run then.
     - row ``powerup_dark`` at every corner, in two cases; the controller testbench and
       ``logic_bench`` check the sequence; planted fault ``startup_flag_reset_low``
   * - R26
     - The datasheet called the held value valid for the whole frame, but droop was measured over
       1 ms, and at ff_hot it came to 2.68 mV/ms, 134 mV over a 50 ms frame. Most of it was
       ngspice's default gmin on the three junctions of the hold node, so the figure measured the
       simulator.
     - wrong figure, use unverified
     - Every bench whose figure is a hold-node leakage sets gmin to 1e-15 S, and the design notes
       keep the default-gmin figures. The held value is judged over the whole 50 ms frame.
     - rows ``droop`` and ``hold_leakage_saturated``, new row ``frame_hold`` (20 mV over 50 ms
       at 70 C)
   * - R27
     - The model's hold leakage was a line through 0.5 ms droops, one of them at 0.2 V, outside the
       span. A value held through a whole 20 ms integration at ff_hot then differed from the
       transistors by up to 3 mV. The model's output was off by 11 to 18 mV, because the
       follower's law was fitted through its sink's knee, and no row compared it.
     - misses a specification row in use
     - The hold leakage is fitted from DC points over the held span with the hold forced, the
       model is also compared at the end of whole 50 ms holds, and the follower is fitted over
       the held span only.
     - ``model_agreement``, now the worse of both comparisons; new row
       ``model_output_agreement`` (1 mV)
   * - R28
     - ``switch_vgs`` held the drawn core, so a row that the specification puts on the schematic
       was judged on the extraction, whose gate wiring lowers the boost (1.635 V against
       1.674 V at tt).
     - optimistic figure on a locked row
     - The bench builds the core from ``boot_switch`` and the four hold units.
     - ``switch_vgs``, ``thin_device_stress`` and ``thick_device_stress`` on the schematic
   * - R29
     - At each turn-on of the hold-reset cell its boost bottom plate dips below vss while the
       photodiode beside it still integrates, which forward-biases n+ junctions in the substrate.
     - unverified injection
     - Estimated below. At ff_hot the charge reaches twice the 0.125 fC bound, so the hold-reset
       cell's bottom-plate devices go into a deep n-well on vdd when the cell is drawn.
     - this estimate, then the drawn cell's own (R45), which closed ``hold_reset_wells``
   * - R30
     - The hold and boost arrays were top metal (m4) with nothing above. A 1.8 V line routed in m5
       over the hold array couples about 10 fF and moves the held value by about 8 mV.
     - fails in integration
     - A vss m5 sheet over the hold array and an m5 cover on the boost bottom plates' net over the
       boost array. The hold units shrink from 15.8 to 15.5 um, so the hold keeps its
       capacitance and ``model_gain`` its margin. The core has a LEF view.
     - core.toml ``drc``, ``lvs``, ``pex``, ``lef`` and ``core_linearity``; ``model_gain``
   * - R31
     - The window of photodiode swing between the thresholds is 2.15 at ss_cold, so vref_half
       34 mV low brings it to 2 and the limit cycle between codes 1 and 2 back. The datasheet gave
       the thresholds by formula only.
     - breaks the loop on a board
     - The datasheet gives each threshold's tolerance and how it tracks vdd, with the reason:
       vref_half within 15 mV and vref within 20 mV, which keep the ratio above 2 at ss_cold with
       three sigma of decision-path mismatch.
     - datasheet, Thresholds

Charge injected by the hold reset (R29)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bottom plate of the hold-reset cell carries two n+ diffusions in the substrate, the source of
``xinput`` (0.1218 um2, 1.42 um) and the drain of ``xbottom`` (0.29 um2, 2.58 um), 0.41 um2 and
4.0 um in all. The kit's nfet_g5v0d10v5 gives jss = 3.75e-4 A/m2 and jsws = 5.84e-11 A/m at
30 C, with njs = 1.0773 and xtis = 0.76, so the saturation current is 3.9e-16 A at 30 C and, with
the band gap's usual temperature law, 3.4e-18, 2.5e-16 and 6.1e-14 A at 0, 27 and 70 C. In
``switch_vgs`` on f37470c the bottom plate dips at each turn-on to -0.32, -0.38 and -0.47 V at
ss_cold, tt and ff_hot, for about 45, 17 and 10 ns. Integrating Is (exp(-v / (njs Vt)) - 1) over
the simulated dips gives 1e-5, 4e-4 and 0.25 fC a turn-on, the same at every photodiode level.

The bound is 0.125 fC, a thousandth of the 125 fC that the 0.1 nA floor gives over 1.25 ms. At
ff_hot the injected charge is twice that, and the photodiode is large enough to collect much of
it, so we take the whole. At power-up the first frame sees about 100 more turn-ons (R25), 25 fC
at ff_hot in its first integration, or 3 mV on 8 pF if all of it were collected. Changing the
turn-on order would change the shared ``boot_switch`` and with it the drawn sample core, whose own
dip falls at the sample, when its photodiode stops integrating. The hold-reset cell's ``xinput``
and ``xbottom`` therefore go into a deep n-well on vdd, which collects the electrons before they
reach the substrate. The cell is not drawn yet, so this stays open in signoff/pending.

Review of the plan for the frame, power-up and modes
----------------------------------------------------

The plan for the work after sign-off (the frame, power-up and the modes) was read by one fresh
reviewer against the specification, the design as it stands, its waveforms and the sign-off tool's
manual. R32 to R36 are the faults shown. R33 and R34 belong to the low-power mode, and the rows
that cover them are met in the run that the README quotes.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R32
     - A row on the forward bias of every junction of both switches reads 0.62 to 0.81 V at every
       corner against 0.3 V, mostly for p+ junctions in the n-wells of ``xtop`` that inject
       nothing into the photodiode's substrate, so grisel.toml could not pass.
     - blocks sign-off
     - No such row. The charge that can reach the photodiode is estimated from the kit's
       junction parameters instead (R29).
     - the R29 estimate
   * - R33
     - In a folded cascode the supply current is the folding sinks' current, so a low-power mode
       that switches off only the tail saves nothing and draws 8.0 uW against its 6 uW budget.
     - budget can't hold
     - The enable cuts every current path (tail, both folding sinks and the common-source sink).
     - rows ``lp_channel_power`` and ``comparator_wakeup``, the offset and decision rows with the
       enable devices in place, and the planted fault of an enable that cuts only the tail
   * - R34
     - With the replica sinks off, nothing pulls vcmp down from the half-span level after the
       second look, and at ss_cold the replica needs 0.75 to 0.95 ms to bring it back, against
       0.99 ms from the sample to the first strobe.
     - breaks the loop in low-power mode
     - cmp_en rises 100 ticks before the sample.
     - row ``vcmp_settle`` and the system bench in low-power mode at every corner
   * - R35
     - Whole 50 ms holds at 13 levels with leakage fitted on three holds would take the model
       bench to about 35 minutes a corner, and the planted hold-reset fault runs it again at
       every corner, so CI would take 40 to 70 minutes. The bench had no ``minutes`` key.
     - breaks CI and a signed-off row
     - The leakage is fitted from DC points with the hold forced, whole holds are compared at
       three levels in one deck with the step limit opened during the hold, and the bench sets
       its ``minutes``.
     - the model bench's time in CI; CI's own time
   * - R36
     - ``powerup_dark`` judged from the ramp's end plus one reset period, with rst_n released
       mid-ramp only, can't fail. A controller that resets the holds every 100 ticks passes,
       while with rst_n released after the ramp, the usual case, every hold stays near 0 V for
       about 1 ms.
     - safety-relevant fault unseen
     - A hold reset at once on release and then every 10 ticks. The row is judged from 100 us
       after the later of the release and the ramp's end, in two cases, release mid-ramp and
       after the ramp.
     - ``powerup_dark`` in both cases at every corner

Review of the landed frame, power-up and core views, and of the plan for the drawn blocks
-----------------------------------------------------------------------------------------

The landing that judged the held value over the whole frame and from power-up was run again on a
clean clone, at the crossings and on whole holds that the model bench never compared. R37 to R40
came out of that. The plan for the drawn hold reset, follower and comparator was then read by one
fresh reviewer against the specification, the design and the sign-off tool's manual, and R41 to
R45 are the faults shown. R42 and R43 belong to the follower and the comparator, which were drawn
next.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R37
     - The whole-frame hold at sf, 1.62 V, 70 C read 18.5 mV of its 20 mV, 16.3 mV of it the
       0.70 pA of ``xinput`` in the hold-reset cell, a ``boot_switch`` with hold on its input at
       Vgs = 0 for the whole frame.
     - margin under 10% at a crossing
     - The hold reset is a cell of its own, one NMOS from vdd to hold at Vgs = -hold, with a
       0.15 pA budget at 70 C.
     - ``hold_reset_leakage`` (hold_reset.toml) on the drawn cell; ``frame_hold`` at every
       corner and at every crossing (doc/crossings.rst)
   * - R38
     - The core's LEF pins pd, hold, sample and vdd lay inside its obstruction, where no router
       or floorplan that trusts the LEF can land.
     - fails in integration
     - Every port is a pin on a stub that reaches the cell's edge, in the core and in the hold
       reset.
     - the ``lef`` check of core.toml and hold_reset.toml; the pins' positions in the datasheet
   * - R39
     - Below about 0.3 V the hold's leakage reverses and charges the hold, while the model's line
       fitted from 0.55 V still discharged it. After a whole hold the model missed a saturated
       value by 17.2 mV at ff_hot, and its follower law gave -78 to -174 mV at the output
       against +18 to +91 mV on the transistors.
     - model misses its row on a held value that the circuit holds
     - The leakage is fitted from 0.05 V to the supply with a charging term below the span, and
       the follower law carries the sink's knee. A saturated whole hold is compared at the hold
       and at the output.
     - ``model_agreement`` and ``model_output_agreement`` at every corner
   * - R40
     - The whole-circuit decks kept ngspice's default gmin, under which a floating hold falls by
       about 2.4 mV/ms at 1.7 V.
     - figures partly of the simulator
     - Each whole-circuit deck states its gmin and runs 1e-15, on which every one converges.
     - ``system``, ``system_tt``, ``powerup`` and ``power``
   * - R41
     - Every circuit fault of grisel.toml would stop being caught once its block is drawn, since
       signoff simulates a drawn cell from its extraction and a schematic patch changes nothing
       simulated.
     - faults check fails
     - The follower slip is planted in a replica copy of ``ref_buffer``, which stays a schematic.
       The hold-reset slip is planted in layout/hold_reset.tcl and rebuilt with ``make layout``.
     - the faults ``follower_narrow`` (``model_replica_shift``) and ``hold_reset_unboosted``
       (``model_hold_reset``)
   * - R42
     - The offset rows would run on the extracted comparator once it is drawn, while the
       specification puts the offset row on the schematic.
     - locked row judged on the wrong netlist
     - The drawn comparator holds one instance of ``comparator_stages``, a schematic leaf that
       the offset benches instantiate and that carries no layout key.
     - ``comparator_offset`` and ``comparator_offset_half``, whose runs list the leaf as a
       schematic
   * - R43
     - A follower settling row at 1 ms and a comparator decision at 0.5 ms both pass a channel
       whose sat settles 1.5 ms after the sample opens, while the first strobe reads sat 0.97 ms
       after it.
     - rows that pass a failing channel
     - ``follower_settle`` at 0.6 ms and ``comparator_decision_time`` at 0.3 ms. The slew
       behind the 0.6 ms is 0.44 us, not 0.44 ms, so the follower row is loose by far (the design
       notes, "Follower settling budget").
     - ``follower_settle`` (follower.toml) and ``comparator_decision_time`` (comparator.toml) on
       the extracted blocks
   * - R44
     - The power bench read its block currents through device probes, which vanish from an
       extracted netlist, so ``channel_power`` and ``lp_channel_power`` would break once the
       follower or the comparator is drawn.
     - breaks a locked row
     - Channel 0's blocks stand at the power deck's top level, each on its own 0 V supply
       source, beside the rest of the array.
     - ``channel_power`` and ``lp_channel_power``, which now read no device probe
   * - R45
     - A guard ring can't close ``hold_reset_wells``, since it does not change the charge that the
       junction injects, and no kit model gives a ring's collection.
     - pending item that can't close honestly
     - The hold reset's bottom plate is driven between the rails, and the estimate is redone from
       the drawn cell's extracted dips (below).
     - the estimate below, from ``switch_vgs`` on the extracted cell
   * - R46
     - With rst_n released during the supply ramp, the holds sat up to 171 mV below vref_half
       until the second start-up reset, not dark as documented.
     - wrong documents
     - Documents say so; release rst_n on a settled supply.
     - no row

Charge injected by the drawn hold reset (R29 and R45)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The new cell's n-type nodes in the substrate are one minimum drain each on the bottom plate, the
gate and ``onb`` (0.1218 um2, 1.42 um), and two on ``pull`` (0.2436 um2, 2.84 um). The top
plate's well stays above 1.5 V. On the extraction, in ``switch_vgs``, the lowest of them dips at
turn-on to -109, -93 and -89 mV at ss_cold, tt and ff_hot, for 1.9, 1.2 and 0.7 ns below -1 mV,
and at turn-off to -78, -77 and -87 mV. Integrating the same junction law as in R29 over every
node's simulated dip gives 7e-11, 1.3e-9 and 1.3e-7 fC a turn-on and about as much a turn-off,
six orders of magnitude below the 0.125 fC bound at ff_hot. The cell therefore needs no deep
n-well, and ``hold_reset_wells`` has left signoff/pending.

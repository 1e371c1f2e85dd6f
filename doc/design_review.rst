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

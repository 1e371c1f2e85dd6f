# Grisel

Grisel is a 16-channel pixel sample-and-hold for a sub-retinal stimulator on SKY130 (sky130A). Each
channel resets its photodiode to the supply, lets it integrate, and shares its charge with a 2 pF
MIM hold capacitor through a bootstrapped switch, so the held value is a linear share of the
photodiode voltage with a gain near 0.8 over the 0.35 to 1.55 V span. The switch is built of
thick-oxide devices and split in two, with its middle held at the supply while it is off, so a
saturated photodiode below ground can neither overstress it nor drain the hold. The hold reset is a
cell of its own, one NMOS from the supply to the hold with a bootstrapped gate, off at a negative
gate-source voltage for the whole frame. A 16 um native source follower with a resistor level
shift drives the held value to the stimulator, and a comparator on every channel tells a small
SystemVerilog controller when the brightest photodiode has left its linear span. The sample core
(the switch with its boost and hold capacitors, under a met5 cover), the hold reset, the follower
and the comparator are drawn in Magic, have LEF views with their pins at the cell's edge, and are
signed off from their extracted layouts. The controller steps the integration time by 1.25 ms a
frame (codes 1 to 16, 1.25 to 20 ms) to keep it there. From the release of reset until the first
sample the controller resets every hold to the supply, so every output is dark after power-up once
reset is released on a settled supply. In low-power mode (pin lp) the comparators and the reference
buffer's replica followers run only from 1 ms before the sample to the end of the decisions, which
takes a channel from 8.4 to 5.2 uW. In manual mode (pins manual and code_in) the code is set from
outside and the search stands still. frame_sync passes a synchroniser, so it may come from any clock
domain. A real-number SystemVerilog model of the channel, fitted to the transistors at each corner,
carries the controller's own bench and the long records, and the controller goes through the kit's
stock OpenROAD flow.

```
      vdd                          vdd              vref    vref_half
       |                            |                  \     /
  [pd_reset] <- rst_pd_b     [hold_reset] <- rst_hold  [ref_buffer] <- ref_sel, cmp_en
       |                            |  (drawn, extracted)  |  (two replica followers)
       pd ---[sample_core: boot_switch + 4 x 0.5 pF MIM]--- hold
       |            ^ sample         (drawn, extracted)     |    |
  photodiode                                   [sf_buffer] |  vcmp (shared)
  0.1-6 nA, 8 pF                  native 16/0.9 + 100 kohm |    |
                                              (drawn, extracted)|
                                                     out --+----+--> stimulator input
                                                      |    |
                                         cmp_en -> [comparator] --> sat[i]
                                                   (drawn, extracted)

  [bias_gen] --> vbn vbp vcn vcp (every channel and the reference buffer)
  sat[15:0], frame_sync, lp, manual, code_in[3:0]
            --> [alr_ctrl: OR16, synchronisers, frame sequencer, code register]
            --> rst_pd_b rst_hold sample ref_sel cmp_en code[3:0]
```

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 5c47c88
(2026-12-25), which ran `signoff run` on signoff/grisel.toml, core.toml, hold_reset.toml,
follower.toml and comparator.toml, and took 23 min 30 s on 8 cores. The figures are read from the
values files (`build/signoff/NAME/spec/values.csv`) that it writes. All five configurations ended
SIGNOFF PASS.

Four blocks are drawn: the sample core, the hold reset, the follower and the comparator. A bench
that holds a drawn block simulates it from its extracted layout, and the photodiode reset, the
reference buffer and the bias generator from their schematics. The linearity, droop (with
hold_leakage_saturated), frame_hold, power (with lp_channel_power), model, system, system_tt and
powerup benches hold all four ("extracted blocks" below). The decision, wake-up and bias benches
hold the extracted follower and comparator. switch_vgs holds the sample switch's schematic
(boot_switch and the four hold units), as the specification puts that row on the schematic, and
the extracted hold reset, follower and comparator. The offset benches hold `comparator_stages`,
the schematic leaf inside the drawn comparator, so that the specification's offset row stays on a
mismatch run on the schematic. channel_power and lp_channel_power run on the extracted blocks,
whose wiring can only add switching charge, and they read each block's supply current at its own
port. The netlist column says which. signoff's own table for grisel.toml words every met row "met
on the schematic", although its run notes list the drawn blocks as extracted in those benches. The
model rows compare the real-number model with the same transistor netlists.

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| Held-value deviation from the best-fit line (mV) | at most 3 | 0.0181 | 0.0177 | 0.1014 | extracted blocks | met |
| Same, core's own sign-off (`core_linearity`, mV) | at most 3 | 0.0179 | 0.0194 | 0.1065 | extracted core and hold reset | met |
| Droop over 1 ms at 70 C, gmin 1e-15 S (mV) | at most 20 | 0.022 | 0.021 | 0.023 | extracted blocks | met |
| Sample switch gate-source voltage (V) | at most 1.98 | 1.673 | 1.500 | 1.829 | schematic | met |
| Comparator offset sigma, 30 samples (mV) | at most 5 | 1.793 | 1.813 | 1.774 | schematic leaf | met |
| Channel power, lp low (uW) | at most 15 | 8.424 |  |  | extracted blocks | met |
| Model against transistors, held value, worse of after the sample and after a whole hold (mV) | at most 1 | 0.153 | 0.222 | 0.204 | model and extracted blocks | met |
| Whole circuit, light step, lp low, window position (`system_tt`) | 0 to 1 | 0.781 |  |  | extracted blocks | met |
| Whole circuit from reset in low-power mode, window position (`system`) | 0 to 1 | 0.600 | 0.527 | 0.648 | extracted blocks | met |
| Bias start-up, 10 us supply ramp (us) | at most 100 | 21.40 | 37.60 | 20.20 | schematic bias, extracted follower and comparator | met |
| Logic bench on the model, failed checks | 0 | 0 |  |  | model and RTL | met |
| Outputs unknown during and after reset, Icarus | 0 | 0 |  |  | RTL | met |
| Routed controller, router, antenna and DRC violations | 0 | 0 |  |  | routed layout | met |
| Routed controller, worst setup slack, slow and fast corners, 5% derate (ns) | at least 0 | 3.465 |  |  | routed layout | met |
| Routed controller, worst hold slack, slow and fast corners, 5% derate (ns) | at least 0 | 0.156 |  |  | routed layout | met |

Each drawn block has a configuration of its own, which passes KLayout's and Magic's DRC with no
error, matches LVS, extracts the block's wiring, checks its LEF view (every port a pin on a stub
that reaches the cell's edge, every other piece of metal under an obstruction), and judges one row
on that block alone.

| Block (configuration) | Area (um2) | Size (um) | Wiring (fF) | Pins |
|---|---|---|---|---|
| Sample core (core.toml) | 2495 | 73.23 by 33.8 | 270 | 5 |
| Hold reset (hold_reset.toml) | 599 | 27.9 by 21.3 | 44 | 4 |
| Follower (follower.toml) | 1949 | 11.35 by 167.79 | 39 | 5 |
| Comparator (comparator.toml) | 2853 | 48.9 by 58.1 | 363 | 10 |

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| Change of a 2 pF hold at 0.6 V and at 1.6 V over 50 ms at 70 C, hold reset off, gmin 1e-15 S (`hold_reset_leakage`, mV) | at most 4 | 0.457 | 0.405 | 0.520 | extracted hold reset | met |
| Follower, out within 1 mV of its final value after the hold steps from the dark level to either end of the span (`follower_settle`, ms) | at most 0.6 | 0.0018 | 0.0018 | 0.0019 | extracted follower | met |
| Comparator, sat at its right level after out steps to 5 mV either side of vcmp (`comparator_decision_time`, ms) | at most 0.3 | 0.0161 | 0.0143 | 0.0175 | extracted comparator | met |

The follower settles in about 2 us, far inside its 0.6 ms. The plan set that limit from a slew time
that it gave as 0.44 ms, where the figure is 0.44 us, so the row would also pass a much slower
follower (design notes, "Follower settling budget"). The core's own row, core_linearity, is in the
first table.

The project adds rows of its own in signoff/grisel.toml. They all come from the same run. The
power-up row gives the release of rst_n halfway up the supply ramp, then after it. The system bench
and its recovery row run the whole circuit in low-power mode at every corner, and `system_tt` runs
it with lp low, so the circuit is shown working in both modes. In low-power mode a channel draws
5.239 uW at tt, of which the follower takes 2.658 uA, the comparator 0.074 uA on average and the
shared reference buffer 0.250 uA in all (8.424 uW, 2.658, 1.538 and 5.158 uA with lp low). Each is
its block's supply current, read at its port.

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| Channel power in low-power mode over a whole 50 ms frame (`lp_channel_power`, uW) | at most 6 | 5.239 |  |  | extracted blocks | met |
| Comparator decision after cmp_en rises, 5 mV of overdrive (`comparator_wakeup`, ms) | at most 1 | 0.0036 | 0.0077 | 0.0041 | extracted follower and comparator | met |
| vcmp at the first strobe in low-power mode, from its settled value (`vcmp_settle`, mV) | at most 1 | 0.000 | 0.026 | 0.009 | extracted follower and comparator | met |
| Lowest hold above vref_half, from 100 us after the later of the release and the ramp's end until the first sample (`powerup_dark`, mV) | at least 0 | 479.7, 479.7 | 479.7, 479.7 | 479.6, 479.6 | extracted blocks | met |
| Change of the held value over a whole 50 ms frame at 70 C, gmin 1e-15 S (`frame_hold`, mV) | at most 20 | 1.202 | 1.075 | 1.352 | extracted blocks | met |
| Hold droop over 1 ms at 70 C with the next photodiode saturated, gmin 1e-15 S (mV) | at most 20 | 0.023 | 0.021 | 0.027 | extracted blocks | met |
| Model's output against the transistors' out, after each sample and along four whole holds, one saturated (`model_output_agreement`, mV) | at most 1 | 0.064 | 0.101 | 0.162 | model and extracted blocks | met |
| Decision-path sigma at vref, 30 samples (mV) | at most 5 | 2.518 | 2.551 | 2.477 | extracted follower and comparator | met |
| Decision-path sigma at vref_half, 30 samples (mV) | at most 5 | 2.542 | 2.604 | 2.495 | extracted follower and comparator | met |
| Comparator offset sigma at the half-span common mode (mV) | at most 5 | 1.795 | 1.814 | 1.783 | schematic leaf | met |
| Headroom of the 1.8 V devices in both bootstrapped switches (V) | at least 0 | 1.800 | 1.620 | 1.980 | schematic switch, extracted hold reset | met, no 1.8 V device left |
| Worst voltage across a thick-oxide device of both switches (V) | at most 5 | 3.424 | 3.214 | 3.605 | schematic switch, extracted hold reset | met |
| Window position after the light drops to 1.5 nA, low-power mode (`system_recovery`) | 0 to 1 | 0.876 | 0.868 | 0.881 | extracted blocks | met |
| Bias start-up after a 10 ms supply ramp, from the end of the ramp (us) | at most 100 | 0 | 0 | 0 | schematic bias, extracted follower and comparator | met |
| Bias reference current after the 10 us ramp (uA) | 0.5 to 1.5 | 0.999 | 0.847 | 1.250 | schematic bias, extracted follower and comparator | met |
| Bias reference current after the 10 ms ramp (uA) | 0.5 to 1.5 | 0.999 | 0.847 | 1.250 | schematic bias, extracted follower and comparator | met |
| Model's charge-sharing gain, from charge steps | 0.762 to 0.828 | 0.790 | 0.771 | 0.808 | model and extracted blocks | met |
| Model's hold reset level below the supply (mV) | 0 to 10 | 0.346 | 0.265 | 0.439 | model and extracted blocks | met |
| Model's replica shift, replica less channel follower (mV) | -5 to 5 | 0.089 | 0.130 | 0.057 | extracted follower, schematic reference buffer | met |

The hold benches (droop, frame_hold, hold_reset_leakage and the model bench) and the whole-circuit
decks (system, system_tt, powerup, power and wakeup) set ngspice's gmin to 1e-15 S, because its
default of 1e-12 S across each junction on the hold leaks far more than the devices do (about
2.4 mV/ms at 1.7 V). The linearity and switch_vgs benches, which judge the hold within one sample,
keep the default. With the default, and the earlier hold reset, the droop bench read 2.279,
1.970 and 2.684 mV over 1 ms (CI run on a0a9a28). The whole-circuit decks converge at 1e-15 S too.

The model's parameters are fitted again at each corner from block runs that the model bench makes
itself (DC sweeps of the followers and the photodiode clamp, DC points of the hold's leakage from
0.05 V to the supply, and charge steps on the photodiode and the hold), never from the frames that
it compares. Below about 0.3 V the hold's leakage reverses and charges the hold, and the follower's
sink leaves saturation, so the leakage law carries a charging term and the follower law a knee. The
model is compared with the transistors just after each of sixteen samples, at the end of four whole
50 ms holds (the bottom, middle and top of the span, and a saturated value below it), and at its
output wherever the follower has settled and along those holds. The three parameter rows bound what
the design's equations allow, so a slip that the fit would simply follow still fails a row. These
runs carry no mismatch, so the replica shift of about 0.1 mV is the drop across the replica sinks'
enable switches; the decision-path rows hold the mismatch of the two followers and the comparator.

Six planted faults are caught in the same run. In grisel.toml, a replica follower of the reference
buffer typed 1.6 um wide instead of 16 um fails the replica-shift row, the hold reset's precharge
device with its gate taken to the tap ring in the layout script, so the cell is never boosted,
fails the model's hold reset row, a comparator enable that opens only the tail, drawn in
layout/comparator.tcl, fails the low-power channel power, a code register that wraps from 16 to 1 fails the logic bench, and a controller
whose start-up flag resets low, so that it gives no start-up hold reset, fails powerup_dark. In
core.toml, a hold unit left off the top-plate strap fails LVS. The three circuit faults sit where
their blocks are simulated (a schematic that stays a schematic, and two drawn cells' own scripts).

The window position places the brightest channel's held value between the saturation threshold
(0 at vref) and the half-span threshold (1 at vref_half). In `system_tt` the light steps from 5 nA
to 2.5 nA and back, and the code settles at 1. In `system` the code walks from 8 down to 1 in
bright light (6 nA), then climbs back to 3 when the light drops to 1.5 nA, with the comparators
woken 1 ms before each sample.

Records too long for CI are make targets, and their results are kept in doc/. On the model, the
held value over the whole span in 1 mV steps stays within 0.19 mV of its line (Held value over the
span on the model), every code from 1 to 16 rests somewhere in a light sweep from 0.1 to 6 nA with
no limit cycle (Light sweep on the model), and 59 of 60 random scenes on dies with three times the
project's offset sigma settle inside the window within 10 frames (Random scenes on mismatched dies,
which lists the one miss). The light sweep and the scenes ran on the model before its laws gained
their terms below the span, and have not been run again. Each block's shortest bench was also run
at the corners that the specification's ranges allow beyond these three (Crossing corners),
with `make crossings` on 96af557, before the follower and the comparator were drawn. Every row held
there, and the whole-frame hold reads at most 1.36 mV, where it read 18.5 mV at sf, 1.62 V, 70 C
with the earlier hold reset. The crossings have not been run again on the drawn follower and
comparator, and the wake-up bench and the two new block rows are not in that list. The figures, pins and timing for a designer who integrates Grisel are in the
Grisel datasheet.

Everything not met or not built yet is listed with its reason in signoff/pending, which CI prints.
It is empty: every row of the specification and of the project is met, and every fault is planted
and caught.

The offset and decision benches find each trip on a slow triangle in a transient, taking the mean of
its rising and falling trips. They used DC sweeps until 8b888c5, but under the HSPICE compatibility
mode ngspice solves every DC point from scratch, and at ss_cold some points landed on a false state
of the comparator. The decision sigma at ss_cold read 3.136 mV on the old sweeps and 2.966 mV on
the same schematic blocks with the triangle (design notes, "False DC states at ss_cold").

## Getting started

The project needs ngspice 45 with d_cosim, Icarus Verilog 13, Tcl 8.6, make, Magic, the sky130A
kit under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME`, and the `signoff` command, which
also runs KLayout and netgen. `signoff` is the project's sign-off tool, and only a run whose last
line reads SIGNOFF PASS is signed off.

Run the whole circuit at the typical corner. It prints the code of every frame and the sixteen held
values, in about fifteen minutes:

    make main

Run the tests of the project's own measurements, fits and report readers, and the controller
testbench:

    make test

One bench at one corner, the full sign-off, the drawn blocks' layouts (GDS and LEF under build/layout/) with their
picture in doc/, the crossing corners, the controller through the stock flow, the datasheet's plots
from a finished run, and the three records on the model:

    make sim BENCH=linearity CORNER=ss_cold
    make signoff
    make layout
    make layout-png
    make crossings
    make flow
    make datasheet RUN=build/signoff/grisel
    make model-span
    make light-sweep
    make scenes

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block, then channel.spice and array.spice |
| layout/ | sample_core.tcl, hold_reset.tcl, sf_buffer.tcl and comparator.tcl, the Magic scripts that draw the four drawn blocks, and draw.tcl, the procedures they share |
| rtl/ | the controller, alr_ctrl.sv |
| model/ | channel.sv, the channel's real-number model |
| flow/ | the controller's stock OpenROAD flow: configuration, constraints and the script that reads its reports |
| benches/ | ngspice decks with their Tcl post-processing, the shared fixture, the d_cosim wrapper, the model bench (model.tcl and benches/model/) and the logic benches (benches/logic/) |
| scripts/ | measure.tcl (fits and extractions used by the benches), model_fit.tcl (the model's parameter fits), the test runner, the datasheet plots, the crossing-corner run, the span record and the layout picture |
| tests/ | tests of the Tcl measurements with their inputs in tests/cases/, the controller testbench, and the planted faults in tests/faults/ |
| signoff/ | grisel.toml (every row, on the leaf cells and the drawn cells' extractions), core.toml, hold_reset.toml, follower.toml and comparator.toml (the drawn blocks, each with its own row), the locked limits and the pending list |
| doc/ | the datasheet, the design review table, the design notes, the records and the plots |

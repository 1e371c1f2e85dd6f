# Grisel

Grisel is a 16-channel pixel sample-and-hold for a sub-retinal stimulator on SKY130 (sky130A). Each
channel resets its photodiode to the supply, lets it integrate, and shares its charge with a 2 pF
MIM hold capacitor through a bootstrapped NMOS switch, so the held value is a linear share of the
photodiode voltage with a gain near 0.8 over the 0.35 to 1.55 V span. A native source follower
drives the held value to the stimulator, and a comparator on every channel tells a small
SystemVerilog controller when the brightest photodiode has left its linear span. The controller
steps the integration time by 1.25 ms a frame (codes 1 to 16, 1.25 to 20 ms) to keep it there.

```
      vdd                          vdd              vref    vref_half
       |                            |                  \     /
  [pd_reset] <- rst_pd_b    [boot_switch] <- rst_hold  [ref_buffer] <- ref_sel
       |                            |                      |
       pd ---[sample_core: boot_switch + 2 pF MIM]--- hold  |  vcmp (shared)
       |            ^ sample                          |    |
  photodiode                                   [sf_buffer] |
  0.1-6 nA, 8 pF                                      |    |
                                                     out --+--> stimulator input
                                                      |    |
                                                   [comparator] --> sat[i]

  [bias_gen] --> vbn vbp vcn vcp (every channel and the reference buffer)
  sat[15:0] --> [alr_ctrl: OR16, synchroniser, frame sequencer, code register]
            --> rst_pd_b rst_hold sample ref_sel code[3:0]
```

## Results

Every figure below comes from `signoff run signoff/grisel.toml` on commit 7cc7f43 (2026-12-22),
from the files `build/signoff/grisel/spec/values.csv` and `table.md` that it writes. All are from
the schematic. The core is not drawn yet, so the linearity and droop rows, which the specification
judges on the extracted layout, have no extracted figure. No figure comes from the model yet.

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| Held-value deviation from the best-fit line (mV) | at most 3 | 0.0069 | 0.0042 | 0.0078 | schematic | met on the schematic, extracted core pending |
| Droop over 1 ms at 70 C (mV) | at most 20 | 2.54 | 2.20 | 2.99 | schematic | met on the schematic, extracted core pending |
| Sample switch gate-source voltage (V) | at most 1.98 | 1.669 | 1.489 | 1.829 | schematic | met |
| Comparator offset sigma, 30 samples (mV) | at most 5 | 1.79 | 1.81 | 1.77 | schematic | met |
| Channel power (uW) | at most 15 | 4.34 | | | schematic | met |
| Model against transistors (mV) | at most 1 | | | | | pending, no model yet |
| Whole circuit, light step, window position (`system_tt`) | 0 to 1 | 0.771 | | | schematic | met |
| Whole circuit from reset, window position (`system`) | 0 to 1 | 0.587 | 0.510 | 0.634 | schematic | met |
| Bias start-up, 10 us supply ramp (us) | at most 100 | 19.9 | 29.9 | 18.2 | schematic | met |
| Logic bench, reset test and routed slack | | | | | | pending |

The project adds rows of its own in signoff/grisel.toml. They all come from the same run.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Window position after the light drops to 1.5 nA (`system_recovery`) | 0 to 1 | 0.864 | 0.856 | 0.871 | met |
| Bias start-up after a 10 ms supply ramp, from the end of the ramp (us) | at most 100 | 0 | 0 | 0 | met |
| Bias reference current after the 10 us ramp (uA) | 0.5 to 1.5 | 0.999 | 0.847 | 1.250 | met |
| Bias reference current after the 10 ms ramp (uA) | 0.5 to 1.5 | 0.999 | 0.847 | 1.250 | met |
| Headroom of the 1.8 V devices in both bootstrapped switches (V) | at least 0 | -0.285 | -0.297 | -0.245 | missed, pending |

The window position places the brightest channel's held value between the saturation threshold
(0 at vref) and the half-span threshold (1 at vref_half). In `system_tt` the light steps from 5 nA
to 2.5 nA and back, and the code settles at 1 with the brightest channel at 1.164 V. In `system` the
code walks from 8 down to 1 in bright light (6 nA), then climbs back to 3 when the light drops to
1.5 nA.

Everything not met or not built yet is listed with its reason in signoff/pending, which CI prints.

## Getting started

The project needs ngspice 45 with d_cosim, Icarus Verilog 13, Tcl 8.6, make, the sky130A kit
under `$PDK_ROOT` and the `signoff` command. `signoff` is the project's sign-off tool, and only a
run whose last line reads SIGNOFF PASS is signed off. Today its last line reads SIGNOFF OPEN,
because the rows listed in signoff/pending are still open.

Run the whole circuit at the typical corner. It prints the code of every frame and the sixteen held
values, in about four minutes:

    make main

Run the tests of the project's own measurements and the controller testbench:

    make test

One bench at one corner, and the full sign-off:

    make sim BENCH=linearity CORNER=ss_cold
    make signoff

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block, then channel.spice and array.spice |
| rtl/ | the controller, alr_ctrl.sv |
| benches/ | ngspice decks, their Tcl post-processing, the shared fixture and the d_cosim wrapper |
| scripts/ | measure.tcl (fits and extractions used by the benches) and the test runner |
| tests/ | tests of measure.tcl with their inputs in tests/cases/, and the controller testbench |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table and the design notes |

# Pesra

Pesra is an 8-bit single-slope ADC for the slow sensor channels of a wearable patch chip
(skin temperature, electrodermal level, battery) on IHP SG13G2, with the 1.2 V sg13_lv devices
and cap_cmim capacitors. Each conversion runs one switched-capacitor staircase twice from a
0.2 V base, first against the sensor's reference level and then against the signal, and
reports the difference of the two counts. Offsets and pedestals that both ramps share cancel.
The step is vref Cs/CF, a capacitor ratio, so the 0.5 V range (Cs of two units) has twice the
step of the 0.25 V range (one unit), and a 4-bit trim word moves CF alone.

```
 vref 0.5 V ──┐                   vbase 0.2 V                  ibias 0.5 uA
              ▼                        ▼                            │
 clk ─► clockgen ──phases, clkc──► integrator: OTA, Cs 1|2 units, ◄── bias ◄┘ ─► vcm
              ▲                    CF 497 u + trim 2/4/8/16 u
              │                        │ ramp 0.2 .. 0.85 V
 vin ───┐     │                        ▼
 vrefs ─┴────►│──────────► sample_hold (1 pF a side) ── inp/inn ──► comparator ── comp ──┐
              │                        ▲                                                  │
              └── ramp_en, comp_en     └── sh_top_b, sel_*, sh_ramp, int_rst, range, trim │
                              ▲                                                           │
                              └────────────────── pesra_ctrl ◄────────────────────────────┘
                                                      └─► code[7:0], valid, error, busy
```

## Results

Figures on the drawn core: the converter benches simulate the integrator's extracted netlist
with every other block from its schematic. "CI 8a2e9ea" is the clean-clone `.ci/run` of that
commit with an empty HOME, the last one made; the figures were read from its sign-off report
and run folders. Corners are tt, slow_cold (ss, 1.08 V, -20 C) and fast_hot (ff, 1.32 V,
85 C); the mismatch rows use 10 fixed seeds at tt. The INL and the model agreement come from
the real-number model, with its parameters from block simulations that the same run made at
the same corner. The rows from the strobe down are the project's own, which prepare the
two-step mode. The datasheet, `doc/datasheet.rst`, gives the design, ports, timing, trim procedure,
area, power and plots.

| Row | Limit | Worst | Where | Run | Status |
|---|---|---|---|---|---|
| Failed conversions, 10 inputs at tt | 0 | 0 | every input | CI 8a2e9ea | met |
| Failed conversions at 1/8 and 7/8 of scale | 0 | 0 | every corner, both ranges | CI 8a2e9ea | met |
| Offset after reference subtraction | -2 to 2 LSB | +0.063 LSB | fast_hot | CI 8a2e9ea | met |
| Offset, mismatch run | -2 to 2 LSB | +0.099 LSB | tt sample 5 | CI 8a2e9ea | met |
| Gain error at trim code 5 | -1.5 to 1.5 % FS | -0.468 % | fast_hot, 0.5 V range, vrefs 0.25 V | CI 8a2e9ea | met |
| Gain error before trim, code 8 | reported | +1.456 % and +1.487 % | tt, 0.25 and 0.5 V ranges | CI 8a2e9ea | measured |
| Trim code chosen by the trim bench | reported | 4 | tt | CI 8a2e9ea | measured |
| Step ratio of the two ranges | 1.98 to 2.02 | 2.0036 | fast_hot | CI 8a2e9ea | met |
| Step ratio, mismatch run | 1.98 to 2.02 | 1.9955 | tt sample 8 | CI 8a2e9ea | met |
| Step settling to 1 % | at most 500 ns | 432.5 ns | fast_hot | CI 8a2e9ea | met |
| OTA DC gain on the extracted core, output 0.2 to 0.8 V | at least 50 dB | 71.6 dB | fast_hot | `signoff run signoff/integrator.toml`, CI 8a2e9ea | met, SIGNOFF PASS |
| Integrator loop phase margin, ramp and reset | at least 60 deg | 64.2 deg | fast_hot | CI 8a2e9ea | met |
| Analog supply power, averaged over conversions | at most 12 uW | 9.59 uW | tt, 0.25 V range | CI 8a2e9ea | met |
| INL over 256 codes, endpoint line, on the model | -1 to 1 LSB (stretch 0.5) | 0.0135 LSB | fast_hot, 0.5 V range | CI 8a2e9ea | met |
| Mid-scale code, model against transistors | -2 to 2 LSB | 1 LSB | tt, 0.5 V range | CI 8a2e9ea | met |
| Failed checks of the logic bench around the model | 0 | 0 | RTL | CI 8a2e9ea | met |
| Outputs unknown after reset | 0 | 0 | RTL in Icarus | CI 8a2e9ea | met |
| Route violations of the logic in OpenROAD | 0 | 0 | | CI 8a2e9ea | met |
| Worst setup and hold slack, 5 % derate | at least 0 ns | 199.19 and 0.251 ns slow, 199.55 and 0.107 ns fast | | CI 8a2e9ea | met |
| Comparator noise, estimate from .noise | reported | 56.6 to 68.4 uV rms | tt, slow_cold, fast_hot | CI 8a2e9ea | measured |
| Strobe after the rising clock edge | 150 to 440 ns | 257 ns | fast_hot | CI 8a2e9ea | met |
| Gaps between phi1 and phi2 and their early copies | at least 0 ps | 41 and 54 ps | fast_hot | CI 8a2e9ea | met |
| Ramp and vbase at the strobe against their settled phi1 values | at most 0.1 LSB10 | 0.536 LSB10 | fast_hot | CI 8a2e9ea | missed, pending |
| Comparator noise for the two-step mode | at most 60 uV rms | 68.4 uV rms | fast_hot | CI 8a2e9ea | missed, pending |
| Comparator power | at most 0.6 uW | 0.633 uW | fast_hot | CI 8a2e9ea | missed, pending |
| Comparator residue on the held plates, a decision | at most 1 uV | 3.65 uV | fast_hot | CI 8a2e9ea | missed, pending |
| Comparator threshold in the converter | reported | 3.65, 3.65 and 3.77 mV | tt, slow_cold, fast_hot | CI 8a2e9ea | measured |

The drawn core's DRC (the kit's main and extra decks), LVS and the OTA gain pass in
`signoff/integrator.toml`, and its planted layout fault (one via of the second Cs unit's top
plate left out) is caught by LVS.

Parts not yet built and the known misses are listed, with their reasons, in `signoff/pending`.
`signoff` is a tool that this project needs, and only its verdict SIGNOFF PASS is signed off.
In CI 8a2e9ea every locked row of the specification was met and `signoff/integrator.toml` ended
SIGNOFF PASS. `signoff/pesra.toml` ended SIGNOFF OPEN, because four of the project's own rows
for the two-step mode miss and stand in `signoff/pending`: the strobe residue and the
comparator's noise, power and residue. Three attempts at each are in `doc/failures.rst`. The
later CI c4356f0, with the trim code that the trim bench now chooses (4), failed, because two of
its whole-converter runs stopped the simulator at a clock edge, and code 5 is committed again
(see Trim).

## Getting started

Two commands do the whole set-up on a fresh machine with the tools below. The first builds
the netlists and the control logic, converts a default input at the typical corner (two
conversions back to back, inputs of 127 and 128 LSB in the 0.25 V range, on transistors) and
prints both codes; it takes about 12 minutes of CPU on one core. The second runs the tests.

```
make convert
make test
```

`bash .ci/run` is what CI runs: it builds everything, runs `signoff run` on each
configuration in `signoff/` and then `make test`, and ends with a line `N passed, N failed`.

## Required tools

| Tool | Used for |
|---|---|
| `signoff` | sign-off of every row of the specification; only SIGNOFF PASS is signed off |
| ngspice 45 with OSDI and XSPICE d_cosim | every bench |
| xschem | netlists of the leaf cells |
| Verilator, with ngspice's `vlnggen` | the control logic inside ngspice |
| Icarus Verilog | the logic's directed test, the logic bench, the reset test and the model |
| OpenROAD-flow-scripts under `$FLOW_HOME`, with OpenROAD and Yosys | the control logic placed, routed and timed |
| gnuplot (Debian's `gnuplot-nox`) | the datasheet's plots (`make plots`), outside CI |
| Tcl 8.6 with tcltest, GNU make | measurements, tests and builds |
| Magic | the drawn integrator core and its extraction |
| IHP SG13G2 PDK under `$PDK_ROOT` | models, xschem symbols, Magic generators |

## Design

### Blocks

| Block | MOS | Contents |
|---|---|---|
| `bias` | 7 | 0.5 uA mirror and the vcm source for the top plates |
| `clockgen` | 33 | non-overlapping phases and their early copies, phi1 held while ramp_en is low, the comparator strobe clkc |
| `integrator` | 43 | two-stage Miller OTA (10 MOS) with a nulling resistor, Cs units with their own switches, CF of 497 units and trim units of 2, 4, 8 and 16, reset, range gating, 2 pF decoupling on vref and vbase |
| `sample_hold` | 8 | 1 pF hold capacitors, PMOS top-plate switches to vcm, transmission gates on the bottom plates |
| `comparator` | 23 | NMOS-input StrongARM that integrates on 240 fF a side and stops once its tail capacitor is full, reset by clkc low, and a set-dominant latch that holds the decision |

The comparator's latch is ratioed rather than a NAND SR latch: the node inside each NAND
stack floated between two off devices and stopped the simulator as the strobe ended (see
`doc/failures.rst`).

### Conversion

The control logic changes its outputs on the rising clock edge. While clk is high (phi1) each
Cs has its left plate on vref and its right plate on vbase. clkc rises 257 to 311 ns after
the clock edge (clockgen bench, fast_hot to slow_cold), once the Cs charge dump into vbase and
the ramp's kick have settled, and falls with clk. The comparator decides on the ramp that
settled in the previous low half. While clk is low (phi2, only when ramp_en is high) the left
plate goes to avss and the right plate to the summing node, so each step moves Cs vref into
CF. The logic reads the latched decision on the falling edge.

| State | Clocks | Action |
|---|---|---|
| idle | any | top plates on vcm, bottom plates on vrefs, integrator in reset |
| sample ref | 3 | as idle, after a start |
| hold | 1 | top plates let go, so they float first |
| connect | 1 | bottom plates from vrefs to the ramp, integrator still in reset |
| release | 1 | integrator out of reset, comparator strobed |
| ramp ref | 8 to 144 (0.25 V range) or 8 to 72 (0.5 V range) | count steps until comp; outside the window the conversion ends with error |
| sample, hold, connect, release sig | 6 | as above, with the bottom plates on vin |
| ramp sig | up to ref + 255 | count until comp |
| done | 1 | code = clamp(sig - ref, 0, 255) with valid, or error; back to idle |

A conversion takes at most 557 clocks (557 us at 1 MHz). Range and trim are registered at
start, and a start while busy is ignored.

### Ports of the analog top

| Port | Direction | Function |
|---|---|---|
| vin, vrefs | in | signal and sensor reference level, 0.25 to 0.8 V |
| vref | in | 0.5 V ramp reference |
| vbase | in | 0.2 V integrator base |
| ibias | in | 0.5 uA bias sink |
| clk | in | 1 MHz clock |
| sh_top_b | in | top-plate switches (on while low) |
| sel_vin, sel_vin_b, sel_vrefs, sel_vrefs_b | in | bottom plates on vin or on vrefs |
| sh_ramp, sh_ramp_b | in | bottom plates on the ramp |
| int_rst, int_rst_b | in | integrator reset |
| ramp_en, comp_en | in | transfer phase and comparator strobe enables |
| range, range_b | in | 0 for the 0.25 V range, 1 for the 0.5 V range |
| trim0 to trim3, trim0_b to trim3_b | in | trim word, 2, 4, 8 and 16 units added to CF |
| comp | out | comparator decision |
| avdd, avss | supply | 1.08 to 1.32 V |

Every enable and its complement come from `pesra_ctrl`, each pair from one flop and an inverter.

### Files

| Path | Contents |
|---|---|
| `cells/` | xschem schematics of the leaf cells (bias, clockgen, integrator with ota, sample_hold, comparator) |
| `spice/pesra.spice` | analog top, hand-written |
| `spice/pesra_logic.spice` | the control logic in ngspice through d_cosim |
| `spice/trim.spice` | the committed trim code |
| `rtl/` | `pesra_ctrl` in SystemVerilog, its cosim wrapper, and in `rtl/tb/` the logic bench and the reset test |
| `model/` | the real-number model `pesra_model.sv` and its transition-level bench |
| `flow/` | the OpenROAD flow of the control logic: configuration, constraints and `run.tcl` |
| `benches/` | ngspice decks, one a row's bench |
| `scripts/` | Tcl measurements (codes, fractional codes, offset, gain, staircase INL), the trim, model and agreement benches, and the datasheet's plots |
| `tests/` | tcltest tests, the logic's directed test, the planted faults, and their cases in `tests/cases/` |
| `layout/` | Magic scripts of the drawn integrator core, its simulated netlist and its picture |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `doc/` | datasheet, design review table, design failures, crossing corners and design runs |

### Measurement

A code is resolved below one LSB by the residue v(inp) - v(inn) at the deciding strobe and the
strobe before it, which gives where each ramp crossed its held input. The fractional code is
the difference of the two crossings. Gain error is (span/192 - 1) x 100 % of full scale, where
span is the difference of the fractional codes at 7/8 and 1/8 of scale. A conversion fails
when valid stays low or its code lies off (vin - vrefs)/LSB by more than 3 + 0.015 times that
value.

The real-number model takes its parameters from the block benches at the same corner: each
range's step from the ramp bench, the OTA's gain against its output from the ota bench, the
comparator's threshold in the converter (`threshold_mv`, with the plates driven by the
sample-and-hold and the integrator) from the comparator bench, and the ramp's error at each
strobe against its level from the ramp bench over the full swing. The model and agreement
benches of one corner share one set of these block runs (`build/blocks/`).

### Trim

The `trim` bench runs one transfer in each range at the middle code 8 at the typical corner
and chooses the code that cancels the mean of the two gain errors, at 0.39 % a code. On the
drawn core with the earlier comparator and clock generator it measured +1.360 % and +1.314 %
at code 8 and chose 5, which is committed in `spice/trim.spice`, and every other bench uses
it unchanged. At code 5 the gain errors of the present design are -0.47 to +0.30 % with vrefs at 0.25 V (CI 8a2e9ea). On the
present design the bench measures +1.456 % and +1.487 % and chooses 4, but at code 4 two
whole-converter runs at tt stopped the simulator at a clock edge (CI c4356f0, gain errors
-0.85 to -0.10 % in the runs that finished), so code 5 stays until that stop is mended
(`trim_choice` in `signoff/pending`). On the schematic the errors were +0.38 % and the code 7:
the wiring of the drawn core raises the step by about 1 %, mostly through 0.2 to 0.4 fF from
each Cs unit's left plate to its right plate and to sum.

## Drawn core

The integrator core is drawn by one Magic Tcl script, `layout/integrator.tcl`, from the kit's
device generators, and `make layout` writes its GDS. The 25 x 25 unit array (4 x 4 um cap_cmim
units at a 5.8 um pitch) has a ring of dummies with both plates on avss, the two Cs units at
its centre, the trim units in point-symmetric pairs about them and CF in every other site.
Every top plate is on the summing side. The two 2 pF decoupling capacitors sit under the
array, and the active cell (OTA with its input pair interdigitated ABBA, the switches, the
nulling resistor in ten rppd segments and the Miller capacitor) sits to its east. Any
capacitance from a Cs unit's left plate to its right plate or to sum adds straight to that
unit, so the left-plate switches and wires are kept more than 30 um from the right-plate ones.
The core measures 48,735 um^2.

![Drawn integrator core](doc/integrator_layout.png)

`signoff run signoff/integrator.toml` judges the core alone: the kit's KLayout deck with its
extra rules (so LU.b and the wide-metal spacing rules), LVS by Magic and netgen, and the OTA
gain on the extracted core at every corner. Magic extracts every unit and every finger as a
device of its own, 628 cap_cmim and 90 MOS, which made the ramp bench 70 % slower than the
schematic. The netlist that is simulated is therefore our own, `build/layout/integrator_pex.spice`,
written by `layout/netlist.tcl` from Magic's extraction in the drawing session: parallel units
and fingers are one instance with `m`, shorted dummies are dropped, and all 753 wiring
capacitors (1351 fF) are kept. The sign-off's LVS and pex accept it, and the converter benches
of `signoff/pesra.toml` simulate it. Note that a grouped CF then carries the mismatch of one
unit. A planted fault leaves out one via of the second Cs unit's top plate, and LVS catches it.

The specification asks for a script of our own that measures LU.b and the wide-metal spacing
rules. We do not write one, because the sign-off's DRC runs the kit's main deck and its extra
deck with the latch-up rules on the drawn core, and nothing checks again what the sign-off
checks. The script draws substrate ties and wide-metal spacing to those rules by construction.
The item stands in `signoff/pending`.

## Crossing corners and design runs

Two make targets run what CI does not, and write their tables into `doc/`. `make crossings`
runs each block's shortest bench, and the whole converter on two inputs, where process, supply,
temperature and passives go opposite ways (`doc/crossings.rst`), and `make design-runs` runs
the settling after a full-scale conversion, the droop of a held plate at fast_hot, a reference
above the window on transistors and the untrimmed gain over the mismatch run
(`doc/design_runs.rst`). `make startup` ramps the supplies, references and bias from zero at tt
and starts the first conversion at eight times after them, one line each; the datasheet's wait
from power-up to the first start comes from it. The last `make crossings` ran on 8a2e9ea, with the new clock generator
and comparator: every row of the specification held, the converter converted both inputs at
every crossing, and the strobe came 226 to 349 ns after the edge. The comparator missed its
two-step budgets there as at the locked corners (60 to 79 uV, up to 0.753 uW, up to 2.70 uV a
decision), as did the loop's unity-gain frequency at two hot crossings (2.49 and 2.44 MHz
against 2.5 MHz, with settling met) and vcm at ss, 85 C and 1.08 V (0.855 V against 0.85 V).
The design runs were made on the schematic before the core was drawn; the droop at fast_hot
(15.1 mV with the plate at 0.080 V against 0.6 mV) is the one budget they missed. Each miss
stands in `signoff/pending`.

## Simulation time and CI

The control logic runs in ngspice through d_cosim, so every whole-converter run is one
ngspice process on one core, with 114 MOS. ngspice sets trtol to 1 for the XSPICE devices, and
the sign-off configuration sets `xtrtol` to 4. Every converter bench runs on gear at reltol
1e-5, the options that have finished every run of the sign-off so far.

The convert bench prints its own count of accepted time points and its CPU time (user and
system) a clock. With inputs of 127 and 128 LSB in the 0.25 V range, 530 clocks (`signoff sim
signoff/pesra.toml convert --corner CORNER --samples 0 --at fullscale=0.25 --at code=128`), on
this 8-core machine shared with other simulations:

| Design | Corner | Points a clock | CPU a clock | Failures |
|---|---|---|---|---|
| 35bc4e4, strobe through two buffers, earlier comparator | tt | 529 | 1.51 s | 0 |
| 35bc4e4 | slow_cold | 540 | 1.57 s | 0 |
| 35bc4e4 | fast_hot | 513 | 1.36 s | 0 |
| 5366af7, strobe straight from the snap inverter, earlier comparator | tt | 485 | 1.27 s | 0 |
| 5366af7 | slow_cold | 505 | 1.42 s | 0 |
| 5366af7 | fast_hot | 463 | 1.19 s | 0 |
| 418d458, the comparator for ten bits, as in CI | tt | 540 | 1.40 s | 0 |
| 418d458 | slow_cold | 556 | 1.58 s | 0 |
| 418d458 | fast_hot | 529 | 1.47 s | 0 |

The architecture's budget is 450 points and 1.2 s a clock at every corner, so the design
misses it at every corner (`cpu_per_clock` in `signoff/pending`). The clock generator used to
be three quarters of the cost, because its starved, long-channel strobe chain crept through the
high-gain region of its inverters for tens of nanoseconds at every strobe. The strobe now comes from one
mirrored-current delay into a snap inverter that drives clkc itself, with a 0.3u/4u feedback
device whose low threshold makes the trip regenerate at once, and the phase chains are shorter
(33 MOS, from 46). The remaining points sit at the clock and phase edges, where the integrator
answers its switches, and at the comparator's decision. In a scratch copy of the deck an ideal
comparator saved about 50 points a clock and ideal phases about 35. The comparator for ten bits
integrates on 240 fF a side and adds about 55 points a clock over the earlier one.

chgtol 3e-14 on the converter decks gave the same codes, with fractional codes within
0.01 LSB, and 345 to 374 points and 0.96 to 1.16 s a clock over the three corners with the
earlier comparator. It is not committed, because it has passed only five convert runs, and trap
passed seven runs before it stopped five of the sign-off's 37 (`doc/failures.rst`).

Most of CI's CPU goes into about 13,200 simulated clocks of the whole converter (convert,
offset, transfer, agreement and trim), and the ramp bench over the full swing adds two runs of
292 clocks at each corner for its strobe row and two for the model's block runs, which the
model and agreement benches of a corner share. A clean clone's `.ci/run` with an empty HOME
(`/usr/bin/time bash .ci/run`) gave:

| Commit | CPU (user and system) | Wall on 8 cores | Result |
|---|---|---|---|
| 8a2e9ea, trim code 5 | 26,712 s (7.42 h) | 70.2 min, with `make crossings` running at nice 19 beside it | 156 passed, 0 failed |
| c4356f0, trim code 4 | 24,515 s (6.81 h) | 65.3 min, alone | 155 passed, 1 failed: two converter runs stopped at a clock edge |
| 71883bc | 23,535 s (6.54 h) | 60.4 min, alone | 155 passed, 1 failed: the comparator bench lost `trim.spice` under a folder with capitals (`doc/failures.rst`) |
| 6735548 | 24,873 s (6.91 h) | 63.9 min, alone | 156 passed, 0 failed; every sign-off figure as in 8a2e9ea |
| 589ec55 | 30,091 s (8.36 h) | 76.4 min, alone | 156 passed, 0 failed; every sign-off figure as in 8a2e9ea, with the same decks as 6735548 |

CI thus stays inside its 120 minutes on 8 cores but misses its 30-minute aim, and its CPU is
more than the 3.5 hours that would let it finish within 120 minutes on a 2-core machine. The
sign-off starts the ramp runs over the full swing last, so the last quarter of an hour runs on
one or two cores. The lever left is the simulator's work a clock (`cpu_per_clock` in
`signoff/pending`), and no input, sample or corner leaves CI.


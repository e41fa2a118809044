Pesra datasheet
===============

Pesra is an 8-bit single-slope ADC for the slow sensor channels of a wearable patch chip
(skin temperature, electrodermal level, battery) on IHP SG13G2, built from the 1.2 V sg13_lv
devices and cap_cmim capacitors. It converts the sensor's reference level and then the signal
against one switched-capacitor staircase, and reports the difference of the two counts, so the
offsets that both ramps share cancel. There are two ranges, 0.25 V and 0.5 V of full scale
above the reference level, and a 4-bit gain trim that is set once at test.

Design
------

The staircase comes from a switched-capacitor integrator that resets to vbase (0.2 V). Every
clock in which the ramp is enabled moves vref Cs into CF, so each step is vref Cs/CF. Cs is
one unit capacitor in the 0.25 V range and two in the 0.5 V range, and CF is 497 units plus
2, 4, 8 and 16 units switched in by the trim word. The step therefore rests on a ratio of
capacitors drawn from one array, and the two ranges differ by exactly one unit.

A bottom-plate sample-and-hold holds the input on 1 pF. Its top plates sit at the comparator's
common mode vcm while it tracks, and float once it holds. The bottom plate is then moved from
the held input to the ramp, so the comparator input follows ramp minus held input and crosses
zero where the staircase passes the input. A StrongARM comparator, strobed once a clock,
reports the crossing, and the control logic counts the steps up to it.

```
 vref 0.5 V ─┐                    vbase 0.2 V          ibias 0.5 uA
             │         ┌──────────────▼────────────┐        │
 clk ─► clockgen ─phi─►│ integrator: ota, Cs 1|2 u,│◄─ bias ◄┘ ─► vcm
             ▲         │ CF 497 u + trim 2/4/8/16 u│
             │         └───────────┬───────────────┘
             │                ramp │ 0.2 .. 0.85 V
 vin ───┐    │                     ▼
 vrefs ─┴──► sample_hold (1 pF a side) ─ inp/inn ─► comparator ─ comp ─┐
                  ▲                                       ▲            │
                  └─ sh_*, int_rst, ramp_en, comp_en, range, trim ─── pesra_ctrl ─► code, valid, error, busy
```

The OTA is a two-stage Miller amplifier with a PMOS input pair and self-cascode devices in
its load mirror and output stage, which keep its gain near the ends of the ramp. It draws
its currents from the 0.5 uA bias that the chip supplies.

Operation
---------

A conversion starts on the rising clock edge that sees start high while the converter is
idle. The logic samples vrefs for three clocks, lets the top plates float, moves the bottom
plates to the ramp and releases the integrator. It then counts steps until the comparator
trips. That reference count must lie inside a window (8 to 144 steps in the 0.25 V range, 8
to 72 in the 0.5 V range); outside it the conversion ends with error. The same six clocks
then sample vin, and the signal ramp counts up from minus the reference count until the
comparator trips or the count reaches 255. The result is clamped to 0 to 255 and is reported
with valid.

After power-up the bias cell charges vcm into its decoupling, and a conversion needs vcm
settled, so the first start waits for the time from power-up that the Timing table gives. A
conversion started earlier may end with error or with a wrong code and valid high. At tt, with
every source ramped from zero in 1 us (``make startup`` on 8fd1115, input 64 LSB in the 0.5 V
range), a start 5 us after the ramp ended with error, one 8 us after gave code 59 with valid
high, and starts 11 to 17 us after gave code 64 with trips 0.14 to 0.21 LSB below those of a
late start; from 20 us on they matched a late start to 0.001 LSB.

An example in the 0.25 V range, with vrefs at 0.25 V and vin at 0.375 V, at the typical
corner where a step is 0.973 mV: the reference ramp trips after about 52 steps and the signal
ramp after about 180, so the code is 128. The conversion takes 14 clocks of sampling and
switching plus the two ramps, 246 clocks, and valid rises 246 us after the start at 1 MHz.

Within each clock the logic changes its outputs on the rising edge. While clk is high (phi1)
each Cs charges to vref, and the comparator is strobed about 290 ns after the edge, once the
charge that Cs dumps into vbase has settled. While clk is low (phi2) the enabled Cs transfers
its charge into CF. The logic reads the latched decision on the falling edge.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 10 52

   * - Port
     - Direction
     - Function
   * - vin
     - analog in
     - signal, 0.25 to 0.8 V, through up to 10 kOhm
   * - vrefs
     - analog in
     - the sensor's reference level, inside the window of the reference count (about 0.21 to
       0.34 V)
   * - vref
     - analog in
     - 0.5 V ramp reference, through 1 kOhm with 10 pF
   * - vbase
     - analog in
     - 0.2 V integrator base, through 1 kOhm with 10 pF
   * - ibias
     - analog in
     - 0.5 uA bias current, sunk by the chip
   * - clk
     - in
     - 1 MHz clock
   * - rst_n
     - in
     - asynchronous reset, active low
   * - start
     - in
     - starts a conversion on a rising clock edge while idle; ignored while busy
   * - range
     - in
     - 0 for the 0.25 V range, 1 for the 0.5 V range; registered at start
   * - trim[3:0]
     - in
     - gain trim code, 0 to 15; registered at start
   * - code[7:0]
     - out
     - result, held until the next start
   * - valid
     - out
     - high from the end of a good conversion until the next start
   * - error
     - out
     - high from the end of a conversion whose reference count fell outside its window
   * - busy
     - out
     - high from the start to the end of a conversion
   * - avdd, avss
     - supply
     - 1.08 to 1.32 V

Timing
------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Item
     - Value
     - Note
   * - Clock
     - 1 MHz
     - the logic closes timing with 199 ns of setup slack at the slow corner
   * - Conversion time
     - 14 + r + s clocks
     - r and s are the two ramps' step counts
   * - Longest conversion
     - 557 clocks
     - reference at the top of the 0.25 V window and a signal that never trips
   * - Full-scale conversion, vrefs 0.30 V
     - about 490 clocks
     - 0.25 V range
   * - Comparator strobe clkc
     - 257 to 311 ns
     - after the rising edge, fast_hot to slow_cold (clockgen bench); clkc falls with clk
   * - Comparator decision at 1 mV
     - 33 to 59 ns
     - after clkc, fast_hot to slow_cold (comparator bench), latched before the falling edge
   * - Power-up to the first start
     - at least 20 us
     - from avdd, vref, vbase and the bias at their levels to the edge that samples start; tt
       only (``make startup`` on 8fd1115), where vcm came within 10 mV of its level 19.9 us
       after the 1 us ramp; the other corners are not run
   * - start to busy
     - same edge
     - start is sampled on a rising edge, and busy rises on that edge
   * - busy low to valid or error
     - same edge
     - code, valid and error change together
   * - range and trim
     - registered at start
     - a pin that moves mid-conversion acts on the next one

Electrical characteristics
--------------------------

The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C, worst-case passives) and
fast_hot (ff, 1.32 V, 85 C, best-case passives). Mismatch rows take 10 fixed seeds at tt.
"Extracted" means the whole converter on transistors with the drawn integrator core taken from
its extraction and the other blocks from their schematics. "Model" means the real-number model
with its parameters from block simulations at the same corner. "CI 8a2e9ea" is the clean-clone
``.ci/run`` of that commit, from whose run folders the figures were read. Each figure is the
worst over the corners and both ranges unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 26 13 13 14 14 20

   * - Parameter
     - Limit
     - Worst
     - Where
     - Source
     - Run
   * - Offset after reference subtraction
     - ±2 LSB
     - +0.063 LSB
     - fast_hot
     - extracted
     - CI 8a2e9ea
   * - Offset, mismatch run
     - ±2 LSB
     - +0.099 LSB
     - tt sample 5
     - extracted
     - CI 8a2e9ea
   * - Gain error at trim code 5
     - ±1.5 % FS
     - -0.468 %
     - fast_hot, 0.5 V range, vrefs 0.25 V
     - extracted
     - CI 8a2e9ea
   * - Gain error before trim (code 8)
     - reported
     - +1.456 % and +1.487 %
     - tt, 0.25 and 0.5 V
     - extracted
     - CI 8a2e9ea
   * - Step ratio of the two ranges
     - 1.98 to 2.02
     - 2.0036
     - fast_hot
     - extracted
     - CI 8a2e9ea
   * - Step ratio, mismatch run
     - 1.98 to 2.02
     - 1.9955
     - tt sample 8
     - extracted
     - CI 8a2e9ea
   * - INL, endpoint line, 256 codes
     - ±1 LSB (stretch ±0.5)
     - 0.0135 LSB
     - fast_hot, 0.5 V range
     - model
     - CI 8a2e9ea
   * - Model against transistors, mid-scale code
     - ±2 LSB
     - 1 LSB
     - tt, 0.5 V range
     - model and extracted
     - CI 8a2e9ea
   * - OTA DC gain, output 0.2 to 0.8 V
     - at least 50 dB
     - 71.6 dB
     - fast_hot
     - extracted
     - CI 8a2e9ea
   * - Integrator loop phase margin
     - at least 60 deg
     - 64.2 deg
     - fast_hot
     - extracted
     - CI 8a2e9ea
   * - Step settling to 1 %
     - at most 500 ns
     - 432.5 ns
     - fast_hot
     - extracted
     - CI 8a2e9ea
   * - Analog supply power
     - at most 12 uW
     - 9.59 uW
     - tt, 0.25 V range
     - extracted
     - CI 8a2e9ea
   * - Failed conversions, 10 inputs
     - 0
     - 0
     - tt
     - extracted
     - CI 8a2e9ea
   * - Failed conversions at 1/8 and 7/8 of scale
     - 0
     - 0
     - every corner
     - extracted
     - CI 8a2e9ea
   * - Comparator noise, an estimate from .noise
     - reported
     - 56.6 to 68.4 uV rms
     - tt, slow_cold, fast_hot
     - schematic
     - CI 8a2e9ea
   * - Strobe after the rising clock edge
     - 150 to 440 ns
     - 257 ns
     - fast_hot
     - schematic
     - CI 8a2e9ea
   * - Ramp and vbase at the strobe against their settled values (two-step preparation)
     - at most 0.1 LSB10, missed
     - 0.536 LSB10
     - fast_hot
     - extracted
     - CI 8a2e9ea
   * - Comparator noise for the two-step mode
     - at most 60 uV rms, missed
     - 68.4 uV rms
     - fast_hot
     - schematic
     - CI 8a2e9ea
   * - Comparator power
     - at most 0.6 uW, missed
     - 0.633 uW
     - fast_hot
     - schematic
     - CI 8a2e9ea
   * - Comparator residue on the held plates, a decision
     - at most 1 uV, missed
     - 3.65 uV
     - fast_hot
     - schematic
     - CI 8a2e9ea
   * - Comparator threshold in the converter
     - reported
     - 3.65, 3.65 and 3.77 mV
     - tt, slow_cold, fast_hot
     - extracted
     - CI 8a2e9ea
   * - Logic bench failures
     - 0
     - 0
     - RTL
     - model
     - CI 8a2e9ea
   * - Outputs unknown after reset
     - 0
     - 0
     - RTL
     - Icarus
     - CI 8a2e9ea
   * - Route violations of the logic
     - 0
     - 0
     - OpenROAD
     - layout
     - CI 8a2e9ea
   * - Worst setup and hold slack, 5 % derate
     - at least 0 ns
     - 199.19 and 0.251 ns slow, 199.55 and 0.107 ns fast
     - OpenROAD
     - layout
     - CI 8a2e9ea

The mid-scale input of the agreement bench lies 128.5 LSB above vrefs at 0.25 V. The model
reads -0.02 to +0.17 LSB from the transistors at tt and slow_cold, and 0.90 to 1.14 LSB above them at
fast_hot, where the held top plate droops through the off top-plate switches and the comparator's
gates. The model carries no droop. It takes each range's step as the mean of the first 64 steps
of the ramp bench, so it also misses any change of the step higher up the ramp.

The model's INL stays within 0.0135 LSB. Its nonlinear terms are the OTA's finite gain,
which stays above 68 dB from 0.18 to 0.85 V at every corner, and the ramp's error at each
strobe against its level, which the ramp bench measures over the full swing. INL on transistors
over all 256 codes is not simulated: a whole-converter run costs 1.4 to 1.6 s of CPU a clock.

Trim procedure
--------------

The trim code is chosen once, at typical conditions and 27 C, and then left unchanged. With
the trim word at its middle code 8, two conversions are made in one range, at 1/8 and 7/8 of
scale above vrefs (32 and 224 LSB). The gain error is

   e = ((c_high - c_low) / 192 - 1) x 100 % of full scale,

and each trim code adds 2 units to CF, which shortens the step by 0.39 %. The code is

   trim = 8 - round(e / 0.39 %), limited to 0 to 15.

A positive error means too wide a span, so it asks for a lower code. Because a single code
is an integer, one conversion pair resolves the span to one count, about 0.52 % of full scale.
For a finer result, repeat the pair with the inputs moved by a fraction of an LSB and average
the spans. Eight pairs stepped by 1/8 LSB resolve it to about 0.07 %.

Worked example, from the trim bench at tt with the drawn integrator core and the earlier
comparator and clock generator (CI 8a6ef6b). At code 8 the 0.25 V range gave a span of
194.61 LSB from its fractional codes, an error of +1.360 %, and the 0.5 V range +1.314 %.
Their mean is +1.337 %, which is 3.42 codes, so the bench chose 8 - 3 = 5. That code is
committed in ``spice/trim.spice``, and with the present design the gain errors at code 5 are
-0.47 to +0.30 % over every corner and both ranges with vrefs at 0.25 V (CI 8a2e9ea). The
present design measures +1.456 % and +1.487 % at code 8, which asks for code 4. Code 4 is not
committed yet, because two converter runs stopped the simulator at a clock edge with it
(``doc/failures.rst``).

The gain rows of the electrical table are therefore measured with vrefs at 0.25 V and at the
committed code 5, not at code 4, which this procedure chooses on the present design. At code
4, with vrefs at 0.25 V, the transfer runs that finished gave -0.85 to -0.10 % (CI c4356f0).
The gain with vrefs at 0.30 V is not measured; the held plate's droop at fast_hot, which is
open in the pending list, lowers it as vrefs rises.

Area
----

The drawn integrator core (OTA, switches, the 25 x 25 unit array with its dummy ring and the
two 2 pF decoupling capacitors) measures 48,735 um^2 (``layout/integrator.tcl``). The other
blocks are not drawn yet. Their area below is estimated from their schematics, as the area of
their cap_cmim and rppd devices plus 30 %, and 25 um^2 for each MOS, and the logic's is the die
that the OpenROAD flow placed and routed.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Block
     - Area (um^2)
     - Basis
   * - integrator
     - 48,735
     - drawn
   * - bias
     - 6,300
     - estimate: 4,630 um^2 of cap_cmim, 97 um^2 of rppd, 7 MOS
   * - sample_hold
     - 1,930
     - estimate: 2 x 1 pF cap_cmim, 8 MOS
   * - clockgen
     - 870
     - estimate: 33 MOS and 46 um^2 of cap_cmim
   * - comparator
     - 1,870
     - estimate: 996 um^2 of cap_cmim, 23 MOS
   * - pesra_ctrl
     - 13,850
     - routed die of 117.7 x 117.7 um, 198 cells
   * - whole IP
     - about 85,000
     - sum plus 15 % for the top-level wiring

Power
-----

At tt, 1.2 V and 1 MHz the analog supply takes 9.59 uW averaged over conversions (transfer
bench, CI 8a2e9ea), against 12 uW. The OTA and the bias alone take 6.67 uW at their operating
point (ota bench at tt, ``bias_ota_uw``). The comparator takes 0.44 uW at tt and 0.63 uW at
fast_hot, strobed once a clock (comparator bench), because its integration capacitors are sized
for the noise of the two-step mode. The clock generator with the switch gates that it drives
takes 2.71 uW at tt (clockgen bench with the clock generator on a supply of its own, a scratch
run). Most of that is current through the strobe's snap inverter, whose input falls slowly
from the mirrored-current delay for about 290 ns of every clock: with that inverter at a fifth
of its width the same bench gave 0.79 uW (``doc/failures.rst``). At fast_hot
the whole analog supply takes 16.1 uW (transfer bench, not a row of the specification). The
control logic's supply is not simulated, since it runs in ngspice as a Verilator model.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Block
     - Power (uW)
     - Source
   * - OTA and bias
     - 6.67
     - ota bench, tt, operating point
   * - comparator
     - 0.44 (0.63 at fast_hot)
     - comparator bench
   * - clockgen and switch gates
     - 2.71
     - clockgen bench, tt, on a supply of its own
   * - whole analog
     - 9.59
     - transfer bench, tt

Plots
-----

The plots are written by ``scripts/plots.tcl`` (``make plots``) from the model bench's runs
at every corner and in both ranges, made with the model and benches of 8b7a5e8.

.. image:: model_transfer.png

The model's transfer at tt in both ranges, from its transition levels.

.. image:: model_inl.png

The model's INL at every corner in both ranges. The sawtooth of about 1e-4 LSB is the
resolution of the bisection.

.. image:: ota_gain.png

The OTA's DC gain against its output on the extracted core, as the model reads it. The
dashed line is the 50 dB limit over 0.2 to 0.8 V.

.. image:: ramp_step.png

Two steps of the 0.5 V range at tt on the extracted core. Each transfer phase kicks the ramp
as it starts and settles well before the phase ends. The kick as phi2 ends belongs to the step
and is not settling.

.. image:: integrator_layout.png

The drawn integrator core.

Limits and open items
---------------------

The comparator misses its two-step budgets of 60 uV rms of noise (65 uV at tt, 68 uV at
fast_hot), 0.6 uW (0.63 uW at fast_hot) and 1 uV of residue a decision (3.65 uV at fast_hot),
and the ramp and vbase at the strobe lie up to 0.54 LSB10 (fast_hot) from their settled values
against 0.1 LSB10. The held plate droops 15.1 mV over a full-scale hold at fast_hot against a
budget of 0.6 mV, a clock of the whole converter costs 1.40 to 1.58 s of CPU against 1.2 s, and
only the integrator core is drawn. These stand, with every other open item, in
``signoff/pending`` of the project, and ``signoff run signoff/pesra.toml`` prints them.

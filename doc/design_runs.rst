Design runs
===========

Four questions of the architecture need runs too long or too special for CI. Each one has a
bench of its own, and ``make design-runs`` runs them all, at most two simulations at a time,
and rewrites the table below. Every figure here comes from the schematic: xschem netlists
with the kit's junction areas and estimated wire loads, and trim code 7. These runs were made
before the integrator core was drawn; the next ``make design-runs`` runs on the drawn core
with its extracted netlist and the committed trim code.

Settling after a full-scale conversion
--------------------------------------

A full-scale conversion in the 0.5 V range leaves the ramp near 0.8 V and the sample-and-hold
bottom plate on it. When the next conversion starts, the integrator reset must bring the ramp
and the summing node back to vbase, and the top plates must return to vcm after the kick of
the bottom plate going back to vrefs. ``benches/settle.sp`` holds start high, so the second
conversion starts on the first clock after the full-scale one ends, the fastest that the logic
allows. Both conversions have vrefs at 0.30 V and vin at 0.80 V. The first one starts from the
operating point, so its levels at the hold edge (inp, inn, vcm) and at the release edge (ramp,
sum) are the idle ones. The second conversion's levels at the same edges, less the first
one's, are the settling residues. We hold the differential top-plate residue to 0.1 LSB, the
sampling budget of the architecture, and the ramp and sum to 1 % of a step, its settling
budget. The run is at slow_cold, where the switches are weakest.

Droop over a hold at fast_hot
-----------------------------

``benches/hold.sp`` with ``strobes=400`` holds the plates for about 400 us, the longest signal
hold, while the comparator strobes every clock. The target parameter sets the held ramp so
that inp sits near 0.1 V (vin at 0.8 V at the start of the signal ramp) or near 0.65 V (close
to vcm). The figure is the change of inp - inn from before the first strobe to the end,
against 0.6 mV, which is 0.25 % of the 0.25 V range. The change over the first five strobes
is printed as well, to see whether the level-dependent pedestal that the design review found
at reltol 1e-4 is still there at reltol 1e-5.

Reference above the window
--------------------------

``benches/overrange.sp`` converts with vrefs at 0.40 V in the 0.25 V range. The reference
ramp passes its window of 144 counts, so the conversion must end with error and valid low,
within the 557 clocks of the longest conversion. start stays high, so the next conversion
(vrefs 0.25 V, vin 128.5 LSB above) begins on the next clock. It must end valid with a code
that passes the converter benches' test. The run is at tt.

Untrimmed gain over the mismatch run
------------------------------------

The ramp bench runs at the middle trim code 8 (``--at trim_b0=0`` and so on) at tt and in the
10-sample mismatch run. Each range's gain error before trim is computed from its mean step
over 64 steps, as (LSB / step - 1) x 100 % of full scale, which spares us 11 whole
conversions of about 20 minutes each. The budget is 2.5 %, within the trim's reach of -2.9 to
+3.0 %. Note that the mean step comes from the first 62 mV (0.25 V range) and 125 mV (0.5 V
range) of the ramp, so it leaves out the OTA's gain near the top and the comparator.

Findings
--------

Settling is far inside its budget. The full-scale conversion ends with code 255 and the next
one starts one clock later. When the top plates reconnect and the bottom plate returns from
the ramp (0.80 V) to vrefs, vcm dips by 57 mV, and four clocks later, at the hold edge, it is
back within 0.4 uV of its idle level. inp and inn are within 0.6 uV of idle and within
0.001 uV of each other. The integrator reset brings ramp and sum back to within 0.01 uV of
idle by the release edge.

The droop misses its budget at both levels. With inp at 0.080 V (the target of 0.1 V is
missed by 20 mV because vcm sits at 0.694 V), inp rises by 14.1 mV over the 402 us hold while
inn falls by 0.9 mV, so inp - inn moves by +15.1 mV, 25 times the 0.6 mV budget. That is a
current of about 35 pA into the 1 pF plate. With inp at 0.649 V, inp stays within 0.02 mV and
inn still falls by 0.9 mV, so inp - inn moves by +0.95 mV. The inn plate sits at vcm, and its
droop of about -2.3 uV/us is the common droop that the design review measured on both plates.
A plate held below vcm gains charge, and the gain grows fast as the plate goes lower. The only
devices on inp are the off top-plate PMOS switch (drain on inp, source and body on vcm, gate on
avdd) and the comparator's input gate, so the leak is most likely the switch's drain leaking
towards vcm.
The run does not separate junction leakage, gate-induced drain leakage and subthreshold
current. The design review's figure of 2.5 uV/us with inp at 0.30 V does not hold at 0.1 V.
Note that inp sits at 0.1 V only at the start of a full-scale signal ramp in the 0.5 V range
(vin 0.8 V) and rises towards vcm as the ramp climbs, so the error in a code is smaller than
the fixed-level figure. The rows at fast_hot (offset, gain error at 1/8 and 7/8 of scale)
start their signal ramps with inp at 0.23 V or higher, so they see less of it. The schematic is left as it is,
and the miss is listed for a decision.

The change of inp - inn over the first five strobes is +193 uV at 0.080 V and +12 uV at
0.649 V. Both equal five microseconds of the droop rate after those strobes (about 37.5 and
2.35 uV/us, computed from the printed levels) to within about 5 uV. At reltol 1e-5 we
therefore see no level-dependent pedestal beyond the leak. The first attempt of this run
stopped with "timestep too small" at 68 and 260 us, each time as a strobe ended, so the hold
bench now runs at trtol 1.

The reference above the window ends its conversion with error after 151 clocks, with valid
low. The reference ramp saw 146 strobes without a trip. The next conversion started one clock
later and gave code 129 (fractional code 128.53) for an input of 128.5 LSB, with valid high.

The untrimmed gain error at tt is +0.52 % in the 0.25 V range and +0.48 % in the 0.5 V range.
Over the ten samples it lies between +0.02 and +1.22 % (0.25 V range) and between +0.07 and
+0.95 % (0.5 V range), with a standard deviation of 0.35 % and 0.34 %. Every sample is inside
the 2.5 % budget and well inside the trim's reach. The spread is pessimistic, because CF is one
kit instance with m = 497 in the simulated netlist and so carries the mismatch of a single
unit. The step-based figure at tt reads 0.10 to 0.14 % higher than the +0.375 % and +0.381 % that
the trim bench measured from whole conversions (README), so it is an estimate of the spread
rather than a replacement for the trim bench.

Results
-------

.. begin results

.. list-table::
   :header-rows: 1
   :widths: 20 18 16 18 28

   * - Figure
     - Limit or budget
     - Corner
     - Result
     - Command
   * - Top plates inp - inn at the next hold, from idle
     - within 0.1 LSB, 195 uV in the 0.5 V range (architecture)
     - ss, 1.08 V, -20 C, wcs passives
     - -0.0 uV, met
     - ``signoff sim benches/crossings.toml settle --corner slow_cold --out build/signoff/runs_settle``
   * - inp at the next hold, from idle
     - reported
     - ss, 1.08 V, -20 C, wcs passives
     - +0.6 uV
     - ``signoff sim benches/crossings.toml settle --corner slow_cold --out build/signoff/runs_settle``
   * - vcm at the next hold, from idle
     - reported
     - ss, 1.08 V, -20 C, wcs passives
     - +0.4 uV
     - ``signoff sim benches/crossings.toml settle --corner slow_cold --out build/signoff/runs_settle``
   * - Lowest vcm between the conversions, from idle
     - reported
     - ss, 1.08 V, -20 C, wcs passives
     - -56.8 mV
     - ``signoff sim benches/crossings.toml settle --corner slow_cold --out build/signoff/runs_settle``
   * - ramp at the next release, from idle
     - within 1 % of a step, 19.5 uV (architecture)
     - ss, 1.08 V, -20 C, wcs passives
     - +0.0 uV, met
     - ``signoff sim benches/crossings.toml settle --corner slow_cold --out build/signoff/runs_settle``
   * - sum at the next release, from idle
     - within 1 % of a step, 19.5 uV (architecture)
     - ss, 1.08 V, -20 C, wcs passives
     - +0.0 uV, met
     - ``signoff sim benches/crossings.toml settle --corner slow_cold --out build/signoff/runs_settle``
   * - Clocks from the end of the full-scale conversion to the next start
     - reported
     - ss, 1.08 V, -20 C, wcs passives
     - 1
     - ``signoff sim benches/crossings.toml settle --corner slow_cold --out build/signoff/runs_settle``
   * - Code of the full-scale conversion
     - 255
     - ss, 1.08 V, -20 C, wcs passives
     - 255, met
     - ``signoff sim benches/crossings.toml settle --corner slow_cold --out build/signoff/runs_settle``
   * - inp at the first held strobe
     - 0.1 or 0.65 V
     - ff, 1.32 V, 85 C, bcs passives, target 0.1 V
     - 0.080 V
     - ``signoff sim benches/crossings.toml hold --corner fast_hot --at target=0.1,0.65 --at strobes=400 -j 2 --out build/signoff/runs_droop``
   * - inp at the first held strobe
     - 0.1 or 0.65 V
     - ff, 1.32 V, 85 C, bcs passives, target 0.65 V
     - 0.649 V
     - ``signoff sim benches/crossings.toml hold --corner fast_hot --at target=0.1,0.65 --at strobes=400 -j 2 --out build/signoff/runs_droop``
   * - Differential droop of inp - inn over the hold
     - within 0.6 mV (architecture)
     - ff, 1.32 V, 85 C, bcs passives, target 0.1 V
     - +15053.6 uV, missed
     - ``signoff sim benches/crossings.toml hold --corner fast_hot --at target=0.1,0.65 --at strobes=400 -j 2 --out build/signoff/runs_droop``
   * - Differential droop of inp - inn over the hold
     - within 0.6 mV (architecture)
     - ff, 1.32 V, 85 C, bcs passives, target 0.65 V
     - +945.1 uV, missed
     - ``signoff sim benches/crossings.toml hold --corner fast_hot --at target=0.1,0.65 --at strobes=400 -j 2 --out build/signoff/runs_droop``
   * - inp - inn over the first five strobes
     - reported
     - ff, 1.32 V, 85 C, bcs passives, target 0.1 V
     - +192.8 uV
     - ``signoff sim benches/crossings.toml hold --corner fast_hot --at target=0.1,0.65 --at strobes=400 -j 2 --out build/signoff/runs_droop``
   * - inp - inn over the first five strobes
     - reported
     - ff, 1.32 V, 85 C, bcs passives, target 0.65 V
     - +12.0 uV
     - ``signoff sim benches/crossings.toml hold --corner fast_hot --at target=0.1,0.65 --at strobes=400 -j 2 --out build/signoff/runs_droop``
   * - Common-mode droop of inp and inn over the hold
     - reported
     - ff, 1.32 V, 85 C, bcs passives, target 0.1 V
     - +6575.6 uV
     - ``signoff sim benches/crossings.toml hold --corner fast_hot --at target=0.1,0.65 --at strobes=400 -j 2 --out build/signoff/runs_droop``
   * - Common-mode droop of inp and inn over the hold
     - reported
     - ff, 1.32 V, 85 C, bcs passives, target 0.65 V
     - -449.1 uV
     - ``signoff sim benches/crossings.toml hold --corner fast_hot --at target=0.1,0.65 --at strobes=400 -j 2 --out build/signoff/runs_droop``
   * - Hold time
     - longest signal hold, about 400 us
     - ff, 1.32 V, 85 C, bcs passives, target 0.1 V
     - 402 us
     - ``signoff sim benches/crossings.toml hold --corner fast_hot --at target=0.1,0.65 --at strobes=400 -j 2 --out build/signoff/runs_droop``
   * - Hold time
     - longest signal hold, about 400 us
     - ff, 1.32 V, 85 C, bcs passives, target 0.65 V
     - 402 us
     - ``signoff sim benches/crossings.toml hold --corner fast_hot --at target=0.1,0.65 --at strobes=400 -j 2 --out build/signoff/runs_droop``
   * - Error raised by the first conversion
     - 1
     - tt, 1.2 V, 27 C, typ passives
     - 1, met
     - ``signoff sim benches/crossings.toml overrange --corner tt --out build/signoff/runs_overrange``
   * - Clocks of the first conversion
     - at most 557 (architecture)
     - tt, 1.2 V, 27 C, typ passives
     - 151, met
     - ``signoff sim benches/crossings.toml overrange --corner tt --out build/signoff/runs_overrange``
   * - Reference strobes before the error
     - reported (window of 144 counts)
     - tt, 1.2 V, 27 C, typ passives
     - 146
     - ``signoff sim benches/crossings.toml overrange --corner tt --out build/signoff/runs_overrange``
   * - Clocks from the error to the next start
     - reported
     - tt, 1.2 V, 27 C, typ passives
     - 1
     - ``signoff sim benches/crossings.toml overrange --corner tt --out build/signoff/runs_overrange``
   * - Code of the next conversion, input 128.5 LSB
     - reported
     - tt, 1.2 V, 27 C, typ passives
     - 129
     - ``signoff sim benches/crossings.toml overrange --corner tt --out build/signoff/runs_overrange``
   * - Fractional code of the next conversion
     - reported
     - tt, 1.2 V, 27 C, typ passives
     - 128.526
     - ``signoff sim benches/crossings.toml overrange --corner tt --out build/signoff/runs_overrange``
   * - Failed conversions
     - 0
     - tt, 1.2 V, 27 C, typ passives
     - 0, met
     - ``signoff sim benches/crossings.toml overrange --corner tt --out build/signoff/runs_overrange``
   * - Gain error before trim, code 8, 0.25 V range, from the mean step
     - at most 2.5 % (architecture)
     - tt, 1.2 V, 27 C, typ passives
     - +0.516 %, met
     - ``signoff sim benches/crossings.toml ramp --corner tt --samples 10 --at trim_b0=0 --at trim_b1=0 --at trim_b2=0 --at trim_b3=1 -j 2 --out build/signoff/runs_untrimmed``
   * - Gain error before trim, code 8, 0.5 V range, from the mean step
     - at most 2.5 % (architecture)
     - tt, 1.2 V, 27 C, typ passives
     - +0.481 %, met
     - ``signoff sim benches/crossings.toml ramp --corner tt --samples 10 --at trim_b0=0 --at trim_b1=0 --at trim_b2=0 --at trim_b3=1 -j 2 --out build/signoff/runs_untrimmed``
   * - Gain error before trim, code 8, 0.25 V range, mean over the mismatch run
     - at most 2.5 % (architecture); trim reaches -2.9 to +3.0 %
     - tt, 1.2 V, 27 C, typ passives, 10 samples
     - +0.633 %, met
     - ``signoff sim benches/crossings.toml ramp --corner tt --samples 10 --at trim_b0=0 --at trim_b1=0 --at trim_b2=0 --at trim_b3=1 -j 2 --out build/signoff/runs_untrimmed``
   * - Gain error before trim, code 8, 0.25 V range, standard deviation over the mismatch run
     - reported
     - tt, 1.2 V, 27 C, typ passives, 10 samples
     - +0.349 %
     - ``signoff sim benches/crossings.toml ramp --corner tt --samples 10 --at trim_b0=0 --at trim_b1=0 --at trim_b2=0 --at trim_b3=1 -j 2 --out build/signoff/runs_untrimmed``
   * - Gain error before trim, code 8, 0.25 V range, least over the mismatch run
     - at most 2.5 % (architecture); trim reaches -2.9 to +3.0 %
     - tt, 1.2 V, 27 C, typ passives, 10 samples
     - +0.017 %, met
     - ``signoff sim benches/crossings.toml ramp --corner tt --samples 10 --at trim_b0=0 --at trim_b1=0 --at trim_b2=0 --at trim_b3=1 -j 2 --out build/signoff/runs_untrimmed``
   * - Gain error before trim, code 8, 0.25 V range, greatest over the mismatch run
     - at most 2.5 % (architecture); trim reaches -2.9 to +3.0 %
     - tt, 1.2 V, 27 C, typ passives, 10 samples
     - +1.216 %, met
     - ``signoff sim benches/crossings.toml ramp --corner tt --samples 10 --at trim_b0=0 --at trim_b1=0 --at trim_b2=0 --at trim_b3=1 -j 2 --out build/signoff/runs_untrimmed``
   * - Gain error before trim, code 8, 0.5 V range, mean over the mismatch run
     - at most 2.5 % (architecture); trim reaches -2.9 to +3.0 %
     - tt, 1.2 V, 27 C, typ passives, 10 samples
     - +0.520 %, met
     - ``signoff sim benches/crossings.toml ramp --corner tt --samples 10 --at trim_b0=0 --at trim_b1=0 --at trim_b2=0 --at trim_b3=1 -j 2 --out build/signoff/runs_untrimmed``
   * - Gain error before trim, code 8, 0.5 V range, standard deviation over the mismatch run
     - reported
     - tt, 1.2 V, 27 C, typ passives, 10 samples
     - +0.341 %
     - ``signoff sim benches/crossings.toml ramp --corner tt --samples 10 --at trim_b0=0 --at trim_b1=0 --at trim_b2=0 --at trim_b3=1 -j 2 --out build/signoff/runs_untrimmed``
   * - Gain error before trim, code 8, 0.5 V range, least over the mismatch run
     - at most 2.5 % (architecture); trim reaches -2.9 to +3.0 %
     - tt, 1.2 V, 27 C, typ passives, 10 samples
     - +0.070 %, met
     - ``signoff sim benches/crossings.toml ramp --corner tt --samples 10 --at trim_b0=0 --at trim_b1=0 --at trim_b2=0 --at trim_b3=1 -j 2 --out build/signoff/runs_untrimmed``
   * - Gain error before trim, code 8, 0.5 V range, greatest over the mismatch run
     - at most 2.5 % (architecture); trim reaches -2.9 to +3.0 %
     - tt, 1.2 V, 27 C, typ passives, 10 samples
     - +0.947 %, met
     - ``signoff sim benches/crossings.toml ramp --corner tt --samples 10 --at trim_b0=0 --at trim_b1=0 --at trim_b2=0 --at trim_b3=1 -j 2 --out build/signoff/runs_untrimmed``

.. end results

Crossing corners
================

The sign-off holds every row at three locked corners, tt, slow_cold (ss, 1.08 V, -20 C, wcs
passives) and fast_hot (ff, 1.32 V, 85 C, bcs passives). Each of the two extremes moves
process, supply, temperature and passives in the same direction. A block can fail where they
go opposite ways instead, for example the vcm source, whose level rises with a slow process
and with temperature but falls with supply. We therefore run each block's shortest bench once
at the crossings that the specification's ranges allow. These runs are not part of CI.

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 10 10 46

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Passives
     - Reason
   * - slow_high
     - ss
     - 1.32 V
     - -20 C
     - wcs
     - slow and cold at the high supply
   * - slow_hot
     - ss
     - 1.08 V
     - 85 C
     - wcs
     - slow and hot at the low supply, where the design review saw vcm at 0.850 V
   * - fast_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
     - fast and hot at the low supply
   * - slow_bcs
     - ss
     - 1.08 V
     - -20 C
     - bcs
     - passives against the transistors
   * - fast_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs
     - passives against the transistors

Slow and cold at the low supply is slow_cold itself, which CI runs.

Benches
-------

The benches are those of the sign-off (``ota``, ``loop``, ``ramp``, ``comparator``,
``clockgen`` and ``convert``) and one of our own for the sample-and-hold, ``hold``
(``benches/hold.sp``). The hold bench runs the
sample-and-hold with the bias cell, the clock generator and the comparator. Its bottom plate
sits on a ramp that ends at 0.8 V, as after a full-scale conversion, and then goes back to
vrefs (0.30 V) while the top plates reconnect to vcm. Four clocks later the plates are held,
and we read how far inp - inn and the bottom plate are from their settled values. The ramp
then holds at 0.2 V while the comparator strobes ten times. The ramp comes from a bench source
through 1 kOhm, because the integrator is not part of this bench.

The locked corners have no row for vcm, the sample settling, the loop's unity-gain frequency
or the comparator's offset and power, so those figures are held to the budgets of the
architecture. The gain error is computed from each range's mean step in the ramp bench at the
committed trim code, as (LSB / step - 1) x 100 % of full scale. It leaves out the
OTA's gain near the top of the ramp and the comparator, which the ``transfer`` bench sees. The
hold bench also runs at the three locked corners, so that its figures have a reference.

``make crossings`` runs every crossing, two simulations at a time, and rewrites the table
below. Passives against the transistors are corners that the locked limits do not have, so
they are defined in ``benches/crossings.toml``, which includes the locked limits and lies
outside ``signoff/`` so that CI does not run it. The other crossings are locked corners moved
by ``--at``.

The runs below were made by ``make crossings`` on 8a2e9ea, with the integrator's drawn core
and extracted netlist and every other block from its schematic, at trim code 5, which was the
committed code then (the trim bench has since chosen 4 on this design). Besides each block's
bench, the whole converter converts 5 and then 250 LSB in the 0.5 V range at each crossing,
because the clock generator's timing is new and its slow edges are where the simulator used to
stop.

Findings
--------

Every row of the specification that these benches carry holds at every crossing. The OTA keeps
at least 71.3 dB from 0.2 to 0.8 V (68.2 dB at 0.18 and 0.85 V), the loop keeps at least
64.1 deg of phase margin, the step ratio lies between 2.0001 and 2.0034, and a step settles in
439 ns or less. The gain error computed from the mean step at trim code 5 is +0.99 % at worst
(fast_low, 0.25 V range). The whole converter ran through at every crossing with both codes
right, at 481 to 562 time points and 1.25 to 1.55 s of CPU a clock.

The clock generator strobes 226 to 349 ns after the rising edge (fast_low to slow_high),
inside the 150 to 440 ns of its row, and its phases keep at least 40 ps of gap. The comparator
decides at 1 mV within 66 ns (slow_hot), so its decision is latched before the falling edge at
every crossing. Its threshold in the converter lies between 3.0 and 4.1 mV.

These figures miss a budget of the architecture. The comparator's rows stand in
``signoff/pending`` for the locked corners, and the others as open items.

.. list-table::
   :header-rows: 1
   :widths: 22 14 18 46

   * - Figure
     - Crossing
     - Result
     - Cause
   * - Comparator noise, at most 60 uV rms
     - every crossing but slow_high
     - 60 to 79 uV
     - The input pair gives nearly all of it, and it grows when hot; the larger integration
       capacitors that would lower it cost power and plate leakage (``doc/failures.rst``).
   * - Comparator power, at most 0.6 uW
     - fast_wcs
     - 0.753 uW
     - The integration capacitors charge from the high supply on every strobe.
   * - Comparator residue, at most 1 uV a decision
     - slow_hot, fast_low, fast_wcs
     - 1.15 to 2.70 uV
     - The conducting input device's gate tunnels into its channel while it stays inverted for
       the rest of the strobe, more when hot.
   * - Loop unity-gain frequency, at least 2.5 MHz
     - slow_hot, fast_low
     - 2.49 and 2.44 MHz
     - The OTA's bandwidth falls when it is hot at the low supply. The settling that the
       bandwidth serves is met (423 and 439 ns against 500 ns).
   * - vcm, window 0.65 to 0.85 V
     - slow_hot
     - 0.855 V
     - The vcm source in the bias cell rises with a slow process and with temperature. The top
       plates still settle and the comparator still decides there.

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
   * - OTA DC gain, output 0.2 to 0.8 V
     - at least 50 dB (specification)
     - ss, 1.32 V, -20 C, wcs passives
     - 79.0 dB, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_cold --at vdd=1.32 --out build/signoff/runs_crossing_slow_high``
   * - OTA DC gain at 0.18 and 0.85 V
     - at least 50 dB to 0.85 V (architecture)
     - ss, 1.32 V, -20 C, wcs passives
     - 78.5 dB, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_cold --at vdd=1.32 --out build/signoff/runs_crossing_slow_high``
   * - OTA offset
     - reported
     - ss, 1.32 V, -20 C, wcs passives
     - -0.03 mV
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_cold --at vdd=1.32 --out build/signoff/runs_crossing_slow_high``
   * - Loop phase margin, ramp and reset
     - at least 60 deg (specification)
     - ss, 1.32 V, -20 C, wcs passives
     - 69.2 deg, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_cold --at vdd=1.32 --out build/signoff/runs_crossing_slow_high``
   * - Loop unity-gain frequency
     - at least 2.5 MHz (architecture)
     - ss, 1.32 V, -20 C, wcs passives
     - 4.64 MHz, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_cold --at vdd=1.32 --out build/signoff/runs_crossing_slow_high``
   * - Step ratio of the ranges
     - 1.98 to 2.02 (specification)
     - ss, 1.32 V, -20 C, wcs passives
     - 2.0001, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_cold --at vdd=1.32 --out build/signoff/runs_crossing_slow_high``
   * - Step settling to 1 %
     - at most 500 ns (architecture)
     - ss, 1.32 V, -20 C, wcs passives
     - 420 ns, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_cold --at vdd=1.32 --out build/signoff/runs_crossing_slow_high``
   * - Gain error from the mean step, committed trim code, 0.25 V range
     - -1.5 to 1.5 % FS (specification)
     - ss, 1.32 V, -20 C, wcs passives
     - +0.248 %, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_cold --at vdd=1.32 --out build/signoff/runs_crossing_slow_high``
   * - Gain error from the mean step, committed trim code, 0.5 V range
     - -1.5 to 1.5 % FS (specification)
     - ss, 1.32 V, -20 C, wcs passives
     - +0.243 %, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_cold --at vdd=1.32 --out build/signoff/runs_crossing_slow_high``
   * - Strobe after the rising clock edge
     - 150 to 440 ns (architecture)
     - ss, 1.32 V, -20 C, wcs passives
     - 349 ns, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_cold --at vdd=1.32 --out build/signoff/runs_crossing_slow_high``
   * - Gap from phi1 low to phi2e rising, at 0.1 of the supply
     - positive (architecture)
     - ss, 1.32 V, -20 C, wcs passives
     - 72 ps, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_cold --at vdd=1.32 --out build/signoff/runs_crossing_slow_high``
   * - Gap from phi2 low to phi1e rising, at 0.1 of the supply
     - positive (architecture)
     - ss, 1.32 V, -20 C, wcs passives
     - 79 ps, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_cold --at vdd=1.32 --out build/signoff/runs_crossing_slow_high``
   * - phi1e falling ahead of phi1
     - positive (architecture)
     - ss, 1.32 V, -20 C, wcs passives
     - 293 ps, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_cold --at vdd=1.32 --out build/signoff/runs_crossing_slow_high``
   * - phi2e falling ahead of phi2
     - positive (architecture)
     - ss, 1.32 V, -20 C, wcs passives
     - 78 ps, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_cold --at vdd=1.32 --out build/signoff/runs_crossing_slow_high``
   * - Largest excursion of a clockgen node past a rail
     - reported
     - ss, 1.32 V, -20 C, wcs passives
     - 43.8 mV
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_cold --at vdd=1.32 --out build/signoff/runs_crossing_slow_high``
   * - Comparator offset
     - within 10 mV (architecture, 3 sigma)
     - ss, 1.32 V, -20 C, wcs passives
     - -0.00 mV, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_cold --at vdd=1.32 --out build/signoff/runs_crossing_slow_high``
   * - Comparator decision at 1 mV overdrive
     - reported
     - ss, 1.32 V, -20 C, wcs passives
     - 42.8 ns
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_cold --at vdd=1.32 --out build/signoff/runs_crossing_slow_high``
   * - Comparator noise, estimate from .noise
     - at most 60 uV rms (architecture, two-step mode)
     - ss, 1.32 V, -20 C, wcs passives
     - 55 uV, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_cold --at vdd=1.32 --out build/signoff/runs_crossing_slow_high``
   * - Comparator power
     - at most 0.6 uW (architecture, two-step mode)
     - ss, 1.32 V, -20 C, wcs passives
     - 0.567 uW, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_cold --at vdd=1.32 --out build/signoff/runs_crossing_slow_high``
   * - Comparator strobe residue on the held plates, a decision
     - at most 1 uV (architecture, two-step mode)
     - ss, 1.32 V, -20 C, wcs passives
     - 0.20 uV, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_cold --at vdd=1.32 --out build/signoff/runs_crossing_slow_high``
   * - Comparator threshold in the converter
     - reported
     - ss, 1.32 V, -20 C, wcs passives
     - 4.06 mV
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_cold --at vdd=1.32 --out build/signoff/runs_crossing_slow_high``
   * - vcm
     - 0.65 to 0.85 V (architecture)
     - ss, 1.32 V, -20 C, wcs passives
     - 0.812 V, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_cold --at vdd=1.32 --out build/signoff/runs_crossing_slow_high``
   * - vcm at the hold after a full-scale kick, from idle
     - reported
     - ss, 1.32 V, -20 C, wcs passives
     - 0.4 uV
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_cold --at vdd=1.32 --out build/signoff/runs_crossing_slow_high``
   * - Top plates inp - inn at the hold after a full-scale kick
     - within 98 uV, 0.1 LSB of the 0.25 V range (architecture)
     - ss, 1.32 V, -20 C, wcs passives
     - 0.0 uV, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_cold --at vdd=1.32 --out build/signoff/runs_crossing_slow_high``
   * - Bottom plate from vrefs at the hold
     - within 98 uV, 0.1 LSB of the 0.25 V range (architecture)
     - ss, 1.32 V, -20 C, wcs passives
     - 0.0 uV, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_cold --at vdd=1.32 --out build/signoff/runs_crossing_slow_high``
   * - inp - inn over the first five strobes
     - reported
     - ss, 1.32 V, -20 C, wcs passives
     - 3.7 uV
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_cold --at vdd=1.32 --out build/signoff/runs_crossing_slow_high``
   * - OTA DC gain, output 0.2 to 0.8 V
     - at least 50 dB (specification)
     - ss, 1.08 V, 85 C, wcs passives
     - 73.7 dB, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_cold --at temp=85 --out build/signoff/runs_crossing_slow_hot``
   * - OTA DC gain at 0.18 and 0.85 V
     - at least 50 dB to 0.85 V (architecture)
     - ss, 1.08 V, 85 C, wcs passives
     - 70.8 dB, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_cold --at temp=85 --out build/signoff/runs_crossing_slow_hot``
   * - OTA offset
     - reported
     - ss, 1.08 V, 85 C, wcs passives
     - -0.19 mV
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_cold --at temp=85 --out build/signoff/runs_crossing_slow_hot``
   * - Loop phase margin, ramp and reset
     - at least 60 deg (specification)
     - ss, 1.08 V, 85 C, wcs passives
     - 74.8 deg, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_cold --at temp=85 --out build/signoff/runs_crossing_slow_hot``
   * - Loop unity-gain frequency
     - at least 2.5 MHz (architecture)
     - ss, 1.08 V, 85 C, wcs passives
     - 2.49 MHz, missed
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_cold --at temp=85 --out build/signoff/runs_crossing_slow_hot``
   * - Step ratio of the ranges
     - 1.98 to 2.02 (specification)
     - ss, 1.08 V, 85 C, wcs passives
     - 2.0006, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_cold --at temp=85 --out build/signoff/runs_crossing_slow_hot``
   * - Step settling to 1 %
     - at most 500 ns (architecture)
     - ss, 1.08 V, 85 C, wcs passives
     - 423 ns, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_cold --at temp=85 --out build/signoff/runs_crossing_slow_hot``
   * - Gain error from the mean step, committed trim code, 0.25 V range
     - -1.5 to 1.5 % FS (specification)
     - ss, 1.08 V, 85 C, wcs passives
     - +0.257 %, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_cold --at temp=85 --out build/signoff/runs_crossing_slow_hot``
   * - Gain error from the mean step, committed trim code, 0.5 V range
     - -1.5 to 1.5 % FS (specification)
     - ss, 1.08 V, 85 C, wcs passives
     - +0.229 %, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_cold --at temp=85 --out build/signoff/runs_crossing_slow_hot``
   * - Strobe after the rising clock edge
     - 150 to 440 ns (architecture)
     - ss, 1.08 V, 85 C, wcs passives
     - 300 ns, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_cold --at temp=85 --out build/signoff/runs_crossing_slow_hot``
   * - Gap from phi1 low to phi2e rising, at 0.1 of the supply
     - positive (architecture)
     - ss, 1.08 V, 85 C, wcs passives
     - 138 ps, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_cold --at temp=85 --out build/signoff/runs_crossing_slow_hot``
   * - Gap from phi2 low to phi1e rising, at 0.1 of the supply
     - positive (architecture)
     - ss, 1.08 V, 85 C, wcs passives
     - 146 ps, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_cold --at temp=85 --out build/signoff/runs_crossing_slow_hot``
   * - phi1e falling ahead of phi1
     - positive (architecture)
     - ss, 1.08 V, 85 C, wcs passives
     - 501 ps, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_cold --at temp=85 --out build/signoff/runs_crossing_slow_hot``
   * - phi2e falling ahead of phi2
     - positive (architecture)
     - ss, 1.08 V, 85 C, wcs passives
     - 137 ps, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_cold --at temp=85 --out build/signoff/runs_crossing_slow_hot``
   * - Largest excursion of a clockgen node past a rail
     - reported
     - ss, 1.08 V, 85 C, wcs passives
     - 36.7 mV
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_cold --at temp=85 --out build/signoff/runs_crossing_slow_hot``
   * - Comparator offset
     - within 10 mV (architecture, 3 sigma)
     - ss, 1.08 V, 85 C, wcs passives
     - -0.01 mV, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_cold --at temp=85 --out build/signoff/runs_crossing_slow_hot``
   * - Comparator decision at 1 mV overdrive
     - reported
     - ss, 1.08 V, 85 C, wcs passives
     - 65.9 ns
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_cold --at temp=85 --out build/signoff/runs_crossing_slow_hot``
   * - Comparator noise, estimate from .noise
     - at most 60 uV rms (architecture, two-step mode)
     - ss, 1.08 V, 85 C, wcs passives
     - 74 uV, missed
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_cold --at temp=85 --out build/signoff/runs_crossing_slow_hot``
   * - Comparator power
     - at most 0.6 uW (architecture, two-step mode)
     - ss, 1.08 V, 85 C, wcs passives
     - 0.387 uW, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_cold --at temp=85 --out build/signoff/runs_crossing_slow_hot``
   * - Comparator strobe residue on the held plates, a decision
     - at most 1 uV (architecture, two-step mode)
     - ss, 1.08 V, 85 C, wcs passives
     - 1.15 uV, missed
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_cold --at temp=85 --out build/signoff/runs_crossing_slow_hot``
   * - Comparator threshold in the converter
     - reported
     - ss, 1.08 V, 85 C, wcs passives
     - 3.38 mV
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_cold --at temp=85 --out build/signoff/runs_crossing_slow_hot``
   * - vcm
     - 0.65 to 0.85 V (architecture)
     - ss, 1.08 V, 85 C, wcs passives
     - 0.855 V, missed
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_cold --at temp=85 --out build/signoff/runs_crossing_slow_hot``
   * - vcm at the hold after a full-scale kick, from idle
     - reported
     - ss, 1.08 V, 85 C, wcs passives
     - -0.6 uV
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_cold --at temp=85 --out build/signoff/runs_crossing_slow_hot``
   * - Top plates inp - inn at the hold after a full-scale kick
     - within 98 uV, 0.1 LSB of the 0.25 V range (architecture)
     - ss, 1.08 V, 85 C, wcs passives
     - 0.0 uV, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_cold --at temp=85 --out build/signoff/runs_crossing_slow_hot``
   * - Bottom plate from vrefs at the hold
     - within 98 uV, 0.1 LSB of the 0.25 V range (architecture)
     - ss, 1.08 V, 85 C, wcs passives
     - 1.0 uV, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_cold --at temp=85 --out build/signoff/runs_crossing_slow_hot``
   * - inp - inn over the first five strobes
     - reported
     - ss, 1.08 V, 85 C, wcs passives
     - 7.4 uV
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_cold --at temp=85 --out build/signoff/runs_crossing_slow_hot``
   * - OTA DC gain, output 0.2 to 0.8 V
     - at least 50 dB (specification)
     - ff, 1.08 V, 85 C, bcs passives
     - 71.3 dB, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner fast_hot --at vdd=1.08 --out build/signoff/runs_crossing_fast_low``
   * - OTA DC gain at 0.18 and 0.85 V
     - at least 50 dB to 0.85 V (architecture)
     - ff, 1.08 V, 85 C, bcs passives
     - 68.2 dB, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner fast_hot --at vdd=1.08 --out build/signoff/runs_crossing_fast_low``
   * - OTA offset
     - reported
     - ff, 1.08 V, 85 C, bcs passives
     - -0.40 mV
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner fast_hot --at vdd=1.08 --out build/signoff/runs_crossing_fast_low``
   * - Loop phase margin, ramp and reset
     - at least 60 deg (specification)
     - ff, 1.08 V, 85 C, bcs passives
     - 64.1 deg, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner fast_hot --at vdd=1.08 --out build/signoff/runs_crossing_fast_low``
   * - Loop unity-gain frequency
     - at least 2.5 MHz (architecture)
     - ff, 1.08 V, 85 C, bcs passives
     - 2.44 MHz, missed
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner fast_hot --at vdd=1.08 --out build/signoff/runs_crossing_fast_low``
   * - Step ratio of the ranges
     - 1.98 to 2.02 (specification)
     - ff, 1.08 V, 85 C, bcs passives
     - 2.0034, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner fast_hot --at vdd=1.08 --out build/signoff/runs_crossing_fast_low``
   * - Step settling to 1 %
     - at most 500 ns (architecture)
     - ff, 1.08 V, 85 C, bcs passives
     - 439 ns, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner fast_hot --at vdd=1.08 --out build/signoff/runs_crossing_fast_low``
   * - Gain error from the mean step, committed trim code, 0.25 V range
     - -1.5 to 1.5 % FS (specification)
     - ff, 1.08 V, 85 C, bcs passives
     - +0.992 %, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner fast_hot --at vdd=1.08 --out build/signoff/runs_crossing_fast_low``
   * - Gain error from the mean step, committed trim code, 0.5 V range
     - -1.5 to 1.5 % FS (specification)
     - ff, 1.08 V, 85 C, bcs passives
     - +0.819 %, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner fast_hot --at vdd=1.08 --out build/signoff/runs_crossing_fast_low``
   * - Strobe after the rising clock edge
     - 150 to 440 ns (architecture)
     - ff, 1.08 V, 85 C, bcs passives
     - 226 ns, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner fast_hot --at vdd=1.08 --out build/signoff/runs_crossing_fast_low``
   * - Gap from phi1 low to phi2e rising, at 0.1 of the supply
     - positive (architecture)
     - ff, 1.08 V, 85 C, bcs passives
     - 57 ps, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner fast_hot --at vdd=1.08 --out build/signoff/runs_crossing_fast_low``
   * - Gap from phi2 low to phi1e rising, at 0.1 of the supply
     - positive (architecture)
     - ff, 1.08 V, 85 C, bcs passives
     - 72 ps, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner fast_hot --at vdd=1.08 --out build/signoff/runs_crossing_fast_low``
   * - phi1e falling ahead of phi1
     - positive (architecture)
     - ff, 1.08 V, 85 C, bcs passives
     - 270 ps, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner fast_hot --at vdd=1.08 --out build/signoff/runs_crossing_fast_low``
   * - phi2e falling ahead of phi2
     - positive (architecture)
     - ff, 1.08 V, 85 C, bcs passives
     - 66 ps, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner fast_hot --at vdd=1.08 --out build/signoff/runs_crossing_fast_low``
   * - Largest excursion of a clockgen node past a rail
     - reported
     - ff, 1.08 V, 85 C, bcs passives
     - 33.5 mV
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner fast_hot --at vdd=1.08 --out build/signoff/runs_crossing_fast_low``
   * - Comparator offset
     - within 10 mV (architecture, 3 sigma)
     - ff, 1.08 V, 85 C, bcs passives
     - -0.00 mV, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner fast_hot --at vdd=1.08 --out build/signoff/runs_crossing_fast_low``
   * - Comparator decision at 1 mV overdrive
     - reported
     - ff, 1.08 V, 85 C, bcs passives
     - 31.4 ns
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner fast_hot --at vdd=1.08 --out build/signoff/runs_crossing_fast_low``
   * - Comparator noise, estimate from .noise
     - at most 60 uV rms (architecture, two-step mode)
     - ff, 1.08 V, 85 C, bcs passives
     - 79 uV, missed
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner fast_hot --at vdd=1.08 --out build/signoff/runs_crossing_fast_low``
   * - Comparator power
     - at most 0.6 uW (architecture, two-step mode)
     - ff, 1.08 V, 85 C, bcs passives
     - 0.368 uW, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner fast_hot --at vdd=1.08 --out build/signoff/runs_crossing_fast_low``
   * - Comparator strobe residue on the held plates, a decision
     - at most 1 uV (architecture, two-step mode)
     - ff, 1.08 V, 85 C, bcs passives
     - 2.38 uV, missed
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner fast_hot --at vdd=1.08 --out build/signoff/runs_crossing_fast_low``
   * - Comparator threshold in the converter
     - reported
     - ff, 1.08 V, 85 C, bcs passives
     - 3.00 mV
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner fast_hot --at vdd=1.08 --out build/signoff/runs_crossing_fast_low``
   * - vcm
     - 0.65 to 0.85 V (architecture)
     - ff, 1.08 V, 85 C, bcs passives
     - 0.692 V, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner fast_hot --at vdd=1.08 --out build/signoff/runs_crossing_fast_low``
   * - vcm at the hold after a full-scale kick, from idle
     - reported
     - ff, 1.08 V, 85 C, bcs passives
     - -0.0 uV
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner fast_hot --at vdd=1.08 --out build/signoff/runs_crossing_fast_low``
   * - Top plates inp - inn at the hold after a full-scale kick
     - within 98 uV, 0.1 LSB of the 0.25 V range (architecture)
     - ff, 1.08 V, 85 C, bcs passives
     - 0.0 uV, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner fast_hot --at vdd=1.08 --out build/signoff/runs_crossing_fast_low``
   * - Bottom plate from vrefs at the hold
     - within 98 uV, 0.1 LSB of the 0.25 V range (architecture)
     - ff, 1.08 V, 85 C, bcs passives
     - -0.6 uV, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner fast_hot --at vdd=1.08 --out build/signoff/runs_crossing_fast_low``
   * - inp - inn over the first five strobes
     - reported
     - ff, 1.08 V, 85 C, bcs passives
     - 38.2 uV
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner fast_hot --at vdd=1.08 --out build/signoff/runs_crossing_fast_low``
   * - OTA DC gain, output 0.2 to 0.8 V
     - at least 50 dB (specification)
     - ss, 1.08 V, -20 C, bcs passives
     - 78.5 dB, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_bcs --out build/signoff/runs_crossing_slow_bcs``
   * - OTA DC gain at 0.18 and 0.85 V
     - at least 50 dB to 0.85 V (architecture)
     - ss, 1.08 V, -20 C, bcs passives
     - 78.0 dB, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_bcs --out build/signoff/runs_crossing_slow_bcs``
   * - OTA offset
     - reported
     - ss, 1.08 V, -20 C, bcs passives
     - -0.02 mV
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_bcs --out build/signoff/runs_crossing_slow_bcs``
   * - Loop phase margin, ramp and reset
     - at least 60 deg (specification)
     - ss, 1.08 V, -20 C, bcs passives
     - 68.0 deg, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_bcs --out build/signoff/runs_crossing_slow_bcs``
   * - Loop unity-gain frequency
     - at least 2.5 MHz (architecture)
     - ss, 1.08 V, -20 C, bcs passives
     - 3.90 MHz, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_bcs --out build/signoff/runs_crossing_slow_bcs``
   * - Step ratio of the ranges
     - 1.98 to 2.02 (specification)
     - ss, 1.08 V, -20 C, bcs passives
     - 2.0002, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_bcs --out build/signoff/runs_crossing_slow_bcs``
   * - Step settling to 1 %
     - at most 500 ns (architecture)
     - ss, 1.08 V, -20 C, bcs passives
     - 288 ns, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_bcs --out build/signoff/runs_crossing_slow_bcs``
   * - Gain error from the mean step, committed trim code, 0.25 V range
     - -1.5 to 1.5 % FS (specification)
     - ss, 1.08 V, -20 C, bcs passives
     - +0.375 %, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_bcs --out build/signoff/runs_crossing_slow_bcs``
   * - Gain error from the mean step, committed trim code, 0.5 V range
     - -1.5 to 1.5 % FS (specification)
     - ss, 1.08 V, -20 C, bcs passives
     - +0.364 %, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_bcs --out build/signoff/runs_crossing_slow_bcs``
   * - Strobe after the rising clock edge
     - 150 to 440 ns (architecture)
     - ss, 1.08 V, -20 C, bcs passives
     - 264 ns, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_bcs --out build/signoff/runs_crossing_slow_bcs``
   * - Gap from phi1 low to phi2e rising, at 0.1 of the supply
     - positive (architecture)
     - ss, 1.08 V, -20 C, bcs passives
     - 128 ps, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_bcs --out build/signoff/runs_crossing_slow_bcs``
   * - Gap from phi2 low to phi1e rising, at 0.1 of the supply
     - positive (architecture)
     - ss, 1.08 V, -20 C, bcs passives
     - 130 ps, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_bcs --out build/signoff/runs_crossing_slow_bcs``
   * - phi1e falling ahead of phi1
     - positive (architecture)
     - ss, 1.08 V, -20 C, bcs passives
     - 523 ps, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_bcs --out build/signoff/runs_crossing_slow_bcs``
   * - phi2e falling ahead of phi2
     - positive (architecture)
     - ss, 1.08 V, -20 C, bcs passives
     - 153 ps, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_bcs --out build/signoff/runs_crossing_slow_bcs``
   * - Largest excursion of a clockgen node past a rail
     - reported
     - ss, 1.08 V, -20 C, bcs passives
     - 45.0 mV
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_bcs --out build/signoff/runs_crossing_slow_bcs``
   * - Comparator offset
     - within 10 mV (architecture, 3 sigma)
     - ss, 1.08 V, -20 C, bcs passives
     - -0.00 mV, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_bcs --out build/signoff/runs_crossing_slow_bcs``
   * - Comparator decision at 1 mV overdrive
     - reported
     - ss, 1.08 V, -20 C, bcs passives
     - 51.3 ns
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_bcs --out build/signoff/runs_crossing_slow_bcs``
   * - Comparator noise, estimate from .noise
     - at most 60 uV rms (architecture, two-step mode)
     - ss, 1.08 V, -20 C, bcs passives
     - 60 uV, missed
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_bcs --out build/signoff/runs_crossing_slow_bcs``
   * - Comparator power
     - at most 0.6 uW (architecture, two-step mode)
     - ss, 1.08 V, -20 C, bcs passives
     - 0.302 uW, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_bcs --out build/signoff/runs_crossing_slow_bcs``
   * - Comparator strobe residue on the held plates, a decision
     - at most 1 uV (architecture, two-step mode)
     - ss, 1.08 V, -20 C, bcs passives
     - 0.57 uV, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_bcs --out build/signoff/runs_crossing_slow_bcs``
   * - Comparator threshold in the converter
     - reported
     - ss, 1.08 V, -20 C, bcs passives
     - 3.66 mV
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_bcs --out build/signoff/runs_crossing_slow_bcs``
   * - vcm
     - 0.65 to 0.85 V (architecture)
     - ss, 1.08 V, -20 C, bcs passives
     - 0.809 V, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_bcs --out build/signoff/runs_crossing_slow_bcs``
   * - vcm at the hold after a full-scale kick, from idle
     - reported
     - ss, 1.08 V, -20 C, bcs passives
     - -0.0 uV
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_bcs --out build/signoff/runs_crossing_slow_bcs``
   * - Top plates inp - inn at the hold after a full-scale kick
     - within 98 uV, 0.1 LSB of the 0.25 V range (architecture)
     - ss, 1.08 V, -20 C, bcs passives
     - 0.0 uV, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_bcs --out build/signoff/runs_crossing_slow_bcs``
   * - Bottom plate from vrefs at the hold
     - within 98 uV, 0.1 LSB of the 0.25 V range (architecture)
     - ss, 1.08 V, -20 C, bcs passives
     - 0.0 uV, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_bcs --out build/signoff/runs_crossing_slow_bcs``
   * - inp - inn over the first five strobes
     - reported
     - ss, 1.08 V, -20 C, bcs passives
     - 15.0 uV
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner slow_bcs --out build/signoff/runs_crossing_slow_bcs``
   * - OTA DC gain, output 0.2 to 0.8 V
     - at least 50 dB (specification)
     - ff, 1.32 V, 85 C, wcs passives
     - 71.6 dB, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner fast_wcs --out build/signoff/runs_crossing_fast_wcs``
   * - OTA DC gain at 0.18 and 0.85 V
     - at least 50 dB to 0.85 V (architecture)
     - ff, 1.32 V, 85 C, wcs passives
     - 68.4 dB, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner fast_wcs --out build/signoff/runs_crossing_fast_wcs``
   * - OTA offset
     - reported
     - ff, 1.32 V, 85 C, wcs passives
     - -0.38 mV
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner fast_wcs --out build/signoff/runs_crossing_fast_wcs``
   * - Loop phase margin, ramp and reset
     - at least 60 deg (specification)
     - ff, 1.32 V, 85 C, wcs passives
     - 74.1 deg, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner fast_wcs --out build/signoff/runs_crossing_fast_wcs``
   * - Loop unity-gain frequency
     - at least 2.5 MHz (architecture)
     - ff, 1.32 V, 85 C, wcs passives
     - 2.54 MHz, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner fast_wcs --out build/signoff/runs_crossing_fast_wcs``
   * - Step ratio of the ranges
     - 1.98 to 2.02 (specification)
     - ff, 1.32 V, 85 C, wcs passives
     - 2.0030, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner fast_wcs --out build/signoff/runs_crossing_fast_wcs``
   * - Step settling to 1 %
     - at most 500 ns (architecture)
     - ff, 1.32 V, 85 C, wcs passives
     - 402 ns, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner fast_wcs --out build/signoff/runs_crossing_fast_wcs``
   * - Gain error from the mean step, committed trim code, 0.25 V range
     - -1.5 to 1.5 % FS (specification)
     - ff, 1.32 V, 85 C, wcs passives
     - +0.840 %, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner fast_wcs --out build/signoff/runs_crossing_fast_wcs``
   * - Gain error from the mean step, committed trim code, 0.5 V range
     - -1.5 to 1.5 % FS (specification)
     - ff, 1.32 V, 85 C, wcs passives
     - +0.687 %, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner fast_wcs --out build/signoff/runs_crossing_fast_wcs``
   * - Strobe after the rising clock edge
     - 150 to 440 ns (architecture)
     - ff, 1.32 V, 85 C, wcs passives
     - 303 ns, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner fast_wcs --out build/signoff/runs_crossing_fast_wcs``
   * - Gap from phi1 low to phi2e rising, at 0.1 of the supply
     - positive (architecture)
     - ff, 1.32 V, 85 C, wcs passives
     - 40 ps, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner fast_wcs --out build/signoff/runs_crossing_fast_wcs``
   * - Gap from phi2 low to phi1e rising, at 0.1 of the supply
     - positive (architecture)
     - ff, 1.32 V, 85 C, wcs passives
     - 54 ps, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner fast_wcs --out build/signoff/runs_crossing_fast_wcs``
   * - phi1e falling ahead of phi1
     - positive (architecture)
     - ff, 1.32 V, 85 C, wcs passives
     - 183 ps, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner fast_wcs --out build/signoff/runs_crossing_fast_wcs``
   * - phi2e falling ahead of phi2
     - positive (architecture)
     - ff, 1.32 V, 85 C, wcs passives
     - 40 ps, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner fast_wcs --out build/signoff/runs_crossing_fast_wcs``
   * - Largest excursion of a clockgen node past a rail
     - reported
     - ff, 1.32 V, 85 C, wcs passives
     - 37.7 mV
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner fast_wcs --out build/signoff/runs_crossing_fast_wcs``
   * - Comparator offset
     - within 10 mV (architecture, 3 sigma)
     - ff, 1.32 V, 85 C, wcs passives
     - 0.01 mV, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner fast_wcs --out build/signoff/runs_crossing_fast_wcs``
   * - Comparator decision at 1 mV overdrive
     - reported
     - ff, 1.32 V, 85 C, wcs passives
     - 38.0 ns
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner fast_wcs --out build/signoff/runs_crossing_fast_wcs``
   * - Comparator noise, estimate from .noise
     - at most 60 uV rms (architecture, two-step mode)
     - ff, 1.32 V, 85 C, wcs passives
     - 64 uV, missed
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner fast_wcs --out build/signoff/runs_crossing_fast_wcs``
   * - Comparator power
     - at most 0.6 uW (architecture, two-step mode)
     - ff, 1.32 V, 85 C, wcs passives
     - 0.753 uW, missed
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner fast_wcs --out build/signoff/runs_crossing_fast_wcs``
   * - Comparator strobe residue on the held plates, a decision
     - at most 1 uV (architecture, two-step mode)
     - ff, 1.32 V, 85 C, wcs passives
     - 2.70 uV, missed
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner fast_wcs --out build/signoff/runs_crossing_fast_wcs``
   * - Comparator threshold in the converter
     - reported
     - ff, 1.32 V, 85 C, wcs passives
     - 3.31 mV
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner fast_wcs --out build/signoff/runs_crossing_fast_wcs``
   * - vcm
     - 0.65 to 0.85 V (architecture)
     - ff, 1.32 V, 85 C, wcs passives
     - 0.694 V, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner fast_wcs --out build/signoff/runs_crossing_fast_wcs``
   * - vcm at the hold after a full-scale kick, from idle
     - reported
     - ff, 1.32 V, 85 C, wcs passives
     - -0.1 uV
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner fast_wcs --out build/signoff/runs_crossing_fast_wcs``
   * - Top plates inp - inn at the hold after a full-scale kick
     - within 98 uV, 0.1 LSB of the 0.25 V range (architecture)
     - ff, 1.32 V, 85 C, wcs passives
     - 0.0 uV, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner fast_wcs --out build/signoff/runs_crossing_fast_wcs``
   * - Bottom plate from vrefs at the hold
     - within 98 uV, 0.1 LSB of the 0.25 V range (architecture)
     - ff, 1.32 V, 85 C, wcs passives
     - 0.3 uV, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner fast_wcs --out build/signoff/runs_crossing_fast_wcs``
   * - inp - inn over the first five strobes
     - reported
     - ff, 1.32 V, 85 C, wcs passives
     - 29.4 uV
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold clockgen --samples 0 -j 2 --corner fast_wcs --out build/signoff/runs_crossing_fast_wcs``
   * - vcm
     - 0.65 to 0.85 V (architecture)
     - ff, 1.32 V, 85 C, bcs passives
     - 0.694 V, met
     - ``signoff sim benches/crossings.toml hold --corner tt,slow_cold,fast_hot -j 2 --out build/signoff/runs_crossing_locked``
   * - vcm
     - 0.65 to 0.85 V (architecture)
     - ss, 1.08 V, -20 C, wcs passives
     - 0.809 V, met
     - ``signoff sim benches/crossings.toml hold --corner tt,slow_cold,fast_hot -j 2 --out build/signoff/runs_crossing_locked``
   * - vcm
     - 0.65 to 0.85 V (architecture)
     - tt, 1.2 V, 27 C, typ passives
     - 0.760 V, met
     - ``signoff sim benches/crossings.toml hold --corner tt,slow_cold,fast_hot -j 2 --out build/signoff/runs_crossing_locked``
   * - vcm at the hold after a full-scale kick, from idle
     - reported
     - ff, 1.32 V, 85 C, bcs passives
     - 0.0 uV
     - ``signoff sim benches/crossings.toml hold --corner tt,slow_cold,fast_hot -j 2 --out build/signoff/runs_crossing_locked``
   * - vcm at the hold after a full-scale kick, from idle
     - reported
     - ss, 1.08 V, -20 C, wcs passives
     - -0.0 uV
     - ``signoff sim benches/crossings.toml hold --corner tt,slow_cold,fast_hot -j 2 --out build/signoff/runs_crossing_locked``
   * - vcm at the hold after a full-scale kick, from idle
     - reported
     - tt, 1.2 V, 27 C, typ passives
     - -0.4 uV
     - ``signoff sim benches/crossings.toml hold --corner tt,slow_cold,fast_hot -j 2 --out build/signoff/runs_crossing_locked``
   * - Top plates inp - inn at the hold after a full-scale kick
     - within 98 uV, 0.1 LSB of the 0.25 V range (architecture)
     - ff, 1.32 V, 85 C, bcs passives
     - 0.0 uV, met
     - ``signoff sim benches/crossings.toml hold --corner tt,slow_cold,fast_hot -j 2 --out build/signoff/runs_crossing_locked``
   * - Top plates inp - inn at the hold after a full-scale kick
     - within 98 uV, 0.1 LSB of the 0.25 V range (architecture)
     - ss, 1.08 V, -20 C, wcs passives
     - 0.0 uV, met
     - ``signoff sim benches/crossings.toml hold --corner tt,slow_cold,fast_hot -j 2 --out build/signoff/runs_crossing_locked``
   * - Top plates inp - inn at the hold after a full-scale kick
     - within 98 uV, 0.1 LSB of the 0.25 V range (architecture)
     - tt, 1.2 V, 27 C, typ passives
     - 0.0 uV, met
     - ``signoff sim benches/crossings.toml hold --corner tt,slow_cold,fast_hot -j 2 --out build/signoff/runs_crossing_locked``
   * - Bottom plate from vrefs at the hold
     - within 98 uV, 0.1 LSB of the 0.25 V range (architecture)
     - ff, 1.32 V, 85 C, bcs passives
     - 0.3 uV, met
     - ``signoff sim benches/crossings.toml hold --corner tt,slow_cold,fast_hot -j 2 --out build/signoff/runs_crossing_locked``
   * - Bottom plate from vrefs at the hold
     - within 98 uV, 0.1 LSB of the 0.25 V range (architecture)
     - ss, 1.08 V, -20 C, wcs passives
     - 0.0 uV, met
     - ``signoff sim benches/crossings.toml hold --corner tt,slow_cold,fast_hot -j 2 --out build/signoff/runs_crossing_locked``
   * - Bottom plate from vrefs at the hold
     - within 98 uV, 0.1 LSB of the 0.25 V range (architecture)
     - tt, 1.2 V, 27 C, typ passives
     - 0.1 uV, met
     - ``signoff sim benches/crossings.toml hold --corner tt,slow_cold,fast_hot -j 2 --out build/signoff/runs_crossing_locked``
   * - inp - inn over the first five strobes
     - reported
     - ff, 1.32 V, 85 C, bcs passives
     - 36.3 uV
     - ``signoff sim benches/crossings.toml hold --corner tt,slow_cold,fast_hot -j 2 --out build/signoff/runs_crossing_locked``
   * - inp - inn over the first five strobes
     - reported
     - ss, 1.08 V, -20 C, wcs passives
     - 12.0 uV
     - ``signoff sim benches/crossings.toml hold --corner tt,slow_cold,fast_hot -j 2 --out build/signoff/runs_crossing_locked``
   * - inp - inn over the first five strobes
     - reported
     - tt, 1.2 V, 27 C, typ passives
     - 10.9 uV
     - ``signoff sim benches/crossings.toml hold --corner tt,slow_cold,fast_hot -j 2 --out build/signoff/runs_crossing_locked``
   * - Failed conversions, 5 then 250 LSB in the 0.5 V range
     - 0 (specification)
     - ss, 1.32 V, -20 C, wcs passives
     - 0, met
     - ``signoff sim benches/crossings.toml convert --at fullscale=0.5 --at code=250 --corner slow_cold --at vdd=1.32 --out build/signoff/runs_convert_slow_high``
   * - Accepted time points a clock of the whole converter
     - at most 450 at tt (architecture)
     - ss, 1.32 V, -20 C, wcs passives
     - 562
     - ``signoff sim benches/crossings.toml convert --at fullscale=0.5 --at code=250 --corner slow_cold --at vdd=1.32 --out build/signoff/runs_convert_slow_high``
   * - CPU a clock of the whole converter
     - at most 1.2 s (architecture)
     - ss, 1.32 V, -20 C, wcs passives
     - 1.55 s
     - ``signoff sim benches/crossings.toml convert --at fullscale=0.5 --at code=250 --corner slow_cold --at vdd=1.32 --out build/signoff/runs_convert_slow_high``
   * - Failed conversions, 5 then 250 LSB in the 0.5 V range
     - 0 (specification)
     - ss, 1.08 V, 85 C, wcs passives
     - 0, met
     - ``signoff sim benches/crossings.toml convert --at fullscale=0.5 --at code=250 --corner slow_cold --at temp=85 --out build/signoff/runs_convert_slow_hot``
   * - Accepted time points a clock of the whole converter
     - at most 450 at tt (architecture)
     - ss, 1.08 V, 85 C, wcs passives
     - 512
     - ``signoff sim benches/crossings.toml convert --at fullscale=0.5 --at code=250 --corner slow_cold --at temp=85 --out build/signoff/runs_convert_slow_hot``
   * - CPU a clock of the whole converter
     - at most 1.2 s (architecture)
     - ss, 1.08 V, 85 C, wcs passives
     - 1.34 s
     - ``signoff sim benches/crossings.toml convert --at fullscale=0.5 --at code=250 --corner slow_cold --at temp=85 --out build/signoff/runs_convert_slow_hot``
   * - Failed conversions, 5 then 250 LSB in the 0.5 V range
     - 0 (specification)
     - ff, 1.08 V, 85 C, bcs passives
     - 0, met
     - ``signoff sim benches/crossings.toml convert --at fullscale=0.5 --at code=250 --corner fast_hot --at vdd=1.08 --out build/signoff/runs_convert_fast_low``
   * - Accepted time points a clock of the whole converter
     - at most 450 at tt (architecture)
     - ff, 1.08 V, 85 C, bcs passives
     - 481
     - ``signoff sim benches/crossings.toml convert --at fullscale=0.5 --at code=250 --corner fast_hot --at vdd=1.08 --out build/signoff/runs_convert_fast_low``
   * - CPU a clock of the whole converter
     - at most 1.2 s (architecture)
     - ff, 1.08 V, 85 C, bcs passives
     - 1.25 s
     - ``signoff sim benches/crossings.toml convert --at fullscale=0.5 --at code=250 --corner fast_hot --at vdd=1.08 --out build/signoff/runs_convert_fast_low``
   * - Failed conversions, 5 then 250 LSB in the 0.5 V range
     - 0 (specification)
     - ss, 1.08 V, -20 C, bcs passives
     - 0, met
     - ``signoff sim benches/crossings.toml convert --at fullscale=0.5 --at code=250 --corner slow_bcs --out build/signoff/runs_convert_slow_bcs``
   * - Accepted time points a clock of the whole converter
     - at most 450 at tt (architecture)
     - ss, 1.08 V, -20 C, bcs passives
     - 529
     - ``signoff sim benches/crossings.toml convert --at fullscale=0.5 --at code=250 --corner slow_bcs --out build/signoff/runs_convert_slow_bcs``
   * - CPU a clock of the whole converter
     - at most 1.2 s (architecture)
     - ss, 1.08 V, -20 C, bcs passives
     - 1.44 s
     - ``signoff sim benches/crossings.toml convert --at fullscale=0.5 --at code=250 --corner slow_bcs --out build/signoff/runs_convert_slow_bcs``
   * - Failed conversions, 5 then 250 LSB in the 0.5 V range
     - 0 (specification)
     - ff, 1.32 V, 85 C, wcs passives
     - 0, met
     - ``signoff sim benches/crossings.toml convert --at fullscale=0.5 --at code=250 --corner fast_wcs --out build/signoff/runs_convert_fast_wcs``
   * - Accepted time points a clock of the whole converter
     - at most 450 at tt (architecture)
     - ff, 1.32 V, 85 C, wcs passives
     - 513
     - ``signoff sim benches/crossings.toml convert --at fullscale=0.5 --at code=250 --corner fast_wcs --out build/signoff/runs_convert_fast_wcs``
   * - CPU a clock of the whole converter
     - at most 1.2 s (architecture)
     - ff, 1.32 V, 85 C, wcs passives
     - 1.31 s
     - ``signoff sim benches/crossings.toml convert --at fullscale=0.5 --at code=250 --corner fast_wcs --out build/signoff/runs_convert_fast_wcs``

.. end results

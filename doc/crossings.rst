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

The benches are those of the sign-off (``ota``, ``loop``, ``ramp`` and ``comparator``) and one
of our own for the sample-and-hold, ``hold`` (``benches/hold.sp``). The hold bench runs the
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

Every figure here comes from the schematic: xschem netlists with the kit's junction areas and
estimated wire loads, and trim code 7. These runs were made before the integrator core was
drawn. ``benches/crossings.toml`` now gives the integrator its drawn core and extracted
netlist, as the sign-off does, so the next ``make crossings`` runs on it with the committed trim code.

Findings
--------

Every row of the specification that these benches carry holds at every crossing: the OTA
keeps at least 68.6 dB from 0.2 to 0.8 V (66.1 dB at 0.18 and 0.85 V), the loop keeps at least 62.4 deg
of phase margin, the step ratio lies between 2.0002 and 2.0027, and a step settles in 429 ns or less.
The gain error computed from the mean step at trim code 7 is +0.45 % at worst (fast_low, 0.25
V range). The sample-and-hold settles after a full-scale kick to within 1 uV at every corner.

Four figures miss a budget of the architecture. None of them is a row of the specification,
and the schematics are left as they are.

After the core was drawn, the OTA's second stage went from 2.4 to 3.6 uA for the phase margin
on the extracted core. The loop bench alone was then run again at the five crossings on the
drawn core (``signoff sim benches/crossings.toml loop --corner CROSSING``): the phase margin
is 64.1 deg or more, and the unity-gain frequency is 2.49 MHz at slow_hot and 2.44 MHz at
fast_low, still short of 2.5 MHz, and 2.54 MHz or more at the other three. The table below
is from the run before that change.

.. list-table::
   :header-rows: 1
   :widths: 22 14 18 46

   * - Figure
     - Crossing
     - Result
     - Cause
   * - vcm, window 0.65 to 0.85 V
     - slow_hot
     - 0.855 V
     - The vcm source in the bias cell rises with a slow process and with temperature. The
       design review saw 0.850 V here. The top plates still settle and the comparator still
       decides (offset -0.11 mV, 17.3 ns at 1 mV) with its inputs at 0.855 V and a 1.08 V supply.
   * - Loop unity-gain frequency, at least 2.5 MHz
     - slow_hot, fast_low, fast_wcs
     - 2.46, 2.38 and 2.44 MHz
     - The OTA's bandwidth falls when it is hot, at either process. The settling row that the
       bandwidth serves is still met (422, 429 and 420 ns against 500 ns). The loop bench was
       not run at the locked fast_hot here.
   * - Comparator power, at most 0.1 uW
     - fast_wcs
     - 0.145 uW
     - The comparator draws more on each strobe when fast, hot and at the high supply. It was
       not run at the locked fast_hot here. The power row of the specification is judged at tt
       only, where the README gives 5.79 uW for the whole converter.
   * - Comparator noise, 60 uV rms
     - every crossing
     - 161 to 219 uV rms
     - The input pair of about 1 um^2 a side, as for the locked corners, where the same miss
       stands in the pending list.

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
     - 79.4 dB, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_cold --at vdd=1.32 --out build/signoff/runs_crossing_slow_high``
   * - OTA DC gain at 0.18 and 0.85 V
     - at least 50 dB to 0.85 V (architecture)
     - ss, 1.32 V, -20 C, wcs passives
     - 79.0 dB, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_cold --at vdd=1.32 --out build/signoff/runs_crossing_slow_high``
   * - OTA offset
     - reported
     - ss, 1.32 V, -20 C, wcs passives
     - -0.16 mV
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_cold --at vdd=1.32 --out build/signoff/runs_crossing_slow_high``
   * - Loop phase margin, ramp and reset
     - at least 60 deg (specification)
     - ss, 1.32 V, -20 C, wcs passives
     - 70.5 deg, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_cold --at vdd=1.32 --out build/signoff/runs_crossing_slow_high``
   * - Loop unity-gain frequency
     - at least 2.5 MHz (architecture)
     - ss, 1.32 V, -20 C, wcs passives
     - 4.62 MHz, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_cold --at vdd=1.32 --out build/signoff/runs_crossing_slow_high``
   * - Step ratio of the ranges
     - 1.98 to 2.02 (specification)
     - ss, 1.32 V, -20 C, wcs passives
     - 2.0002, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_cold --at vdd=1.32 --out build/signoff/runs_crossing_slow_high``
   * - Step settling to 1 %
     - at most 500 ns (architecture)
     - ss, 1.32 V, -20 C, wcs passives
     - 398 ns, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_cold --at vdd=1.32 --out build/signoff/runs_crossing_slow_high``
   * - Gain error from the mean step, trim code 7, 0.25 V range
     - -1.5 to 1.5 % FS (specification)
     - ss, 1.32 V, -20 C, wcs passives
     - +0.019 %, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_cold --at vdd=1.32 --out build/signoff/runs_crossing_slow_high``
   * - Gain error from the mean step, trim code 7, 0.5 V range
     - -1.5 to 1.5 % FS (specification)
     - ss, 1.32 V, -20 C, wcs passives
     - +0.009 %, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_cold --at vdd=1.32 --out build/signoff/runs_crossing_slow_high``
   * - Strobe after phi1
     - at least 20 ns (architecture)
     - ss, 1.32 V, -20 C, wcs passives
     - 41.0 ns, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_cold --at vdd=1.32 --out build/signoff/runs_crossing_slow_high``
   * - vbase disturbance at the strobe
     - reported
     - ss, 1.32 V, -20 C, wcs passives
     - 0.094 mV
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_cold --at vdd=1.32 --out build/signoff/runs_crossing_slow_high``
   * - Comparator offset
     - within 10 mV (architecture, 3 sigma)
     - ss, 1.32 V, -20 C, wcs passives
     - -0.08 mV, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_cold --at vdd=1.32 --out build/signoff/runs_crossing_slow_high``
   * - Comparator decision at 1 mV overdrive
     - reported
     - ss, 1.32 V, -20 C, wcs passives
     - 10.7 ns
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_cold --at vdd=1.32 --out build/signoff/runs_crossing_slow_high``
   * - Comparator noise, estimate from .noise
     - 60 uV rms (architecture), reported
     - ss, 1.32 V, -20 C, wcs passives
     - 161 uV
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_cold --at vdd=1.32 --out build/signoff/runs_crossing_slow_high``
   * - Comparator power
     - at most 0.1 uW (architecture)
     - ss, 1.32 V, -20 C, wcs passives
     - 0.082 uW, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_cold --at vdd=1.32 --out build/signoff/runs_crossing_slow_high``
   * - vcm
     - 0.65 to 0.85 V (architecture)
     - ss, 1.32 V, -20 C, wcs passives
     - 0.812 V, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_cold --at vdd=1.32 --out build/signoff/runs_crossing_slow_high``
   * - vcm at the hold after a full-scale kick, from idle
     - reported
     - ss, 1.32 V, -20 C, wcs passives
     - -0.0 uV
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_cold --at vdd=1.32 --out build/signoff/runs_crossing_slow_high``
   * - Top plates inp - inn at the hold after a full-scale kick
     - within 98 uV, 0.1 LSB of the 0.25 V range (architecture)
     - ss, 1.32 V, -20 C, wcs passives
     - 0.0 uV, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_cold --at vdd=1.32 --out build/signoff/runs_crossing_slow_high``
   * - Bottom plate from vrefs at the hold
     - within 98 uV, 0.1 LSB of the 0.25 V range (architecture)
     - ss, 1.32 V, -20 C, wcs passives
     - 0.0 uV, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_cold --at vdd=1.32 --out build/signoff/runs_crossing_slow_high``
   * - inp - inn over the first five strobes
     - reported
     - ss, 1.32 V, -20 C, wcs passives
     - 5.8 uV
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_cold --at vdd=1.32 --out build/signoff/runs_crossing_slow_high``
   * - OTA DC gain, output 0.2 to 0.8 V
     - at least 50 dB (specification)
     - ss, 1.08 V, 85 C, wcs passives
     - 75.3 dB, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_cold --at temp=85 --out build/signoff/runs_crossing_slow_hot``
   * - OTA DC gain at 0.18 and 0.85 V
     - at least 50 dB to 0.85 V (architecture)
     - ss, 1.08 V, 85 C, wcs passives
     - 73.1 dB, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_cold --at temp=85 --out build/signoff/runs_crossing_slow_hot``
   * - OTA offset
     - reported
     - ss, 1.08 V, 85 C, wcs passives
     - -0.39 mV
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_cold --at temp=85 --out build/signoff/runs_crossing_slow_hot``
   * - Loop phase margin, ramp and reset
     - at least 60 deg (specification)
     - ss, 1.08 V, 85 C, wcs passives
     - 73.9 deg, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_cold --at temp=85 --out build/signoff/runs_crossing_slow_hot``
   * - Loop unity-gain frequency
     - at least 2.5 MHz (architecture)
     - ss, 1.08 V, 85 C, wcs passives
     - 2.46 MHz, missed
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_cold --at temp=85 --out build/signoff/runs_crossing_slow_hot``
   * - Step ratio of the ranges
     - 1.98 to 2.02 (specification)
     - ss, 1.08 V, 85 C, wcs passives
     - 2.0003, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_cold --at temp=85 --out build/signoff/runs_crossing_slow_hot``
   * - Step settling to 1 %
     - at most 500 ns (architecture)
     - ss, 1.08 V, 85 C, wcs passives
     - 422 ns, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_cold --at temp=85 --out build/signoff/runs_crossing_slow_hot``
   * - Gain error from the mean step, trim code 7, 0.25 V range
     - -1.5 to 1.5 % FS (specification)
     - ss, 1.08 V, 85 C, wcs passives
     - +0.079 %, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_cold --at temp=85 --out build/signoff/runs_crossing_slow_hot``
   * - Gain error from the mean step, trim code 7, 0.5 V range
     - -1.5 to 1.5 % FS (specification)
     - ss, 1.08 V, 85 C, wcs passives
     - +0.064 %, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_cold --at temp=85 --out build/signoff/runs_crossing_slow_hot``
   * - Strobe after phi1
     - at least 20 ns (architecture)
     - ss, 1.08 V, 85 C, wcs passives
     - 75.3 ns, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_cold --at temp=85 --out build/signoff/runs_crossing_slow_hot``
   * - vbase disturbance at the strobe
     - reported
     - ss, 1.08 V, 85 C, wcs passives
     - 0.008 mV
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_cold --at temp=85 --out build/signoff/runs_crossing_slow_hot``
   * - Comparator offset
     - within 10 mV (architecture, 3 sigma)
     - ss, 1.08 V, 85 C, wcs passives
     - -0.11 mV, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_cold --at temp=85 --out build/signoff/runs_crossing_slow_hot``
   * - Comparator decision at 1 mV overdrive
     - reported
     - ss, 1.08 V, 85 C, wcs passives
     - 17.3 ns
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_cold --at temp=85 --out build/signoff/runs_crossing_slow_hot``
   * - Comparator noise, estimate from .noise
     - 60 uV rms (architecture), reported
     - ss, 1.08 V, 85 C, wcs passives
     - 219 uV
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_cold --at temp=85 --out build/signoff/runs_crossing_slow_hot``
   * - Comparator power
     - at most 0.1 uW (architecture)
     - ss, 1.08 V, 85 C, wcs passives
     - 0.059 uW, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_cold --at temp=85 --out build/signoff/runs_crossing_slow_hot``
   * - vcm
     - 0.65 to 0.85 V (architecture)
     - ss, 1.08 V, 85 C, wcs passives
     - 0.855 V, missed
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_cold --at temp=85 --out build/signoff/runs_crossing_slow_hot``
   * - vcm at the hold after a full-scale kick, from idle
     - reported
     - ss, 1.08 V, 85 C, wcs passives
     - -0.5 uV
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_cold --at temp=85 --out build/signoff/runs_crossing_slow_hot``
   * - Top plates inp - inn at the hold after a full-scale kick
     - within 98 uV, 0.1 LSB of the 0.25 V range (architecture)
     - ss, 1.08 V, 85 C, wcs passives
     - 0.0 uV, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_cold --at temp=85 --out build/signoff/runs_crossing_slow_hot``
   * - Bottom plate from vrefs at the hold
     - within 98 uV, 0.1 LSB of the 0.25 V range (architecture)
     - ss, 1.08 V, 85 C, wcs passives
     - 1.0 uV, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_cold --at temp=85 --out build/signoff/runs_crossing_slow_hot``
   * - inp - inn over the first five strobes
     - reported
     - ss, 1.08 V, 85 C, wcs passives
     - 5.6 uV
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_cold --at temp=85 --out build/signoff/runs_crossing_slow_hot``
   * - OTA DC gain, output 0.2 to 0.8 V
     - at least 50 dB (specification)
     - ff, 1.08 V, 85 C, bcs passives
     - 68.6 dB, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner fast_hot --at vdd=1.08 --out build/signoff/runs_crossing_fast_low``
   * - OTA DC gain at 0.18 and 0.85 V
     - at least 50 dB to 0.85 V (architecture)
     - ff, 1.08 V, 85 C, bcs passives
     - 66.1 dB, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner fast_hot --at vdd=1.08 --out build/signoff/runs_crossing_fast_low``
   * - OTA offset
     - reported
     - ff, 1.08 V, 85 C, bcs passives
     - -0.79 mV
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner fast_hot --at vdd=1.08 --out build/signoff/runs_crossing_fast_low``
   * - Loop phase margin, ramp and reset
     - at least 60 deg (specification)
     - ff, 1.08 V, 85 C, bcs passives
     - 62.4 deg, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner fast_hot --at vdd=1.08 --out build/signoff/runs_crossing_fast_low``
   * - Loop unity-gain frequency
     - at least 2.5 MHz (architecture)
     - ff, 1.08 V, 85 C, bcs passives
     - 2.38 MHz, missed
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner fast_hot --at vdd=1.08 --out build/signoff/runs_crossing_fast_low``
   * - Step ratio of the ranges
     - 1.98 to 2.02 (specification)
     - ff, 1.08 V, 85 C, bcs passives
     - 2.0027, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner fast_hot --at vdd=1.08 --out build/signoff/runs_crossing_fast_low``
   * - Step settling to 1 %
     - at most 500 ns (architecture)
     - ff, 1.08 V, 85 C, bcs passives
     - 429 ns, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner fast_hot --at vdd=1.08 --out build/signoff/runs_crossing_fast_low``
   * - Gain error from the mean step, trim code 7, 0.25 V range
     - -1.5 to 1.5 % FS (specification)
     - ff, 1.08 V, 85 C, bcs passives
     - +0.446 %, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner fast_hot --at vdd=1.08 --out build/signoff/runs_crossing_fast_low``
   * - Gain error from the mean step, trim code 7, 0.5 V range
     - -1.5 to 1.5 % FS (specification)
     - ff, 1.08 V, 85 C, bcs passives
     - +0.312 %, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner fast_hot --at vdd=1.08 --out build/signoff/runs_crossing_fast_low``
   * - Strobe after phi1
     - at least 20 ns (architecture)
     - ff, 1.08 V, 85 C, bcs passives
     - 55.7 ns, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner fast_hot --at vdd=1.08 --out build/signoff/runs_crossing_fast_low``
   * - vbase disturbance at the strobe
     - reported
     - ff, 1.08 V, 85 C, bcs passives
     - 0.023 mV
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner fast_hot --at vdd=1.08 --out build/signoff/runs_crossing_fast_low``
   * - Comparator offset
     - within 10 mV (architecture, 3 sigma)
     - ff, 1.08 V, 85 C, bcs passives
     - -0.13 mV, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner fast_hot --at vdd=1.08 --out build/signoff/runs_crossing_fast_low``
   * - Comparator decision at 1 mV overdrive
     - reported
     - ff, 1.08 V, 85 C, bcs passives
     - 11.7 ns
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner fast_hot --at vdd=1.08 --out build/signoff/runs_crossing_fast_low``
   * - Comparator noise, estimate from .noise
     - 60 uV rms (architecture), reported
     - ff, 1.08 V, 85 C, bcs passives
     - 219 uV
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner fast_hot --at vdd=1.08 --out build/signoff/runs_crossing_fast_low``
   * - Comparator power
     - at most 0.1 uW (architecture)
     - ff, 1.08 V, 85 C, bcs passives
     - 0.092 uW, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner fast_hot --at vdd=1.08 --out build/signoff/runs_crossing_fast_low``
   * - vcm
     - 0.65 to 0.85 V (architecture)
     - ff, 1.08 V, 85 C, bcs passives
     - 0.692 V, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner fast_hot --at vdd=1.08 --out build/signoff/runs_crossing_fast_low``
   * - vcm at the hold after a full-scale kick, from idle
     - reported
     - ff, 1.08 V, 85 C, bcs passives
     - -0.1 uV
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner fast_hot --at vdd=1.08 --out build/signoff/runs_crossing_fast_low``
   * - Top plates inp - inn at the hold after a full-scale kick
     - within 98 uV, 0.1 LSB of the 0.25 V range (architecture)
     - ff, 1.08 V, 85 C, bcs passives
     - 0.0 uV, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner fast_hot --at vdd=1.08 --out build/signoff/runs_crossing_fast_low``
   * - Bottom plate from vrefs at the hold
     - within 98 uV, 0.1 LSB of the 0.25 V range (architecture)
     - ff, 1.08 V, 85 C, bcs passives
     - -0.6 uV, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner fast_hot --at vdd=1.08 --out build/signoff/runs_crossing_fast_low``
   * - inp - inn over the first five strobes
     - reported
     - ff, 1.08 V, 85 C, bcs passives
     - 23.0 uV
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner fast_hot --at vdd=1.08 --out build/signoff/runs_crossing_fast_low``
   * - OTA DC gain, output 0.2 to 0.8 V
     - at least 50 dB (specification)
     - ss, 1.08 V, -20 C, bcs passives
     - 79.0 dB, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_bcs --out build/signoff/runs_crossing_slow_bcs``
   * - OTA DC gain at 0.18 and 0.85 V
     - at least 50 dB to 0.85 V (architecture)
     - ss, 1.08 V, -20 C, bcs passives
     - 78.6 dB, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_bcs --out build/signoff/runs_crossing_slow_bcs``
   * - OTA offset
     - reported
     - ss, 1.08 V, -20 C, bcs passives
     - -0.16 mV
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_bcs --out build/signoff/runs_crossing_slow_bcs``
   * - Loop phase margin, ramp and reset
     - at least 60 deg (specification)
     - ss, 1.08 V, -20 C, bcs passives
     - 68.3 deg, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_bcs --out build/signoff/runs_crossing_slow_bcs``
   * - Loop unity-gain frequency
     - at least 2.5 MHz (architecture)
     - ss, 1.08 V, -20 C, bcs passives
     - 3.90 MHz, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_bcs --out build/signoff/runs_crossing_slow_bcs``
   * - Step ratio of the ranges
     - 1.98 to 2.02 (specification)
     - ss, 1.08 V, -20 C, bcs passives
     - 2.0003, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_bcs --out build/signoff/runs_crossing_slow_bcs``
   * - Step settling to 1 %
     - at most 500 ns (architecture)
     - ss, 1.08 V, -20 C, bcs passives
     - 278 ns, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_bcs --out build/signoff/runs_crossing_slow_bcs``
   * - Gain error from the mean step, trim code 7, 0.25 V range
     - -1.5 to 1.5 % FS (specification)
     - ss, 1.08 V, -20 C, bcs passives
     - +0.060 %, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_bcs --out build/signoff/runs_crossing_slow_bcs``
   * - Gain error from the mean step, trim code 7, 0.5 V range
     - -1.5 to 1.5 % FS (specification)
     - ss, 1.08 V, -20 C, bcs passives
     - +0.047 %, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_bcs --out build/signoff/runs_crossing_slow_bcs``
   * - Strobe after phi1
     - at least 20 ns (architecture)
     - ss, 1.08 V, -20 C, bcs passives
     - 45.0 ns, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_bcs --out build/signoff/runs_crossing_slow_bcs``
   * - vbase disturbance at the strobe
     - reported
     - ss, 1.08 V, -20 C, bcs passives
     - 0.061 mV
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_bcs --out build/signoff/runs_crossing_slow_bcs``
   * - Comparator offset
     - within 10 mV (architecture, 3 sigma)
     - ss, 1.08 V, -20 C, bcs passives
     - -0.08 mV, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_bcs --out build/signoff/runs_crossing_slow_bcs``
   * - Comparator decision at 1 mV overdrive
     - reported
     - ss, 1.08 V, -20 C, bcs passives
     - 13.8 ns
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_bcs --out build/signoff/runs_crossing_slow_bcs``
   * - Comparator noise, estimate from .noise
     - 60 uV rms (architecture), reported
     - ss, 1.08 V, -20 C, bcs passives
     - 171 uV
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_bcs --out build/signoff/runs_crossing_slow_bcs``
   * - Comparator power
     - at most 0.1 uW (architecture)
     - ss, 1.08 V, -20 C, bcs passives
     - 0.052 uW, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_bcs --out build/signoff/runs_crossing_slow_bcs``
   * - vcm
     - 0.65 to 0.85 V (architecture)
     - ss, 1.08 V, -20 C, bcs passives
     - 0.809 V, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_bcs --out build/signoff/runs_crossing_slow_bcs``
   * - vcm at the hold after a full-scale kick, from idle
     - reported
     - ss, 1.08 V, -20 C, bcs passives
     - -0.0 uV
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_bcs --out build/signoff/runs_crossing_slow_bcs``
   * - Top plates inp - inn at the hold after a full-scale kick
     - within 98 uV, 0.1 LSB of the 0.25 V range (architecture)
     - ss, 1.08 V, -20 C, bcs passives
     - 0.0 uV, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_bcs --out build/signoff/runs_crossing_slow_bcs``
   * - Bottom plate from vrefs at the hold
     - within 98 uV, 0.1 LSB of the 0.25 V range (architecture)
     - ss, 1.08 V, -20 C, bcs passives
     - 0.0 uV, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_bcs --out build/signoff/runs_crossing_slow_bcs``
   * - inp - inn over the first five strobes
     - reported
     - ss, 1.08 V, -20 C, bcs passives
     - 6.7 uV
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner slow_bcs --out build/signoff/runs_crossing_slow_bcs``
   * - OTA DC gain, output 0.2 to 0.8 V
     - at least 50 dB (specification)
     - ff, 1.32 V, 85 C, wcs passives
     - 68.8 dB, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner fast_wcs --out build/signoff/runs_crossing_fast_wcs``
   * - OTA DC gain at 0.18 and 0.85 V
     - at least 50 dB to 0.85 V (architecture)
     - ff, 1.32 V, 85 C, wcs passives
     - 66.2 dB, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner fast_wcs --out build/signoff/runs_crossing_fast_wcs``
   * - OTA offset
     - reported
     - ff, 1.32 V, 85 C, wcs passives
     - -0.77 mV
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner fast_wcs --out build/signoff/runs_crossing_fast_wcs``
   * - Loop phase margin, ramp and reset
     - at least 60 deg (specification)
     - ff, 1.32 V, 85 C, wcs passives
     - 73.0 deg, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner fast_wcs --out build/signoff/runs_crossing_fast_wcs``
   * - Loop unity-gain frequency
     - at least 2.5 MHz (architecture)
     - ff, 1.32 V, 85 C, wcs passives
     - 2.44 MHz, missed
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner fast_wcs --out build/signoff/runs_crossing_fast_wcs``
   * - Step ratio of the ranges
     - 1.98 to 2.02 (specification)
     - ff, 1.32 V, 85 C, wcs passives
     - 2.0025, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner fast_wcs --out build/signoff/runs_crossing_fast_wcs``
   * - Step settling to 1 %
     - at most 500 ns (architecture)
     - ff, 1.32 V, 85 C, wcs passives
     - 420 ns, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner fast_wcs --out build/signoff/runs_crossing_fast_wcs``
   * - Gain error from the mean step, trim code 7, 0.25 V range
     - -1.5 to 1.5 % FS (specification)
     - ff, 1.32 V, 85 C, wcs passives
     - +0.400 %, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner fast_wcs --out build/signoff/runs_crossing_fast_wcs``
   * - Gain error from the mean step, trim code 7, 0.5 V range
     - -1.5 to 1.5 % FS (specification)
     - ff, 1.32 V, 85 C, wcs passives
     - +0.275 %, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner fast_wcs --out build/signoff/runs_crossing_fast_wcs``
   * - Strobe after phi1
     - at least 20 ns (architecture)
     - ff, 1.32 V, 85 C, wcs passives
     - 52.5 ns, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner fast_wcs --out build/signoff/runs_crossing_fast_wcs``
   * - vbase disturbance at the strobe
     - reported
     - ff, 1.32 V, 85 C, wcs passives
     - 0.040 mV
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner fast_wcs --out build/signoff/runs_crossing_fast_wcs``
   * - Comparator offset
     - within 10 mV (architecture, 3 sigma)
     - ff, 1.32 V, 85 C, wcs passives
     - -0.11 mV, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner fast_wcs --out build/signoff/runs_crossing_fast_wcs``
   * - Comparator decision at 1 mV overdrive
     - reported
     - ff, 1.32 V, 85 C, wcs passives
     - 10.5 ns
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner fast_wcs --out build/signoff/runs_crossing_fast_wcs``
   * - Comparator noise, estimate from .noise
     - 60 uV rms (architecture), reported
     - ff, 1.32 V, 85 C, wcs passives
     - 194 uV
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner fast_wcs --out build/signoff/runs_crossing_fast_wcs``
   * - Comparator power
     - at most 0.1 uW (architecture)
     - ff, 1.32 V, 85 C, wcs passives
     - 0.145 uW, missed
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner fast_wcs --out build/signoff/runs_crossing_fast_wcs``
   * - vcm
     - 0.65 to 0.85 V (architecture)
     - ff, 1.32 V, 85 C, wcs passives
     - 0.694 V, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner fast_wcs --out build/signoff/runs_crossing_fast_wcs``
   * - vcm at the hold after a full-scale kick, from idle
     - reported
     - ff, 1.32 V, 85 C, wcs passives
     - -0.0 uV
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner fast_wcs --out build/signoff/runs_crossing_fast_wcs``
   * - Top plates inp - inn at the hold after a full-scale kick
     - within 98 uV, 0.1 LSB of the 0.25 V range (architecture)
     - ff, 1.32 V, 85 C, wcs passives
     - 0.0 uV, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner fast_wcs --out build/signoff/runs_crossing_fast_wcs``
   * - Bottom plate from vrefs at the hold
     - within 98 uV, 0.1 LSB of the 0.25 V range (architecture)
     - ff, 1.32 V, 85 C, wcs passives
     - 0.3 uV, met
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner fast_wcs --out build/signoff/runs_crossing_fast_wcs``
   * - inp - inn over the first five strobes
     - reported
     - ff, 1.32 V, 85 C, wcs passives
     - 22.6 uV
     - ``signoff sim benches/crossings.toml ota loop ramp comparator hold --samples 0 -j 2 --corner fast_wcs --out build/signoff/runs_crossing_fast_wcs``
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
     - -0.0 uV
     - ``signoff sim benches/crossings.toml hold --corner tt,slow_cold,fast_hot -j 2 --out build/signoff/runs_crossing_locked``
   * - vcm at the hold after a full-scale kick, from idle
     - reported
     - ss, 1.08 V, -20 C, wcs passives
     - -0.0 uV
     - ``signoff sim benches/crossings.toml hold --corner tt,slow_cold,fast_hot -j 2 --out build/signoff/runs_crossing_locked``
   * - vcm at the hold after a full-scale kick, from idle
     - reported
     - tt, 1.2 V, 27 C, typ passives
     - -0.6 uV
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
     - 24.0 uV
     - ``signoff sim benches/crossings.toml hold --corner tt,slow_cold,fast_hot -j 2 --out build/signoff/runs_crossing_locked``
   * - inp - inn over the first five strobes
     - reported
     - ss, 1.08 V, -20 C, wcs passives
     - 5.8 uV
     - ``signoff sim benches/crossings.toml hold --corner tt,slow_cold,fast_hot -j 2 --out build/signoff/runs_crossing_locked``
   * - inp - inn over the first five strobes
     - reported
     - tt, 1.2 V, 27 C, typ passives
     - 9.6 uV
     - ``signoff sim benches/crossings.toml hold --corner tt,slow_cold,fast_hot -j 2 --out build/signoff/runs_crossing_locked``

.. end results

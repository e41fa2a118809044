Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who saw only the
specification and the plan and worked concrete cases through it (R1 to R14, S1). The first
cut was reviewed again on its netlists, benches and scripts (C1 to C15), the signed-off 8-bit
design on its waveforms (D1 to D3), and the plan of the two-step mode (T1 to T6). The table
keeps each fault that held, what was done about it, and the run or test that covers it. "Not
run yet" marks a cover whose part comes later; those parts stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An NMOS top-plate switch sees Vgs of 0.23 to 0.43 V at slow_cold and cannot restore a
       0.27 V sampling kick in 3 us; sized up to conduct, it leaks 10 to 250 pA at fast_hot and
       droops the signal hold by up to 3 LSB.
     - serious
     - PMOS top-plate switches (on at Vsg = vcm, off with the gate at avdd), no attenuation
       capacitor, vcm from a source of 100 kOhm or less.
     - ``gain_error`` and ``offset`` rows at fast_hot and slow_cold, run. ``make design-runs``
       (schematic, run): top plates within 0.001 uV of each other at the next hold after a
       full-scale conversion at slow_cold, met; the droop at fast_hot misses (C12).
   * - R2
     - Each step moves Cs (vref + Vos) into CF, so 1 mV of OTA offset is 0.2 % of gain; with
       12 mV the untrimmed error reached 4.9 % against a 2.9 % trim.
     - serious
     - Plate connections fixed as in the plan, OTA offset 3 mV or less at 3 sigma (PMOS pair
       of 20 um^2 or more), charge injection 1 % or less at tt.
     - ``gain_error`` rows at every corner, ``trim.gain_error_untrimmed_*`` reported, and the
       ``ota`` bench's offset, run. ``make design-runs`` (schematic, run): untrimmed gain from
       the mean step over the 10-sample mismatch run, +0.02 to +1.22 % (0.25 V range) and +0.07
       to +0.95 % (0.5 V range), inside the trim's reach.
   * - R3
     - A bisection trim search is 2,800 to 5,900 clocks at 0.2 to 0.8 s a clock, which alone
       breaks the CI aim.
     - serious
     - The trim code is computed from one mid-code transfer in each range; model and
       agreement are separate benches; ``transfer`` runs at vrefs 0.25 V.
     - Seconds of CPU a clock of the whole converter at tt and at slow_cold with reltol 1e-5,
       in the README (1.40 s at tt and 1.58 s at slow_cold on the convert bench, at xtrtol 4);
       the trim bench runs in CI.
   * - R4
     - With vrefs 0.55 V in the 0.25 V range the signal count wrapped the 9-bit counter and
       gave code 0 with valid high; with vrefs 0.75 V in the 0.5 V range the conversion hung.
     - serious
     - A reference count outside 8 to 144 (0.25 V range) or 8 to 72 (0.5 V range) ends the
       conversion with error; the signal ramp stops at ref + 255.
     - Directed Icarus test ``tests/logic`` (reference trip before 8 steps, time-out in
       each range, clamp at 255), run by ``make test``. ``make design-runs`` (schematic, run):
       vrefs 0.40 V ends with error after 151 clocks, and the next conversion gives code 129
       for 128.5 LSB with valid high.
   * - R5
     - valid was low both while busy and after an error, and the stated longest conversion
       (475 clocks) was shorter than an in-range one with offsets (535).
     - serious
     - error and busy outputs, start ignored while busy, longest conversion 557 clocks.
     - Directed Icarus test ``tests/logic`` (error, busy and valid levels, start while busy,
       outputs after reset), run by ``make test``.
   * - R6
     - The transistors' step carries the right-plate switches' charge (1.1 % at tt, 1.85 % at
       fast_hot) and a model on VREF Cs/CF does not, so they differ by 2.4 LSB at fast_hot.
     - serious
     - The model takes each range's measured mean step at the committed trim code from the
       block simulation at its corner.
     - ``model_agreement`` at every corner, run: the code differs by at most 1 LSB, and the
       model reads 0.02 to 0.26 LSB above the transistors at tt and slow_cold and about 0.7 LSB
       above at fast_hot, where the held plate droops and the model has no droop.
   * - R7
     - The specification asks for a script of our own that measures LU.b and the wide-metal
       spacing rules.
     - serious
     - Not adopted: the sign-off's DRC runs the kit's main deck and its latch-up deck on the
       drawn core, and nothing checks again what the sign-off checks. The layout script draws
       ties and spacing to those rules by construction.
     - ``signoff run signoff/integrator.toml`` runs the kit's deck with its extra rules on
       the drawn core, DRC clean, run. Stated in the README.
   * - R8
     - With offsets, full-scale trips in the 0.5 V range at vrefs 0.30 V land near 0.82 to
       0.83 V, above the 0.8 V of the gain row.
     - minor
     - The OTA keeps its gain to 0.85 V; the ``ota`` bench reports 0.18 and 0.85 V beside
       the judged 0.2 to 0.8 V.
     - ``ota`` bench (``edge_gain_db``), run. ``make crossings`` (schematic, run): settling at
       most 429 ns and OTA gain at least 66.1 dB at 0.85 V at every crossing, ff 85 C 1.08 V
       included.
   * - R9
     - With an attenuation capacitor the S/H presented 0.45 pF, and the array's plate adds
       about 0.15 pF, so the OTA load was undercounted.
     - minor
     - No attenuation capacitor, load taken as 0.5 pF, nulling resistor in the Miller stage.
     - ``loop`` bench in the ramp and reset configurations with the S/H and array loads.
   * - R10
     - Two ramps of kT/C and comparator noise already exceeded 0.25 LSB, and the OTA's noise
       at the strobe was missing.
     - minor
     - k of about 0.95 and CH = 1 pF give about 0.22 LSB rms in the 0.25 V range; the trim
       procedure averages 16 conversions a point.
     - ``comparator`` bench (noise estimate from .noise). The datasheet's trim procedure is
       not written yet.
   * - R11
     - A weak vcm refills only part of the 0.5 pC that a top plate draws after a full-scale
       conversion, so the two ramps could trip at common modes 40 mV apart.
     - minor
     - vcm from a source of 100 kOhm or less.
     - ``convert`` bench: two conversions back to back at opposite ends of the scale.
   * - R12
     - sh_top could open on the comparator's strobe edge and leave kickback on the floating
       top plates.
     - minor
     - comp_en gates the comparator clock and is off through sample, hold and connect.
     - ``convert`` and ``transfer`` benches on transistors with the control logic.
   * - R13
     - One trim code serves two ranges whose gain errors differ by the ratio error.
     - minor
     - The code is chosen on the mean of both ranges; drift allotment 0.6 %.
     - ``trim`` bench and the ``gain_error`` rows in both ranges.
   * - R14
     - A diode-stack vcm spreads from about 0.45 V (fast_hot) to 0.9 V (slow_cold).
     - minor
     - vcm must stay within 0.65 to 0.85 V at every corner.
     - Bias block runs at each corner, run. ``make crossings`` (schematic, run): vcm reaches
       0.855 V at ss, 85 C, 1.08 V, which misses; listed in ``signoff/pending``
       (``vcm_window``).
   * - S1
     - The model-to-transistor difference is judged only by a maximum, so a bench that prints
       model minus transistors passes at -7 LSB.
     - serious
     - ``agreement.code_diff_lsb`` is the magnitude of the difference, and its measurement is
       tested with the model above and below the transistors.
     - ``tests/model.test`` (a model two codes above and two below the transistors both read
       2), run by ``make test``; the ``agreement`` bench in CI, run.
   * - C1
     - The first comparator's self-timed reset flipped comp to 1 with its input 6 to 12 mV
       negative, so no conversion ended valid, and the converter stalled in that window.
     - serious
     - A plain StrongARM reset by clkc low, with an SR latch that holds the decision. The NAND
       latch of the review's fix stopped the simulator as the strobe ended in five cut-down
       runs, which all finished once the node inside each stack no longer floated between two
       off devices, so the latch is set-dominant and ratioed, with no series stack. The
       converter still stopped as a strobe ended at xtrtol 10, and runs at xtrtol 4 (C7).
     - ``comparator`` bench at every corner and ``conversion_typical`` at tt, run.
   * - C2
     - clkc rose 0.07 ns after phi1e, inside the Cs charge dump into vbase, so decisions
       depended on the simulator's step control.
     - serious
     - clkc rises 55 to 70 ns after the clock edge (at least 40 ns after phi1), once vbase has
       settled.
     - ``ramp`` bench prints ``vbase_strobe_mv``, ``inn_strobe_mv`` and ``strobe_delay_ns``,
       run. The convert bench at tt (127 and 128 LSB, 0.25 V range) gave codes 128 and 129
       at xtrtol 4 and at xtrtol 1, fractional codes within 0.0007 LSB (scratch runs of the
       deck; the xtrtol 10 runs stopped as a strobe ended).
   * - C3
     - vref and vbase were 10 to 20 fF nodes behind 1 kOhm; vref dipped 54 mV and the ramp
       bench's operating point failed without a shunt.
     - serious
     - 2 pF cap_cmim on vref and on vbase inside the integrator, 10 pF of pin and board
       capacitance in every bench.
     - ``ramp`` bench prints ``vref_dip_mv`` and ``vbase_dip_mv`` (under 2 mV), run.
   * - C4
     - ``rshunt=1e12`` shunted the node behind each cap_cmim and biased the steps by 0.4 to
       0.75 %.
     - serious
     - No shunt option in any deck; the ramp bench starts in phi1.
     - ``step_ratio`` at every corner and in the mismatch run, run.
   * - C5
     - In idle inp, inn, the S/H bottom plate, the Cs plates and the comparator's inner nodes
       floated, so the operating point failed.
     - serious
     - Idle tracks vrefs with the top plates on vcm, phi1 holds whenever phi2 is off, the
       comparator is precharged while clkc is low.
     - ``convert`` bench prints ``op_default_stepping`` (1 at every corner), run.
   * - C6
     - The comparator bench drove its inputs through 20 kOhm, so it could not see the kick on
       floating plates.
     - serious
     - The bench holds the inputs floating on 1 pF from an initial condition; the input pair
       is 1 um^2 a side. In the converter the kick also reached inp through the S/H's ramp
       gate, which is now 8u/1u and 16u/1u (``doc/failures.rst``).
     - ``comparator`` bench (``offset_mv``, ``decision_ns``, ``kick_mv``) at every corner, run.
   * - C7
     - The whole converter simulated at 3.2 to 4.4 s a clock, so its rows were left out of CI.
     - serious
     - The repairs of C1, C2 and C8, grouped CF and trim units, xtrtol 4 (at 10 the converter
       stopped as a strobe ended).
     - Seconds a clock at tt and slow_cold in the README; convert, transfer, offset and trim
       in CI, run. The 1 s budget is not met (``cpu_per_clock`` in ``signoff/pending``).
   * - C8
     - Most of the integrator, S/H and comparator was logic; the comparator's integration
       capacitors took 0.53 uW.
     - serious
     - Unit 1 driven by the phases, trim and selects decoded in the logic, no S/H interlocks,
       the plain comparator.
     - ``power`` row and the MOS count in the README, run.
   * - C9
     - Ten slips in the Tcl measurements passed the tests.
     - serious
     - Counts asserted, cases with a non-zero offset and with unequal bows in both orders,
       trim.tcl and the ramp figure tested, the strobe delayed in the cases, range_q moved on
       the start edge, trim 0010 and each code bit in the cosim check.
     - Each slip was applied once to a copy. The tests now fail on the strobe taken on clkc
       falling, a count sign, the range read at the start edge, the offset's sign, worst
       taken as best, the trim code's sign and the failed flag, and the cosim check fails on
       reversed trim bits. Two still pass: decisions read on clk rising and staircase levels
       read at clk rising. The SR latch holds comp from one strobe to the next and the ramp is
       settled through the high half, so both give the same answer on any waveform that this
       circuit makes, and no case can tell them apart.
   * - C10
     - The planted fault made the ramp's operating point fail instead of missing its row.
     - serious
     - The second Cs unit's sum switch driven by phi1e in place of phi2e, which simulates;
       since the core is drawn, the patch moves the gate in the layout script too.
     - ``signoff run`` catches it on ``step_ratio`` at every corner (0.28 to 1.10 on the
       drawn core), run.
   * - C11
     - ``make convert`` printed no code, figures named no run, schematics were typed by Python.
     - minor
     - ``make convert`` prints both codes; every figure names its run; the schematics are
       hand-written xschem files.
     - A clean clone runs the two README commands, run.
   * - C12
     - The droop budget judged the common-mode droop, not the difference of inp and inn.
     - minor
     - The budget is differential. Besides, with clkc high for the whole high half the
       comparator's input pair drew gate current out of inn (50 uV/us at fast_hot, a gain
       error of -2.2 %), so the strobe was made a 60 ns pulse. The settled strobe of D1 holds
       clkc for the last 210 ns or so of phi1 again, with the comparator for ten bits, whose
       charge on the plates a decision the ``comparator_residue`` row judges.
     - ``gain_error`` at fast_hot, run. ``make design-runs`` (schematic, run): over a 402 us
       hold at fast_hot inp - inn moves +15.1 mV with inp at 0.080 V and +0.95 mV at 0.649 V,
       against 0.6 mV, which misses (``sh_droop_fast_hot`` in ``signoff/pending``). The first
       five strobes move it by the leak alone, so no level-dependent pedestal is left at
       reltol 1e-5.
   * - C13
     - Icarus took no case statement on strings, so the model ran on its nominal parameters
       while reporting nothing wrong to the bench.
     - serious
     - The parameter reader uses an if chain, and the model prints how many gain points and
       which step it read, which the bench compares with the parameter file.
     - ``tests/model.test`` (a model that read no gain points, or the other range's step, stops
       the bench), run by ``make test``; the ``model`` bench in CI, run.
   * - C14
     - The logic's own bench must fail a counter whose enable acts one clock late, which leaves
       every in-window code unchanged because both ramps lose the same step.
     - serious
     - ``rtl/tb/pesra_ctrl_tb.sv`` checks every reference window edge half a step inside and
       outside, in both ranges, against counts predicted from the input voltages.
     - Planted fault ``ctrl_enable_late`` of the sign-off configuration: 8 failures of
       ``logic_bench`` in a patched copy (``signoff sim``), run.
   * - C15
     - A circuit fault must move a figure of the model, and the OTA's gain against its output is
       one of the model's inputs.
     - serious
     - Planted fault ``ota_m4a_diode``: M4A's gate on its own drain n1 in the schematic and the
       drawn core alike, which lowers the OTA's gain by 24 to 28 dB over the whole swing.
     - ``signoff sim`` of the ota bench on the patched and extracted core, run: 47.7 dB at
       0.2 V at fast_hot, so ``ota_gain`` misses there (51.7 to 58.1 dB at tt); a fault of the
       sign-off configuration.
   * - D1
     - The comparator read an unsettled ramp: phi1 kicked the ramp up 7.8 mV about 17 ns after
       the edge, and the strobe at 57 to 70 ns left it -0.60 mV (tt), -1.45 mV (slow_cold) and
       +0.28 mV (fast_hot) off its settled value. That error changed by 0.19 to 0.24 LSB along
       the signal ramp, an INL term that the model left out, and the ramp bench read its levels
       after phi1e had dropped, with 10 fF in place of the comparator and hold capacitors.
     - serious
     - The clock generator strobes about 300 ns after the rising edge from a mirrored-current
       delay (row ``strobe_delay``, 150 to 440 ns). The ramp bench runs the whole analog top
       over the full swing in both ranges and reads the ramp and vbase at every strobe against
       their values at the end of phi1 in a second run with the strobes held off. Row
       ``strobe_residue`` holds the worst to 0.1 LSB10, and the model adds the error against
       level to its ramp.
     - ``strobe_residue`` and ``strobe_delay`` at every corner in CI, run; the model's INL in
       CI, run. ``strobe_residue`` misses (``signoff/pending``).
   * - D2
     - The comparator's threshold in the converter lay between +1.90 and +3.81 mV at tt, while
       its bench gave -0.11 mV with both plates on ideal sources, because the strobe kick drags
       the plates and the ramp.
     - minor
     - The comparator bench drives the bottom plates from the sample-and-hold and the
       integrator and prints the threshold the converter sees (``threshold_mv``); the model
       takes its comparator offset from that figure.
     - ``comparator`` bench and ``model`` bench at every corner in CI, run;
       ``tests/model.test`` (the model stops when the threshold is missing), run.
   * - D3
     - At tt a start 8 us after power-up, with vcm still charging, gave code 59 for 64, valid
       high.
     - serious
     - The datasheet gives at least 20 us from power-up to the first start.
     - ``make startup`` on 8fd1115, run.
   * - T1
     - The step back of the two-step mode landed on the last level that did not trip, with no
       margin, so about 4 % of ramps would start the fine climb above the input.
     - serious
     - The step back is two coarse steps and a margin of 6 to 8 LSB10; the fine window is 1 to
       48 steps.
     - ``conversion10_typical`` with inputs on and just off the absolute coarse levels, not run
       yet (``two_step`` in ``signoff/pending``).
   * - T2
     - Each coarse step returns about 100 fC (200 fC) to vbase at phi1, which would shift only
       the coarse strobes by up to 3 LSB10 at a strobe 45 to 70 ns into phi1.
     - serious
     - The strobe comes about 300 ns into phi1 (D1).
     - ``strobe_residue`` in 8-bit mode, run. The printout in the two-step mode,
       ``offset10`` and ``conversion10_typical``, not run yet.
   * - T3
     - Rebuilding the 8-bit step from quarter units would have grown it 2.6 % and broken the
       committed trim.
     - serious
     - The coarse groups are copies of the 8-bit Cs unit with its switches; only the fine
       group uses a quarter unit, with its switch charge cancelled.
     - Every 8-bit row in CI and ``gain_error10`` at the same trim code, not run yet.
   * - T4
     - The comparator's noise of 171 to 195 uV gave 0.65 to 0.71 LSB10 rms of code noise in
       the two-step mode against 0.5.
     - minor
     - A comparator for ten bits: noise 60 uV rms at most from 0.6 uW at most.
     - Rows ``comparator_noise10`` and ``comparator_power`` at every corner in CI, run; both
       miss at some corners (``signoff/pending``).
   * - T5
     - The gains of the two modes differ by the mismatch of Cs1 against the coarse group,
       sigma about 0.27 %, with no mismatch run of ``gain_error10``.
     - minor
     - ``gain_error10`` runs in the mismatch run too.
     - That run, not run yet.
   * - T6
     - Unit mismatch alone takes 0.49 of a fine-ratio limit of 32 +/- 0.5 at 3 sigma.
     - minor
     - ``fine_ratio`` is 32 +/- 1, with its basis beside it.
     - ``fine_ratio`` at every corner and in the mismatch run, not run yet.

Slips in the measurements
-------------------------

Each measurement's tests must catch a factor of 2 or a swapped edge or sign. These slips were
applied one at a time to copies of the Tcl measurements, and each made ``tclsh tests/all.tcl``
fail (exit 1) with the tests named. The unpatched copy passed every test.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - File
     - Slip
     - Failing tests
   * - ``measure.tcl``
     - The decision read on the next rising clk edge instead of the falling one.
     - ``read-falling-edge`` (comp changes between the two edges)
   * - ``measure.tcl``
     - Staircase levels read before the rising edges instead of the falling ones.
     - ``read-settled-levels`` (the ramp moves before the edge)
   * - ``measure.tcl``
     - Time running backwards accepted (the ``previous`` update dropped).
     - ``time-backwards``
   * - ``measure.tcl``
     - A one-row file accepted as a waveform.
     - ``one-row``
   * - ``figures.tcl``
     - A failed conversion not counted in ``failures``.
     - ``convert-failures``, ``convert-failures-missing``
   * - ``trim.tcl``
     - The mean of the two ranges' gain errors not halved.
     - ``trim-run-mean``, ``trim-run-negative``
   * - ``model.tcl``
     - The trim bits weighted in reverse (code 5 read as 10).
     - ``model-trim-bits``
   * - ``model.tcl``
     - The transition numbering off by one.
     - ``model-transitions``, ``model-transitions-from-zero``, ``model-transitions-gap``,
       ``model-transitions-short``
   * - ``model.tcl``
     - A figure printed several times accepted, and the first value taken.
     - ``model-figure-twice``
   * - ``runs.tcl``
     - The first of several printed steps taken instead of the last, in the untrimmed gain and
       in a bench's figures.
     - ``untrimmed-last``, ``bench-figures-last``
   * - ``agreement.tcl``
     - The sign of ``fraction_diff_lsb`` reversed.
     - ``agreement-run-above``, ``agreement-run-below``
   * - ``flow/reports.tcl``
     - Violations counted from the whole log rather than the part before "Complete detail
       routing".
     - ``route-after-completion``

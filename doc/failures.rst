Design failures
===============

Each entry is a failure met while building Pesra: what failed, its cause and its fix.

Control logic
-------------

vlnggen wrote a hidden library and exited 0 on errors
   The d_cosim library came out as ``build/verilator/.so``, and a Verilator error still gave
   exit code 0. vlnggen names its output after a ``.v`` source, and our sources are ``.sv``.
   The build now renames the library, fails when it is absent, and loads it once in ngspice
   through a folder with capitals in its path.

Cosim wrapper one bit too wide
   The output vector was declared 24 bits for 23 signals. Verilator's WIDTHEXPAND warning
   showed it, so the library is now built with ``-Wall`` and warnings stop the build.

int_rst low at time zero
   d_cosim holds every output at 0 until the model first runs, so the integrator came out of
   reset at the operating point and glitched before the first clock. int_rst now comes from a
   flop that resets to 0, crosses d_cosim inverted and is turned back by an XSPICE inverter,
   so it is high from t = 0.

A library that fails to load is silent
   d_cosim prints a message and runs on with its outputs at 0, and ngspice exits 0. The
   ``make rtl`` load check catches it, and every converter bench fails a conversion whose
   valid never rises.

Unquoted library path lowered
   Without quotes ngspice lowers the case of the ``simulation`` path and stops. The path is
   quoted in ``spice/pesra_logic.spice``, where ngspice 45 keeps its case.

Clock generator
---------------

Phase inverters kicked their outputs past the rails
   The slow inverters that make the late phases were long-channel devices (0.15u/4u and
   0.15u/10u). In inversion half of a 1.5 um^2 channel couples the gate to the output, and the
   output had only a few femtofarads, so each edge of phi2e threw phi2_b to -0.88 V and +2.1 V,
   and phi1_b to -0.68 V and +1.9 V, forward-biasing every junction on those nodes. They are
   now starved inverters: minimum switches, long devices with their gates on the rails as
   current sources, and 10 fF of cap_cmim on each output. phi1_b and phi2_b stay within 20 mV of
   the rails, and the early phases lead the late ones by 5 to 18 ns at the three corners
   (a scratch bench of the clockgen with estimated phase loads).

Strobe delay raised the analog supply power
   With the settled strobe the transfer bench's analog supply power rose from 7.34 uW to
   9.59 uW at tt (CI 8a2e9ea), and it reads 16.1 uW at fast_hot. The comparator for ten bits
   accounts for 0.3 uW of the rise at tt. The clock generator with the switch gates it drives
   takes 2.71 uW at tt and 8.77 uW at fast_hot (clockgen bench with the clock generator on a
   supply of its own, a scratch copy). Its snap inverter (3u/1.5u) conducts from rail to rail
   while its input, the delay node, falls slowly from the mirrored current: at 0.6u/0.3u the
   same bench gave 0.79 uW and 1.91 uW, with the strobe 26 ns earlier. The power row (12 uW at
   tt) is met, so the committed inverter stays until a whole sign-off has run on the smaller
   one.

Sample-and-hold and comparator
------------------------------

Hold nodes drooped through the comparator's gates
   The first wide-pair comparator leaked 30 to 60 pA into inp and inn at fast_hot, by
   thin-oxide tunnelling at the gate-drain overlap with the drains at avdd in reset and a
   shared source parked by the higher input. A split tail, drains cut off from the
   integration nodes in reset, a parking follower on each side and a drain-to-source short
   brought it to about 5 pA, which is still a miss (see the droop item in ``signoff/pending``).

Self-timed comparator gave false decisions
   The first comparator flipped comp to 1 during its self-timed reset, 40 to 50 ns after the
   strobe, with its input 6 to 12 mV negative, so no conversion ended valid, and the converter
   stopped with "timestep too small" in the same window. It is now a plain StrongARM reset by
   clkc low with an SR latch that holds the decision (first a NAND latch, now a ratioed one; see
   below).

Tail node overshoot
   A 0.15u/20u tail switch pushed its floating source node to 3.2 V at each strobe, from the
   channel charge of the long gate. At L = 4 um it peaks at 0.75 V at tt.

Hysteresis in the SR latch
   op and on drove the top NMOS of each NAND stack, whose load depends on the held state, and
   the trip point moved 0.9 mV with the last decision. They now drive the bottom devices
   (0.04 mV).

Latch metastable at the operating point
   With clkc low, the operating point landed on the SR latch's metastable point in 26 of 42
   corner and input cases, with comp at mid-supply and 10 to 38 uA through the latch. A wider
   pull-up (M17, 0.6 um) removed it in all 42.

Strobe kick read as a level-dependent offset
   With a minimum ramp switch on the hold capacitor's bottom plate, the strobe's kick moved inp
   far more than inn, because inp's bottom plate reaches the ramp only through that switch and
   inn's sits on vbase. The comparator then tripped 4 to 7 steps after the residue crossed zero
   at tt, and 13 steps late at slow_cold in the 0.5 V range at a ramp of 0.5 V, where both
   devices of the gate are near threshold. The kick differed between the reference and the
   signal ramp, so codes at slow_cold were 7 LSB off. The ramp gate is now 8u/1u and 16u/1u
   (long channels for a lower threshold). It switches only at connect, when the top plates
   already float, so its size costs nothing in accuracy, and the trips now lie within one step
   of the same residue in both ramps at every corner.

Held plates drooped through the comparator's input pair
   At fast_hot inn fell 50 uV/us during a signal hold, which read as a gain error of -2.2 %.
   With clkc high for the whole high half of the clock, the input pair sat with its drains and
   source at ground and drew gate current out of the held plates for half of every clock. A
   converter run with the input gates replaced by capacitors held inn flat. clkc is now a pulse
   of 50 to 70 ns, and the SR latch keeps the decision. inn then moved +4 uV/us.

Stack nodes of the NAND latch stalled the converter
   Five of six converter runs at reltol 1e-5 stopped with "timestep too small" 100 to 130 ns
   after a clock edge, as the strobe ended. We first took the slow RC edge that ended the
   strobe pulse for the cause and squared it with two inverters; the runs still stopped. Five
   runs cut down to the failing window all stopped while the node inside each NAND stack of
   the SR latch floated between two off devices (one sat at -76 mV). A small capacitor on those
   nodes, or the stack swapped, let all five finish. The latch is now a set-dominant ratioed
   latch with no series stack: a PMOS from each StrongARM output sets its side, and
   cross-coupled keepers, the NMOS 1 um long, hold the state. All five runs then finish.

Converter stopped at xtrtol 10 with the ratioed latch
   With the new latch, a convert run at tt stopped with "timestep too small" at 57.1 us and one
   at slow_cold at 495.1 us, both 116 to 133 ns after a clock edge, as the strobe ended.
   Windows of the tt run to 57.2 us finished at xtrtol 1, 2 and 4, with trapezoidal
   integration, at reltol 1e-4, with 1 fF on the clockgen's stack nodes and with gmin 1e-10;
   at xtrtol 10 it stopped at the same time point again with itl4 raised to 100, so the step
   control and not the Newton limit gave out. The converter benches now run at xtrtol 4, where
   ten of ten convert runs at tt finished.

Top-plate switch leakage
   The PMOS top-plate switch leaks into inp by overlap tunnelling, about 1.7 pA/V for each
   0.15 um of width at fast_hot. The switch is minimum size, with its well on vcm to keep its
   on-resistance near 100 kOhm at slow_cold.

Gate current after the decision
   Once decided, the input pair sat in strong inversion with its drains and source at ground
   and drew about 0.9 nA of gate current at fast_hot. A self-timed lockout ends evaluation
   once the SR latch agrees with the decision.

Comparator decided wrongly at reltol 1e-3
   With 1 ns steps at reltol 1e-3 ngspice stepped across the regeneration. The comparator
   bench runs at reltol 1e-4 with trapezoidal integration.

Comparator bench stalled
   "Timestep too small" came from inner nodes floating in reset, DC feeds of 1 TOhm and 1 pH,
   and a resistive clkc. The bench has rshunt of 1 TOhm, feeds of 1 GOhm and 1 uH, and drives
   clkc stiffly.

Runt strobe
   clk AND comp_en makes a runt pulse when comp_en falls 1 to 3 ns after the clock edge.
   clkc is gated with phi1e, which rises at least 6 ns after clk. Delay inverters of L = 1 um
   gave only 1.3 ns of gap at fast_hot and clipped clkc, so they are L = 2 um.

Noise referred through the bench network
   The first .noise figure was far too high, because it was referred through the bench's
   100 kOhm and 1 pF input network. The input resistors are shorted for the noise run.

Comparator noise and power at fast_hot with larger integration capacitors
   With CI grown from 10 to 12.65 um square (242 fF) the noise estimate came to 65.7, 56.6 and
   69.1 uV at tt, slow_cold and fast_hot against 60 uV, and the power to 0.625 uW at fast_hot
   against 0.6 uW. The noise falls only with the square root of CI while the charge of a
   strobe grows with it, and fast_hot is worst for both: kT is higher, gm/ID lower and the
   supply 1.32 V. The same run left 1.18 uV a decision on the held plates at tt with inp far
   below inn. The conducting input device stays inverted for the rest of the strobe, with its
   channel near the tail level of about 0.26 V, and its gate tunnels into it. We kept this
   size, because none of the sizes below did better on all three at once.

Larger tail capacitor raised the noise
   CT at 32.9 um square, with CI at 12.65 um, gave 68.2, 59.5 and 73.6 uV, 0.49 to 0.67 uW and
   2.8 uV of residue at tt. The larger capacitor keeps the pair in strong inversion for longer,
   so gm/ID is lower, and it takes more charge a strobe. After the decision the tail also sits
   lower, so the conducting gate tunnels more. CT went back to 26 um.

Wider input pair leaked into the held plates
   At 20u/0.25u the noise was 59.7 uV at tt but 66.3 uV at fast_hot, the power 0.61 uW there,
   and the residue 1.6 uV at tt and 5.5 uV at fast_hot. The leakage of a held plate far below
   the other doubled to 89 pA at fast_hot. Both the overlap leakage and the part of it that a
   strobe interrupts scale with the gate width. The pair went back to 10u.

No size met noise and power together at fast_hot
   Beyond those three we tried short input devices (10u and 20u at 0.13u, 10u and 14u at
   0.18u), a longer tail switch, smaller tail capacitors and other latch PMOS sizes, each at
   tt and fast_hot with CI near 12.65 um. The best noise at 0.6 uW and fast_hot was 62.7 uV,
   with M11 at 0.3u/4u, which starves the pair into weak inversion. It then took 141 ns to
   decide at slow_cold, more than the 60 ns that the strobe_delay row leaves before the
   falling edge (3 um still took 118 ns). CT of 20 and 23 um stopped the pair before some
   decisions at fast_hot. Shorter input devices moved the residue from tt to fast_hot (0.07
   and 2.05 uV at 10u/0.13u) rather than removing it. Below 15 MHz at fast_hot the input pair
   gives nearly all of the noise, in power about 45 % channel noise, 35 % flicker and 20 %
   shot noise of its own gate current, so neither a smaller pair nor a larger one gains much.
   The noise and power budgets at fast_hot need another circuit or a wider budget.

Floating tail stopped the converter at a strobe
   With the new comparator the ramp bench stopped with "timestep too small" (trouble with node
   vref) at 274.3 us and, after a change of size, at 280.3 us, 3 ns before clkc rose, with the
   ramp near 0.8 V. With clkc low the tail sat between the off switch M11 and a pair whose gates
   were both near vcm, and it crept up on leakage to 0.713 V, above one gate. A PMOS from the
   tail to avdd in reset ran through, but it left 8.7 uV a decision on the plates at fast_hot,
   because the far plate's device then sees more than a volt from gate to channel. An NMOS
   follower gated by clkb, which holds the tail a threshold below avdd, ran through the whole
   swing and leaves 0.9, 0.5 and 3.65 uV a decision at tt, slow_cold and fast_hot. The residue
   at fast_hot is still over the 1 uV of the architecture (``comparator_residue`` in
   ``signoff/pending``, with the two sizes above as its other attempts).

Measurements
------------

Trim applied with the wrong sign
   The trim bench raised the code for a positive gain error, and its test asserted the same,
   on the premise that a positive error meant a long step. A positive error is a span wider
   than 192 codes, that is a short step, and each code switches 2 more units into CF and
   shortens the step further. The committed code 10 took the gain error at tt from +0.6 %
   (code 8) to +1.16 % in a CI run of the transfer bench. The bench now lowers the code for a
   positive error, and the test asserts that.

Waveform reader took three minutes a run
   Reading a 375,000-row table took 171 s, because ``dict lappend`` copied each column on
   every row. The reader now fills one list a column and builds the dictionary once (9 s),
   and the logic threshold is computed once a table.

Range read on the start edge
   The first conversion of the offset bench read range_q as 0 in the 0.5 V range, so its
   offset came out at -8 LSB. range_q moves on the start edge itself, and the reader sampled
   it there. It now reads the range at the reference ramp.

Benches
-------

signoff did not see that the convert deck uses its code
   ``.param vin1={0.27 + (255 - code) * ...}`` was rejected with "never uses {code}", because
   the check reads only the first word after ``=``. The deck writes those expressions without
   spaces.

Comparator bench failed under a folder with capitals
   A clean-clone CI under ``/tmp/ci.qNlC`` failed its comparator, model and agreement runs:
   the in-situ circuit took ``trim.spice`` through ``circbyline``, whose line ngspice lowercases,
   so the path named a folder that did not exist. The include now stands in the deck, and the
   sed that builds ``situ.inc`` copies it; the bench ran under ``/tmp/CapTest/Clean``.

Ramp control section ran without its swing
   The first ramp deck with a full swing judged only the strobes of the two 64-step ramps. A
   ``.param`` is not a vector in the ``.control`` section, so ``swing`` read as zero there and
   the loop stopped at clock 138. The deck now passes it with ``.csparam``, and it fails unless
   it judged exactly the number of strobes that its swing gives.

Strobe error read against a kicked level
   With the strobe moved to about 300 ns into phi1, the ramp bench gave a strobe residue of
   0.653 LSB10 at tt (0.673 at slow_cold, 1.086 at fast_hot), worst near 0.056 V above vbase.
   Runs with the comparator's clock tied low showed the ramp settled to 4 uV well before the
   strobe, so the error came after it. The comparator's kick as it decides (1 to 2 mV on the
   ramp, 0.3 to 0.5 mV on vbase) rings out in the loop over more than the 195 ns left of phi1,
   and the reference level at the end of phi1 carried its tail. That tail does not bear on the
   decision that caused it. The settled levels now come from a second run of the same
   converter with the strobes held off, and the error at each strobe is read against them.

Strobe residue still over 0.1 LSB10 against a settled run
   Read against the run without strobes, the error fell to 0.206 LSB10 at tt with the earlier
   comparator, and to 0.189 LSB10 with the comparator for ten bits once the ramp was read 2 ns
   before clkc leaves avss (read 2 ns before clkc crossed half the supply it gave 2.53 LSB10,
   because the new snap inverter lets clkc rise slowly through its first 0.3 V and the
   comparator starts to draw current there). It is a steady -0.16 LSB10 (38 uV) in the 0.25 V
   range, and it grows with the ramp's level to 0.19 LSB10. The strobes also move the steps
   themselves: the step ratio read on the strobed run was 1.9992, and 2.0199 with the strobe at
   350 ns, against 2.0013 without strobes, so part of the error is the ramp of the strobed run
   drifting from the settled one step by step. A strobe at 350 ns (the delay capacitor at 6.75
   um square) gave 0.01 LSB10 at low levels but 0.35 LSB10 at 0.63 V, and the strobe stays at
   about 290 ns. The steps, settling and dump are now read on the run without strobes. In CI
   8a2e9ea the row read 0.189 LSB10 at tt, 0.088 at slow_cold and 0.536 at fast_hot. A scratch
   run at fast_hot that also read the run without strobes at the strobe's time showed that run
   within 25 uV (0.1 LSB10) of its end of phi1, and the strobed run a steady 150 uV below it at
   the same time, in both ranges and at every level. The cause is not found. The run without
   strobes holds comp_en low, which also stops the clock generator's delay node and its snap
   inverter, and that mirror shares ibias with the OTA's bias, so a reference run that idles only
   the comparator is the next step. ``strobe_residue`` stands in ``signoff/pending``.

Whole-converter runs cut off at 30 minutes
   A transfer run of about 500 clocks passed the default bench time-out. The converter benches
   now allow 100 minutes.

Strobe residue measured against a quiet run that crept
   The residue is the drift of inp - inn over four strobes less its drift over the same time
   with clkc held low. When the quiet run started from the same step as the strobed one, its
   drift alone was 4 uV at tt and 8.5 uV at slow_cold, with almost no leakage. The comparator's
   tail floats while clkc is low, and after the step it crept up by tens of millivolts for
   microseconds and pulled the gates along through the pair's capacitance. The quiet run now
   starts from the operating point at its level, with inp - inn already held.

Whole converter
---------------

Whole converter too slow at reltol 1e-5
   With every block on transistors (about 260 devices) and the logic in d_cosim, a clock
   costs 4 to 5 s of CPU at reltol 1e-5, so CI's converter runs would need more than two hours
   on 8 cores. The load of the PSP devices is 90 % of the time, at 600 to 700 time points a
   clock, most of them within 20 ns of the clock edges. The convert bench runs at reltol 3e-4
   (about 3.6 s a clock at tt), and transfer, offset and trim run as ``make sweeps``. On the
   earlier blocks a tt transfer in the 0.25 V range gave a gain error of -0.21 % at
   reltol 1e-5 and +0.18 % at 1e-4, so the fractional rows still need the tighter setting.

Timestep too small at reltol 1e-3
   At reltol 1e-3 the converter stopped with "timestep too small" 30 to 50 ns after a rising
   clock edge, four times with "trouble with node vref", and the slow_cold operating point
   failed. At 1e-4 and 3e-4 the same tt deck ran through. We did not find the cause, and the
   benches stay at 3e-4 or tighter.

Self-timed comparator stopped the converter
   An earlier comparator revision, with its lock loop closed without delay, stopped the
   whole converter with "timestep too small" at 24 us at reltol 1e-4, while the same deck ran
   with a plain StrongARM in its place. The revision with a delayed lock ran through.

Trim code 4 stopped two converter runs
   On the new comparator and clock generator the trim bench chose code 4 (+1.456 % and +1.487 %
   at code 8), and CI c4356f0 ran on it. Two of its whole-converter runs at tt stopped with
   "timestep too small" and trouble with node vref, 0.8 ns after a rising clock edge: the offset
   bench's mismatch sample 5 at 58.0008 us and the convert bench at code 64 in the 0.25 V range
   at 43.0008 us. Every other run passed, with gain errors of -0.85 to -0.10 % at code 4. The
   same circuit at code 5 ran every run of CI 8a2e9ea. The stop is the one seen before at the
   phi1 edge, where Cs dumps its charge into vref, and a trim code only moves where it falls.
   The cause is not found, so code 5 stays committed (``trim_choice`` in ``signoff/pending``).

Integrator core
---------------

vcm follower oscillated
   The vcm follower rang at about 1 mV peak to peak on the OTA bias lines, and vcm swung
   from 0 to 0.9 V, because its loop had two high-impedance poles. A 6 pF decoupling cap makes
   vcm the dominant pole, with at least 63 degrees of margin.

Cs right plate dipped below avss
   With the real clockgen, phi2e rose after phi2, so the floating Cs right plate was pushed to
   about -0.3 V and the vbase switch leaked below threshold. One mismatch sample gave a step
   ratio of 1.974, and the whole converter stopped with "trouble with node vref". The avss
   switch of the left plate is now driven by phi2 AND the sum switch's gate, so it closes only
   after the right plate is on sum. That sample went to 1.994.

Ramp bench operating point failed at reltol 1e-5
   With the first clockgen's gating latch the operating point did not converge, and the deck
   held the phases by initial conditions and a shunt option. The clockgen now holds phi1 high
   whenever ramp_en is low, and the deck starts in phi1 with the integrator in reset, so every
   node has a DC path and the default stepping converges.

Steps biased by the shunt option
   With ``.options rshunt=1e12`` the ramp bench's steps were 0.4 to 0.75 % short and the ratio
   read 1.9943 at tt, because the option also shunts the node behind each cap_cmim's series
   resistor: 100 units at 0.2 V drew 20.2 pA with it and 0.85 pA without. We first took this
   for a leak of the kit's MIM model, which it is not. No deck uses a shunt option now, and every
   node has a DC path in the state a deck starts in (phi1 held, integrator in reset).

Settling measured across the sum switch's kick
   The ramp bench's settling window ended 5 ns before phi2 fell, but phi2e now falls 5 to 7 ns
   earlier, so the kick of the opening sum switch landed inside the window and settling read
   486 ns at tt. The window now ends 5 ns before phi2e falls (383 ns).

Loop bench operating point at slow_cold
   Gmin and source stepping failed and the loop bench fell back to a transient operating point
   with vcm at 0.41 to 0.48 V, because the held top plates have only leakage to set them. A
   .nodeset near their held level did not help: slow_cold still needed the fallback, and the
   reset configuration's phase margin read 75.6 deg from that operating point against 73.1 deg
   from a converged one. The bench now holds both top plates at 1 V through 100 Gohm, which the
   loop gain at 1 kHz and above does not see, and every corner converges with the default
   stepping (loop bench, schematic, tt 70.5, slow_cold 73.0, fast_hot 62.6 deg).

Planted slips that did not move the ratio
   Driving the second unit's sum switch from phi2 in place of phi2e gave a ratio of 2.0039, and
   its vbase switch from phi1 gave 1.9958, because one minimum switch carries far less than the
   1 % of charge that the row needs. The planted fault drives that sum switch from phi1e.

Drawn core
----------

Step ratio of 2.509 on the first extraction
   The first drawn core read a step ratio of 2.509 on the ramp bench at tt (schematic 2.0006),
   and the 0.25 V range's step was 6 % large. In the active cell the Metal4 drops of lp2 and
   rp2 ran side by side for about 75 um and coupled 14.0 fF, and lp1 to rp1 coupled 1.76 fF,
   which adds straight to a Cs unit of 24.6 fF. The left-plate switches now sit at the west end
   of the switch row and the right-plate switches at the east end, and the west pins run lp1,
   lp2, ramp, t0 to t3, vref, vbase, rp1, rp2, sum, so the lp and rp trunks are more than
   30 um apart. The cell alone now has no lp to rp or sum capacitance, the assembled core 0.02
   to 0.39 fF a pair, and the ratio reads 1.9997 on the ramp bench at tt.

Channel coupling of the left plates
   In the first channel between the array and the active cell, lp2 coupled 0.8 fF to rp1 from
   a neighbouring column. No lp column is now placed next to a sum, rp1 or rp2 column, and the
   lp columns run eastmost.

Resistor not extracted
   Magic writes no EXTBlock (111/0) for rppd, so the extractor found no resistor and LVS failed.
   The script writes the layer into a small GDS cell of its own and reads it with ``gds
   readonly``. Magic recognises the rppd only where that layer sits in the same cell when it
   reads the GDS, so the simulated netlist is extracted in the drawing session.

Rule errors of the first cut
   NW.e at the n-well ties (enclosure 0.2 um, now 0.25 um), M2.d on the rppd generator's own via
   pads (drawn with ``vias 0``), M3.d on short tracks (stretched to 0.4 um between via centres),
   M1.b where contact stubs ran past the contact centre, and MIM.h where a centred TopVia2 left
   no room for the TopVia1 cuts of the sum tap.

628 capacitor instances in the extraction
   Magic extracts every unit as its own cap_cmim, 628 in all with the dummies, and every MOS
   finger as its own device, 90 against the schematic's 43. ext2spice's merge options leave
   these kit subcircuits apart, and the ramp bench took 5 min 56 s against 3 min 27 s on the
   schematic. ``layout/netlist.tcl`` writes the netlist that is simulated: parallel units and
   fingers are one instance with ``m``, shorted dummies are dropped and every wiring capacitor
   is kept. The ramp bench then takes 3 min 46 s, and the sign-off's LVS and pex accept it.

Floating resistor bodies
   The first merged netlist made the ota bench's operating point singular, because the body
   node of each rppd segment had only capacitors on it. Each gets 1e15 Ohm to ground, as the
   sign-off's own netlist has.

Planted via also broke DRC
   Erasing the TopVia1 of the rp2 stack also erased the metal around it, and the fault failed
   DRC as well as LVS. The patch repaints Metal5 and TopMetal1 there, so only LVS fails.

Design runs
-----------

Held plate far below vcm drooped
   In ``make design-runs`` at fast_hot, inp - inn moved +15.1 mV over a 402 us hold with inp at
   0.080 V, and +0.95 mV with inp at 0.649 V, against the architecture's 0.6 mV. About 35 pA
   reaches the plate when it sits far below vcm, most likely through the off top-plate PMOS
   switch, whose source is on vcm. Not mended yet: it stands in ``signoff/pending``
   (``sh_droop_fast_hot``). A T-switch, two PMOS in series with their middle node held at vcm
   while they are off, would leave the device next to the plate with no voltage across it.

Hold bench stopped as a strobe ended
   The first droop runs stopped with "timestep too small" at 68 and 260 us, each as a strobe
   ended, at ngspice's default trtol of 7. The hold bench runs at trtol 1.

Phase margin on the drawn core
   With the extracted core the loop bench read 56.5 deg at fast_hot (schematic 62.6 deg), and
   the ramp bench's settling 466 ns against 421 ns. The array's wiring loads the ramp and adds
   347 fF from sum to ramp, which brings the second stage's pole down towards the unity-gain
   frequency. With trim code 4 the ramp at fast_hot no longer settled within the bench's
   window (481 ns), and step_ratio and settling gave no figure there in CI. The second stage
   now runs at 3.6 uA rather than 2.4 uA (load 36 fingers of 2u/2u rather than 24), and the
   loop bench reads 64.0 deg at fast_hot on the drawn core.

Loop bench lost its OTA
   The loop bench closes the loop through a second copy of the ``ota`` subcircuit, which the
   drawn core, one flat netlist, no longer holds, so every run stopped with "unknown subckt".
   The probe's OTA now comes from the OTA's own schematic netlist as a bench fixture.

Planted phase slip met the drawn core
   The planted fault ``cs2_phase_slip`` patched the integrator's schematic alone. Once the
   converter benches simulate the extracted core, the sign-off compared the patched schematic
   with the unpatched layout and refused the extraction ("port phi1e lacks 1 sg13_lv_nmos
   gate"), so the fault gave no figure and CI failed. The patch now moves the gate of MSS2 to
   phi1e in ``layout/integrator.tcl`` too, and its build redraws the core; on this machine it
   fails ``step_ratio`` at all three corners (0.28 to 1.10).

Model
-----

Model ran on its nominal parameters
   The first model read its parameter file with a case statement on strings. Icarus printed
   an operand width error for each line and went on with the nominal design, so the bench got
   codes from a model that had read nothing. The reader is now an if chain, and the model
   prints the number of gain points and the step it read, which the bench checks against the
   file.

A warning read as a failed run
   The agreement bench's log check took "Warning: singular matrix" from the operating point's
   gmin stepping at fast_hot as a failed simulation, and dropped a transistor conversion that
   had finished. The check now takes only errors and "timestep too small", as the trim bench
   did.

Planted OTA slips that stayed above 50 dB
   Of about fifteen single slips tried in the OTA's schematic, most either raised the gain,
   kept it near a flat 52 dB at fast_hot, or threw the servo of the ota bench off at every
   output, and swapping pb_tail and pb_out changed nothing because both are copies of one gate.
   The slip kept as the planted fault ties M4A's gate to its own drain n1: the first stage
   loses its gain, the OTA falls by 24 to 28 dB over the whole swing, and ota_gain misses at
   fast_hot (47.7 dB at 0.2 V). No slip was found that lowers the gain mainly near 0.8 V.

Simulation time
---------------

Most time points came from a charge tolerance floor
   At reltol 1e-5 the default chgtol of 1e-14 sets the truncation tolerance on every node that
   holds less than 10 fC, which is nearly every node of the clock generator and the comparator.
   A tt convert run took about 800 time points a clock, 200 at the rising edge, 300 at the
   falling edge and 240 at the strobe. The trapezoidal method, or chgtol 3e-14 on gear, each cut
   the Newton iterations by about 21 % with the same codes and fractional codes within
   0.003 LSB on two inputs at tt.

Converter stalled with a looser charge tolerance
   Convert runs with chgtol 1e-13 (gear or trap), and trap with chgtol 3e-14, stopped with
   "timestep too small" 114 to 118 ns after a clock edge, as the strobe ended. With the logic
   replaced by PWL sources it stalled at the same point, and a larger Newton iteration limit did
   not help, so neither the XSPICE bridges nor the iteration limit is the cause. The cause is not
   found. chgtol stays at its default on trap.

Trap stopped five runs of the sign-off
   With the converter benches on trap, the sign-off of 8571ef4 lost five of its 37
   whole-converter runs to "timestep too small": the offset bench at fast_hot (at 144 us), the
   transfer at tt in the 0.25 V range (at 36 us) and three convert runs at tt (one at 314 us,
   trouble with node vref). Trap had passed seven runs before, at every corner, so a handful of
   runs can't show that a method is safe here. The converter benches are back on gear, which
   has run every one of them.


Strobe tries that cost more points
   Each try below ran in a scratch copy of the tt convert deck, counted over 13 ramp clocks
   (12 to 25 us), where the design before them took 563 points a clock. Moving the gate of the
   feedback device MN16 from clkc to the snap inverter's output gave 573, because the snap
   node still crept through its high-gain region for about 20 ns before the minimum feedback
   device turned on. A 10 fF capacitor from clkc_b back to the delay node gave 581. A 10 fF
   delay capacitor with a fifth of the current moved the strobe to about 340 ns without
   saving a point. What worked was a feedback device with a low threshold (0.3u/4u) on clkc,
   driven by the snap inverter itself with no buffer pair (513).

Phase chain tries that closed the gaps
   Driving phi2e's NOR from clk_r, without the clk_s inverter, saved only 3 points a clock and
   took gap21 at fast_hot from 54 ps to between -7 and 24 ps, with the last inverters' pull-downs
   at 0.3u or 0.6u. Pull-up
   stacks of 0.3u in both NORs saved 5 points and left gap21 at 1 ps. Both were dropped.
   Gating the clock with an and-or-invert gate on phi1e saved five devices, but with ramp_en and
   clk low the phi1e and phi2e gates then form a latch with two stable states, and the
   operating point could land in either, so it was not used.

Slower or stronger phase edges cost more
   With the five phase wires at 20 fF in place of 5 fF a clock took 623 points, and with the
   last phase inverters at twice their width 582. Ideal phases with edges of about 1 ns cost
   far fewer points than ideal phases of 50 ps, but an inverter chain only gets slower edges
   by lingering in its high-gain region, which costs more than it saves.

No gain from the bridges, the step limit or the nulling resistor
   The logic's outputs do not move during a ramp, so dac_bridge edges of 0.5 ns in place of
   2 ns gave the same count (563). A print step of 100 ns in place of 20 ns, which lifts the
   step limit in the quiet part of the clock, saved 9 points. One rppd of 233 um in place of
   the ten segments of the OTA's nulling resistor changed nothing.

Design review of Chexel
=======================

The plan was reviewed before any circuit was drawn, by reading and hand calculation against the
specification (R1 to R12). The first transistor landing was reviewed again from its netlists, short
block benches and whole-converter waveforms (R13 to R22). Each finding below has a failing case, a
severity, the change made to the design and the test or run in this project that covers it. A
later reading of the plan added the cases marked S. Where a run is still missing or misses its
target, the row says so and the miss is listed in ``signoff/pending``. Figures marked conv_start
come from the 8-cycle whole-converter run of ``make review`` (one corner each). Unless a row names
another run, its figures come from ``make review`` and the sign-off run in the CI run of
2026-12-20 on commit b86ea05.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - A 16 kohm ladder on the DAC reference pins draws 37.5 uA through the 10 ohm bench impedance,
       so the DAC reference is 1250 ppm low and a +40% input lands 500 ppm off.
     - blocker
     - The ladder has its own pins (ladder_top, ladder_bottom) fed through their own 10 ohm.
       Every reference pin of the benches has 10 ohm and 1 nF.
     - conv256 and conv128 drive the pins through 10 ohm and 1 nF. The bench ``conv_ref`` repeats
       the typical 128-cycle conversion with 20 ohm and prints the move. It has not been run: two
       more conversions do not fit beside the CI run (``review:R1`` in the pending list).
   * - R2
     - At slow_cold an NMOS passing 0.6 V has VGS 0.48 V against a threshold near 0.68 V, so a
       mid-rail switch is nearly off and a holding capacitor settles in 60 to 315 ns.
     - blocker
     - Every switch whose terminals can sit between 0.4 and 0.8 V at slow_cold is an NMOS with a
       constant-VGS gate from a bootstrap cell.
     - ``review_switches`` and ``review_bootstrap`` at slow_cold print Ron times C of the
       integrator's boosted switches (worst 0.85 ns against 25 ns) and the gate drive at 0.3, 0.6
       and 0.9 V (at least 987 mV). The adder's boosted switches are not in the switch bench yet.
       Since R17 the bootstrap bench checks every device pair through every edge, with phi1 from
       the clock generator, and the 1080 mV stress target at slow_cold is missed (1557 mV, open).
   * - R3
     - Shorting Cf in reset pulls the summing nodes towards 0.46 V and starves the PMOS pair's tail
       for four cycles at slow_cold.
     - serious
     - Reset shorts the summing nodes together and the outputs together (the output short is
       boosted). Cf keeps its common-mode charge.
     - ``conv_start`` at slow_cold starts with the integrator outputs at the rails and prints the
       summing-node common mode of cycles 1 to 5 against vcmi: at most 29.4 mV (``make review`` in
       CI, aim 50 mV).
   * - R4
     - A holding capacitor released at the strobe takes the comparator kickback and the new
       noise-coupling code. 1 mV of held error in the last linear cycle costs 6.8 ppm at 256 cycles.
     - serious
     - The holding capacitor, Cff1, Cff2 and the noise-coupling DAC open on phi1e, before the
       strobe, and the noise-coupling drive is gated with phi1e.
     - ``review_adder_edges`` prints the error of q at each strobe across both nc_enable edges,
       with its phases and strobe from the clock generator: 0.559 mV against 0.3 mV at typical,
       open. The linear cycles are 0.13 to 0.22 mV off, the first three noise-coupling cycles
       -0.35 to -0.56 mV.
   * - R5
     - With thresholds off by up to 18 mV and a1 = 0.8 the integrator reached 338 mV and the adder
       421 mV, outside the ranges of the gain rows.
     - serious
     - a1 = 8/17 (Cf of 17 units). The adder is linear over +/-450 mV.
     - conv256 and conv128 print ``peak_v1_mv`` and ``peak_q_mv``. The ota bench holds 66 dB over
       400 mVpp. The model run with the worst thresholds is not built yet (pending).
   * - R6
     - Flicker noise weighted as white noise reads about nine times low in rms.
     - serious
     - The white part is weighted by sum W^2/(sum W)^2 and the flicker density by the W(i) filter
       from the lowest frequency of a 4096-conversion record.
     - ``make test`` checks 1.034/N, 1.070/N and about 7.5 for K/f. The noise bench prints
       ``white_uvrms`` and ``flicker_uvrms`` at every corner.
   * - R7
     - A 55 dB adder scales the noise-coupling gain of two by 0.9% and moves the +40% code by
       -30 ppm at 256 cycles.
     - serious
     - The adder holds 70 dB over its swing and settles to 0.1% in phi1.
     - The adder bench prints ``gain_db``. conv128 runs at slow_hot and slow_cold.
   * - R8
     - With the noise-coupling capacitors off the summing node beta rises to 0.47, and in reset
       towards 1, so a compensation set for one configuration keeps 19 deg in another.
     - serious
     - The adder row takes the worst margin over the summing configurations with noise coupling
       on and off and reset. Compensation is set at the highest beta.
     - The adder bench at every corner, and ``review_adder_edges`` across both nc_enable edges.
   * - R9
     - A noisy model against a noiseless transient hides or shows a 20 to 30 ppm model error by
       the seed.
     - serious
     - The model leg of conv256 runs noiseless from the same reset state.
     - Not built yet (the model is pending).
   * - R10
     - A whole-converter cycle was estimated at about 10 CPU seconds, which would put conv256
       beyond the CI time.
     - serious
     - Device count, time step and bridge edges are chosen for 5 s a cycle, and each conv bench
       states its minutes.
     - ``conv_start`` at typical times a short run and prints ``cpu_s_per_cycle``, and every conv
       bench prints it too. An 18-cycle run at typical took about 35 CPU seconds a cycle with
       reltol 1e-3 and about 67 with 1e-4, so the budget is missed and conv256 does not finish
       inside CI.
   * - R11
     - The DAC bottom plates followed phi2 gated by sel, which settles about 5 ns later, so a step
       from d = 4 to d = 8 sent the integrator towards +336 mV.
     - minor
     - The bottom plates move on phi2d, which rises after sel is final.
     - ``review_sel_step`` steps d from 4 to 8 and prints ``early_gate`` (0, every unit's four
       reference gates checked) and ``peak_out_mv`` (237 mV against 200 mV, open).
   * - R12
     - A common-mode difference between the adder and the ladder moves the outer thresholds by
       about twice that difference, which a source-driven bench does not see.
     - minor
     - The threshold search runs with the transistor adder driving the comparators.
     - See R13: the comparator no longer depends on the common mode, and the quantizer bench
       drives it through a stand-in fitted to the adder's output impedance.
   * - R13
     - Inside the converter q sat 45 mV under vcm through phi1 and at 0.52 V at the strobe, the
       eight comparators' kickback moved q and the taps, and the two-pair StrongARM scaled its
       thresholds by the ratio of its pairs' transconductances: q = +120 mV gave d = 4.
     - blocker
     - The comparator samples q on two capacitor units and the opposite tap on one unit a side
       while the strobe is low, then drives the plates to the rails, so the gate difference is
       the threshold difference at a fixed gate common mode near vdd, whatever the common mode of
       q or of the taps. No switch touches q or a tap while the latch runs. The tap decoupling and
       the input filters are gone.
     - conv_start prints ``decision_errors`` (cycles whose d differs from q at the strobe by more
       than 18 mV): 7 of 7 with the first comparator, 0 at typical and at slow_cold with this
       one.
       The quantizer bench searches each threshold at a q common mode of 0.52 and 0.6 V from a
       stand-in for the adder's closed-loop output impedance, and prints the shift (under 1 mV).
       The run that compares the stand-in with the transistor adder
       (``review_quantizer_adder``, ``make quantizer-check``, phases from the clock generator and
       ib from the bias cell) takes about an hour a corner and is not in CI. At slow_cold (signoff sim
       of 2026-12-20) it gives
       3.30 mV against 2 mV: behind the transistor adder the negative thresholds sit 2.1 to 3.3 mV
       further out (open).
   * - R14
     - The DWA pointer moved sel on the rising clk edge while phi2 and phi2d were still high, so
       v1 lost 0.17 to 0.31 mV a cycle, about 820 ppm at +40%.
     - blocker
     - The pointer moves on the falling clk edge, where the latches still hold d[n-1], so sel
       changes only while phi2d is low.
     - ``make test`` watches every control output across pointer wraps, the cycle after reset and
       back-to-back conversions in both modes (sel only at the falling edge or with therm,
       nc_enable, ping, code and done only at the rising edge), and fails on the rising-edge
       pointer. conv_start prints the worst per-cycle error of v1 against the ideal recursion:
       0.01 mV at typical (target 0.01 mV) and 0.024 mV at slow_cold.
   * - R15
     - The adder's margin was measured with a 100 fF stand-in. With the quantizer it is 42 deg at
       14 MHz with noise coupling off.
     - serious
     - The adder bench loads the adder with the eight comparators on their ladder and the wiring,
       with the strobe low (plates on q) and high. Cc went from 186 to about 240 fF and the
       nulling resistor from 10 to 15 kohm.
     - ``adder_phase_margin`` at every corner: 52.8 deg at typical, 54.1 at slow_hot, 62.4 at
       slow_cold and 50.8 at fast_cold (signoff sim, this tree).
   * - R16
     - The start-up bench could not fail: with the start-up device removed the supply ramp still
       started the core.
     - serious
     - The startup bench adds a block whose core gates are clamped to their zero-current levels
       with the supply up, then released at 5 us. A block that never starts counts to the end of
       the run.
     - The planted fault ``tests/faults/bias_startup_removed.patch`` fails ``bias_startup`` (155 us
       at slow_cold, 28.6 us at fast_cold). At typical and slow_hot leakage starts the core within
       5 us even without the device, so the row catches the fault at the cold corners only.
   * - R17
     - The bootstrap bottom plate undershoots and a device pair sees more than the supply.
     - serious
     - Open. Two redesigns were recorded (doc/design_notes.md): the second met the bottom plate
       (0 and -7 mV) and came within 11 mV of the stress limit, but sinks its gate charge into the
       phase line and clamped phi1 at 0.16 V inside the converter, so the first cell stays.
     - ``review_bootstrap`` checks every terminal pair of every device through every edge at
       fast_cold and slow_cold, with phi1 from the clock generator: bottom plate -504 and -483 mV,
       worst pair 1730 and 1557 mV (open).
   * - R18
     - The OTA and noise benches fed 10 uA and 0.25 V from ideal sources.
     - serious
     - ota, noise and adder benches take ib and vcmi from the bias cell.
     - ota gain 81.6 dB at slow_cold and 73.2 dB at slow_hot, noise 20.1 uV at slow_hot (signoff
       sim, this tree), and the rows at every corner in CI.
   * - R19
     - The whole-converter transient cost seven times its budget and stopped 8 to 10 ns after clock
       edges.
     - blocker
     - ``chgtol=1e-16 klu`` and ``xtrtol=7`` in the conv decks. clock_phases has no RC delay into
       a logic threshold (58 MOS against 70, strobe falls early in phi2), the two vcm bootstrap
       cells are shared by the integrator and the adder, and the DAC and adder network are hand
       written with unit subcircuits.
     - conv benches print ``iterations_per_cycle`` and ``evaluations_per_cycle``: 3.42 M at
       typical and 3.47 M at slow_cold (907 MOS, 3769 and 3826 iterations) against 1.3 M, open
       after three recorded attempts (doc/design_notes.md). The stops moved with the strobe: every
       stop came where phi2d rose and the strobe fell together, so the strobe now falls 3 to 8 ns
       later. conv_start at typical and conv128 at slow_cold and fast_cold then ran through
       (88.5 and 103.5 ppm), slow_hot converted as before (45.4 ppm), and conv128 at typical stops
       at 8.035 us as the strobe falls, which leaves the comparator reset itself (open): there the
       plates come back from the rails and move q's common mode by about 58 mV and the taps by
       about 356 mV (eight comparators on the adder stand-in, signoff sim of 2026-12-20). Of three
       recorded redesigns, plate pairs shorted instead of railed (branch
       comparator-shorted-plates) ran typical past the stop to CI's 104-minute cut but stopped
       fast_cold at 42.578 us, so it is not on this tree.
   * - R20
     - The comparators reset at the end of phi2, so their kick landed on the adder after its reset
       and the summing nodes started phi1 at 0.18 V.
     - minor
     - The strobe falls early in phi2, while the adder is in reset, from its own tap of the third
       delay, 3 to 8 ns after phi2d rises (12 to 32 ns after phi2 over the four corners in the
       review_clock runs of 2026-12-20).
     - ``review_clock`` prints ``strobe_fall_after_phi2_ns`` at every corner and conv_start the
       adder summing-node common mode at the start of phi1: 0.283 V at typical and 0.287 V at
       slow_cold (0.21 V with the first clock generator).
   * - R21
     - 1.5 M evaluations a cycle would miss the CI target once CI is loaded.
     - serious
     - The count is taken on an 8-cycle run at typical, slow_cold and fast_cold (``make count``).
     - conv_start prints ``evaluations_per_cycle`` at typical and slow_cold in CI (3.42 and 3.47 M);
       ``make count`` adds fast_cold, not run on this tree;
       ``.ci/run`` prints the cores, the summed CPU time and the wall time.
   * - R22
     - reset had no clock edge that obeyed the edge rule.
     - minor
     - reset rises with clk and falls on the falling clk edge, from a window register set on the
       falling edge, so it cannot glitch as cycle 1 ends (the edge test caught that glitch).
     - The edge test of ``make test``.
   * - S1
     - The output short of the integrator reset is bootstrapped, and a bootstrap cell recharges
       only while off. Held for milliseconds while rst_n is low at 105 C, the gate leaks away, the
       OTA runs open loop and rails, and cycle 1 starts from up to 0.5 V, about 7000 ppm.
     - serious
     - While rst_n is low the control pulses reset in phi1 of every cycle, so the bootstrap cell
       recharges in each phi2 and the OTA is in closed loop through Cf in phi2.
     - ``make test`` checks that reset is high in phi1 and low in phi2 while rst_n is low.

Design review of Chexel
=======================

The plan was reviewed before any circuit was drawn, by reading and hand calculation against the
specification (R1 to R12). The first transistor landing was reviewed again from its netlists, short
block benches and whole-converter waveforms (R13 to R22), and the corners work once more from its records, scratch
benches and the simulator's source (R23 to R27, with C1 to C7 from a reading of the changed plan),
and R28 and R29 from mismatch runs of the comparators behind the transistor adder.
Each finding below has a failing case, a
severity, the change made to the design and the test or run in this project that covers it. A
later reading of the plan added the cases marked S. Where a run is still missing or misses its
target, the row says so and the miss is listed in ``signoff/pending``. Figures marked conv_start
come from the 8-cycle whole-converter run of ``make review`` (one corner each). Unless a row names
another run, its figures come from ``make review`` and the sign-off run in the CI run of
2026-12-20 on commit b86ea05, and "signoff sim of 2026-12-21" marks a single bench run at one
corner on the circuit of this tree.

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
       the clock generator, and the 1080 mV stress target at slow_cold is missed (1572 mV with the
       cell of R24, signoff sim of 2026-12-21, open).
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
       reference gates checked; since R26 the bench takes phi2d and phi2d_b from the clock
       generator) and ``peak_out_mv`` (226.5 mV against 200 mV, signoff sim of 2026-12-21, open).
   * - R12
     - A common-mode difference between the adder and the ladder moves the outer thresholds by
       about twice that difference, which a source-driven bench does not see.
     - minor
     - The threshold search runs with the transistor adder driving the comparators.
     - See R13: the comparator no longer depends on the common mode, and the quantizer bench
       drives the eight comparators from the transistor adder (R28).
   * - R13
     - Inside the converter q sat 45 mV under vcm through phi1 and at 0.52 V at the strobe, the
       eight comparators' kickback moved q and the taps, and the two-pair StrongARM scaled its
       thresholds by the ratio of its pairs' transconductances: q = +120 mV gave d = 4.
     - blocker
     - The comparator samples q on two capacitor units and the opposite tap on one unit a side
       while the strobe is low, then shorts the q plates of the two gates together and the tap
       plates likewise (R23), so the gate difference is the threshold difference whatever the
       common mode of q or of the taps. No switch touches q or a tap while the latch runs. The tap decoupling and
       the input filters are gone.
     - conv_start prints ``decision_errors`` (cycles whose d differs from q at the strobe by more
       than 18 mV): 7 of 7 with the first comparator, 0 at typical and at slow_cold with this
       one.
       The quantizer bench searches every threshold with the transistor adder driving the eight
       comparators on one q, ib from the bias cell and the strobe from the clock generator (R28).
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
     - The cell of R24 holds the bottom plate through both edges. Two earlier redesigns are
       recorded in doc/design_notes.md; the second clamped phi1 at 0.16 V inside the converter.
     - ``review_bootstrap`` checks every terminal pair of every device through every edge at
       fast_cold and slow_cold, with phi1 from the clock generator: bottom plate -57 and -30 mV
       (target -100 mV, the first cell gave -504 and -483), worst pair 1604 and 1572 mV (open).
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
       typical and 3.47 M at slow_cold (907 MOS, 3769 and 3826 iterations) in the CI run of
       2026-12-20, and 2.43 M at typical since R23 to R26 (859 MOS, 2824 iterations with chgtol
       1e-15 and time points at the clk edges), against 1.3 M, open (R25). The stops moved with the strobe: every
       stop came where phi2d rose and the strobe fell together, so the strobe now falls 3 to 8 ns
       later. conv_start at typical and conv128 at slow_cold and fast_cold then ran through
       (88.5 and 103.5 ppm), slow_hot converted as before (45.4 ppm), and conv128 at typical stops
       at 8.035 us as the strobe falls, where the plates came back from the rails (R23: q's
       common mode dropped 212 to 308 mV behind the transistor adder; the 58 mV recorded before
       is the dip at the strobe rise). With R23 to R26 and chgtol 1e-15 every conversion stopped
       instead 3.7 to 8.1 ns after a rising clk edge; with a time point every 0.5 ns from 2 to
       12 ns after each clk edge conv128 converts at every corner (R25).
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
     - conv_start prints ``evaluations_per_cycle`` at typical, slow_cold and fast_cold in CI
       (``make review``);
       ``.ci/run`` prints the cores, the summed CPU time and the wall time.
   * - R22
     - reset had no clock edge that obeyed the edge rule.
     - minor
     - reset rises with clk and falls on the falling clk edge, from a window register set on the
       falling edge, so it cannot glitch as cycle 1 ends (the edge test caught that glitch).
     - The edge test of ``make test``.
   * - R23
     - At every strobe fall the eight comparators put their q plates back on q from vss and their
       tap plates back on the taps from vdd within a nanosecond. Behind the transistor adder q's
       common mode dropped 212 to 308 mV, and conv128 at typical stopped there (8.035 us).
     - blocker
     - The front end is charge-neutral. For the decision the q plate of gate_p is shorted to the q
       plate of gate_n and the two tap plates likewise. A 20 fF kick capacitor takes the floating
       gates down by about 0.2 V first, the tail starts with the shorts, and at the strobe fall the
       gates return to vdd before the slow fall of release lets the plates rejoin q and the taps.
       38 MOS as before.
     - ``review_quantizer_reset`` (the eight comparators behind the transistor adder, phases from
       the clock generator, ib from the bias cell) at typical: q moves 24.8 mV at the strobe rise
       and 6.3 mV at the reset, the taps 34.3 mV (aim 40 and 50), and 32.8, 24.8 and 40.0 mV at
       fast_cold. The rail comparator in the same
       run gave 97.9, 380.6 and 391.5 mV. The gates still rise 29 mV above vdd at the strobe rise
       (33 mV at fast_cold), open. Adder margin 51.0 to 72.0 deg over the four corners, CMFB at
       least 110.1 deg (signoff sim of 2026-12-21).
   * - R24
     - The bootstrap cell floated its boost capacitor's bottom plate at turn-on and turn-off, so
       the junctions clamped it at -504 mV (fast_cold), and Xguard saw more than vdd. Recorded
       stops sat on these edges.
     - serious
     - Each cell makes its own trailing complement. Xbottom is released from a slow inverter of the
       guard node, about 1.8 ns after the phase at slow_hot, so the plate is held while Xtop hands
       over the charge. At turn-off a kick capacitor from the cell's own phase_b opens Xtop before
       the guard falls, the gate is emptied through Xguard into vss, and Xbottom takes the plate
       about 8 ns later. 13 MOS a cell.
     - ``review_bootstrap`` prints the bottom plate at turn-on and turn-off apart: -57 and -18 mV
       at fast_cold, -29 and -30 mV at slow_cold (the first cell gave -504 and -417, -483 and
       -382 mV in the same bench). The pair stress is 1604 and 1572 mV against 1320 and 1080 mV,
       open (Xguard's drain-source for about 100 ps at turn-off). ``conv_start`` at fast_cold
       runs through (it stopped at 1.566 us with the first cell and the default chgtol). The
       held-q error of R4 rose from 0.559 to 0.929 mV with this cell, open.
   * - R25
     - The conversions needed chgtol=1e-16, which costs about twice the iterations, because
       ngspice cannot recover from one diverged Newton attempt.
     - serious
     - The conv decks ran with the default chgtol once R23 and R24 were in. With the lean DAC unit
       and the new bootstrap cell they still stop 3.7 to 5.4 ns after a rising clk edge, where
       phi2d falls and the phi1 cells turn on (typical 1.958 us, fast_cold 3.910 us in
       conv_start), so the decks use chgtol 1e-15 until that edge is cured. A source that drives
       nothing puts a time point every 0.5 ns from 2 to 12 ns after each clk edge.
     - ``conv_start`` prints ``iterations_per_cycle`` and ``evaluations_per_cycle`` at typical,
       slow_cold and fast_cold: 2824 iterations and 2.43 M evaluations a cycle at typical with
       chgtol 1e-15 and the clk-edge time points (859 MOS, signoff sim of 2026-12-22), 2580 and
       2.22 M without those points, 3656 and 3.14 M with 1e-16, and 1761 and 1.51 M with the
       default where a run went through (signoff sim of 2026-12-21). The 1.3 M budget is open.
       Without the time points conv128 stopped at every corner, 3.7 to 8.1 ns after a rising clk
       edge in the .ci/run of 2026-12-21; with them it converts at every corner
       (15.19 to 45.98 ppm, .ci/run of 2026-12-22), while conv_start at fast_cold now stops at 1.385 us.
       The edge itself is not cured (open).
   * - R26
     - Each DAC unit held 20 MOS, 14 of them sel buffering and phi2d gating, and phi2 and phi2d
       fell together, so a transmission gate on phi2d would give its channel charge to Cf.
     - serious
     - Each side of a unit has a selector (an inverter between vrefp and vrefn driven by sel) and
       a 0.3/0.3 um transmission gate to its bottom plate: 12 MOS a unit, 106 for the DAC. phi2d
       now ends from a delay that reads phi2, so the gates open after the top plates. The drawn
       DAC is redrawn for the new unit.
     - ``review_clock`` prints ``gate_open_after_phi2_ns``: 1.15 (fast_cold) to 2.81 ns
       (slow_hot), against -0.002 ns before. ``review_sel_step`` (phases from the clock
       generator) keeps early_gate at 0 and peaks at 226.5 mV. ``signoff run
       signoff/chexel_core.toml``: DRC clean, LVS matched, missing-via fault caught. conv_start's
       worst per-cycle integrator error is 0.022 mV at typical, open (R14).
   * - R27
     - signoff/crossed.toml sat in signoff/, every configuration of which CI must run, but was a
       make target.
     - minor
     - The crossed-corner configuration is ``benches/crossed.toml``, still run by ``make
       crossed``.
     - ``.ci/run`` runs ``signoff run`` on every configuration in signoff/ and fails on any
       verdict other than PASS or OPEN.
   * - C1
     - A level device driven from a phase line cannot pass mid-rail levels at slow_cold.
     - blocker
     - Xlevel stays on the boosted gate.
     - ``review_bootstrap`` at slow_cold: gate drive 1025, 1014 and 1003 mV at levels of 0.3, 0.6
       and 0.9 V (target 700 mV).
   * - C2
     - Two recorded stops and the stress came from turn-off and from Xguard, not from turn-on.
     - serious
     - The bottom plate is held at both edges, in the turn-off order of R24, and the guard node
       discharges to vss.
     - As R24: both edges checked apart in ``review_bootstrap``; the Xguard stress is open.
   * - C3
     - The shared complement lines lead their phases, so cells on them would release Xbottom early
       and empty the gate while Xtop is on.
     - serious
     - Each cell makes its own complement and its own later guard node from its phase.
     - ``review_bootstrap`` with phi1 from the clock generator, and ``review_adder_edges`` for the
       held q (0.929 mV, open, R4).
   * - C4
     - A transmission gate on phi2d opens with the top plates, because phi2 and phi2d fell
       together.
     - blocker
     - phi2d ends from a delay that reads phi2 (60 MOS in clock_phases against 58).
     - ``review_clock`` at every corner, as R26; the margin to phi1 rising is at least 2.3 ns
       (``phi1_after_gate_open_ns`` at fast_cold).
   * - C5
     - At 1.3 M evaluations CI fits on 8 cores but not on 2 or 4.
     - serious
     - ``.ci/run`` states the cores it needs from its summed CPU and its longest bench, and stops at
       once on fewer.
     - ``.ci/run`` prints the cores, the cores needed, the summed CPU minutes and the wall time.
   * - C6
     - The bottom plate's hold was stated as a voltage the gate does not reach at slow_cold.
     - minor
     - The hold is a time: release falls about 1.8 ns after the guard node at slow_hot, twice
       Xtop's transfer there.
     - As R24.
   * - C7
     - "The two q plates of a side are shorted" reads as a no-op.
     - minor
     - The q plate of gate_p is shorted to the q plate of gate_n, and the tap plates likewise.
     - ``comparator_thresholds``: forty mismatch samples at slow_cold in CI.
   * - R28
     - Behind the transistor adder the first comparator's offset was 5.8 mV rms at slow_cold, so
       18 mV was about 3.1 sigma; the bench used a stand-in.
     - serious
     - Pair 16 um2, 10 fF gate loads; the bench takes the adder.
     - ``comparator_thresholds``: 3.72 mV rms, 11.03 mV worst in CI.
   * - R29
     - In another device order, seed 36 at slow_cold put comparator 4's threshold 18.55 mV from
       nominal.
     - serious
     - Open: 32 um2 pair, 4 um2 latch NMOS: 14.85 mV, but conv128 stopped at typical (signoff sims
       2026-12-22).
     - ``make review``, CI of 563b17c.
   * - S1
     - The output short of the integrator reset is bootstrapped, and a bootstrap cell recharges
       only while off. Held for milliseconds while rst_n is low at 105 C, the gate leaks away, the
       OTA runs open loop and rails, and cycle 1 starts from up to 0.5 V, about 7000 ppm.
     - serious
     - While rst_n is low the control pulses reset in phi1 of every cycle, so the bootstrap cell
       recharges in each phi2 and the OTA is in closed loop through Cf in phi2.
     - ``make test`` checks that reset is high in phi1 and low in phi2 while rst_n is low.

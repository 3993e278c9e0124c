# Design notes

Each design failure met while building Chexel, with its cause and the fix. Newest work is at the end
of each block's list.

## Kit and simulator

| failure | cause | fix |
|---|---|---|
| "unknown subckt" on every ladder and bias resistor | the kit's rppd has three pins (1 2 bn) | bn goes to vss |
| In review_adder_edges every `meas ... when v(strobe)` after the first found nothing | the first meas made a vector named strobe, and v(strobe) then read that vector instead of the node | the meas results are named strobe_time and open_time |
| review_quantizer_adder's operating point failed once clock_phases drove it from a clk that started high | the op in phi1 with the clock generator and the bias cell did not converge (the ideal phases had passed) | clk starts low, so the op is taken in phi2 as in review_adder_edges, and cycle 1 has the first strobe |
| `signoff sim` reported "unknown subckt comparator_timing" for a second subcircuit kept in comparator.spice | the netlist signoff assembles holds only the subcircuits reachable from the listed cells | a shared cell gets its own file and its place in `[library] cells` (the trial was not kept) |
| A boost capacitor instanced as `C...` was ignored | kit devices are subcircuits | `X` prefix on every kit device |
| A 64 um single-finger PMOS carried 2.8 uA instead of 40 uA | the kit model collapses current in fingers wider than about 16 um | every finger kept at 10 um or less, with ng |
| `let a = b > c` wrote a file | in ngspice `let`, `>` redirects | `gt` and `lt` |
| Vector `max` and `min` gave wrong results | the kit defines two-argument `.func max/min` | `vecmax` and `vecmin` |
| `meas` on `v(a,b)` failed in a transient | differential probes are not vectors there | difference vectors formed with `let` first |
| A 0.1 ns print step cost 32 s a cycle | the print step caps the time step | 0.5 ns print step |
| Vectors made in a control block vanished after the next analysis | each analysis makes a new plot | accumulators declared before the first analysis |

## Control logic and d_cosim

| failure | cause | fix |
|---|---|---|
| The integrator reset never reached the transistors | the d_cosim shim for Verilator tests output bits with an int shift, so bits above 31 of the 34-bit output vector read wrong | the output vector is 23 bits: the code leaves in two 11-bit halves, the upper while clk is high |
| A second d_cosim instance for the code crashed ngspice | two Verilator libraries, or a Verilator and an Icarus instance, in one run | one instance with the code in halves |
| The first decimator test read every d as 0 | the testbench raised rst_n in the same time step as a clock edge | rst_n changes on the falling edge in the testbench |
| v1 lost 0.17 to 0.31 mV a cycle inside the converter, about 820 ppm at +40% | the DWA pointer moved on the rising clk edge, while phi2 and phi2d were still high for a few ns, so four to eight units swapped reference with their top plates on the summing nodes | the pointer moves on the falling clk edge, where the latches still hold d[n-1]. conv_start at typical then gave 0.003 to 0.008 mV a cycle after the first step |
| The new edge test caught reset falling at the rising edge that ends cycle 1 | `reset = clk & (cycle == 1)` raced the cycle counter, a zero-width glitch that a gate-level netlist would turn into a real pulse | a reset window register set on the falling edge, so reset only rises and falls with clk |
| Icarus crashed on the edge test | a queue filled in an automatic task, and string-keyed associative arrays | fixed-size arrays |

## Whole converter

| failure | cause | fix |
|---|---|---|
| The operating point of the whole converter failed (NaN on every bootstrap gate) | floating boost capacitors, refresh capacitors and plates in a static phase | the conversion benches power up from zero with a 1 us supply ramp and `uic`, then hold reset for six cycles |
| In the whole converter the comparators decided about two levels low (q of 0.12 V gave d = 4, 0.28 V gave d = 6) | the adder output common mode settles near 0.53 V instead of 0.6 V and drops another 30 to 80 mV at phi1e and at the strobe, while the ladder sits at 0.6 V. The two-pair StrongARM then scales every threshold by the ratio of its pairs' transconductances, the mechanism of review finding R12 but several times larger than its estimate | open. The first loop still converges (v1 settles about 0.13 V off centre to make up for it). Two trials with larger adder CMFB capacitors (refresh 150 fF, then also sense 220 fF) stopped the simulator at 1.2 us and 2.7 us (timestep too small at node vrefp), so the cause of the 50 to 70 mV common-mode error (charge injection into 55 fF refresh capacitors is the first suspect) is not confirmed. The adder CMFB must hold vcm through phi1e and the strobe, or the comparator must reject the common-mode difference |
| Whole-converter runs stop with "timestep too small", for example conv128 at typical at 8.21 us every time, and a 256-cycle run at 11.7 us | a hard time point about 8 ns after a clock edge, when phi1 rises or phi2 rises, with ngspice naming node vrefp; the stop is deterministic for one deck | open. A 1 Tohm shunt on every node with 40 iterations a time point stopped earlier (2.4 and 4.3 us), and so did method=trap (3.7 us) and 1 ns bridge edges with a 2 ns step limit (2.7 us), and so did gmin of 1e-11. abstol of 1e-10 (or vntol of 1e-5) got the 128-cycle deck past 8.21 us, but the 256-cycle deck with abstol then stopped at 9.38 us instead of 11.7 us, so the stop only moves and the benches keep plain reltol 1e-3. reltol 1e-4 ran 60 minutes without a stop before it was ended, a lead for the next attempt |
| About 67 CPU seconds a cycle at reltol 1e-4, about 35 at 1e-3 | about 840 MOS devices at about 12 us a device evaluation, 600 accepted time points and 3000 iterations a cycle | reltol 1e-3 in the conversion benches; the 5 s budget is still missed |
| 3949 iterations a cycle (3.3 M evaluations) in an 8-cycle run at typical with `chgtol=1e-16 klu` and `xtrtol=7` | 837 MOS; the points crowd into the 10 ns after each clk edge (about 230 after the rising edge, 350 after the falling edge, 95 at phi2d), and 27% of the time points are rejected | the clock generator without RC delays cut it to 3466. `itl4` of 6 or 25 changed nothing, so the rejections come from the truncation error test, not from Newton. `method=trap` took more iterations |
| conv128 stopped with "timestep too small" at typical at 32.245 us (cycle 77, 19.5 ns after the falling clk edge), at slow_cold at 49.044 us (cycle 120, 20.3 ns after it) and at fast_cold at 10.364 us (cycle 21, 12 ns after it), and conv_start at typical at 4.902 us, in the runs of 2026-12-20. conv128 at slow_hot finished at 45.4 ppm | both stops fall where phi2d rises and the strobe falls together: the DAC bottom plates go to the references while the eight comparators put their plates back on q and the taps. ngspice records no cause or node | the strobe falls from a fourth tap of the third delay, read at a low threshold, 3 ns (fast_cold) to 8 ns (slow_hot) after phi2d rises. The same conv_start deck at typical then ran its 8 cycles, and conv128 ran through at slow_cold and fast_cold (88.5 and 103.5 ppm), but conv128 at typical stopped at 8.035 us (cycle 20), 27 ns after the falling clk edge, as the strobe fell. Open: the comparator reset itself, where eight comparators put 1 pF a side back on q from the rail and q's common mode dips by about 130 mV, is the next place to look |
| One release and evaluate chain for the eight comparators (851 MOS against 907) cut the evaluations a cycle from 3.38 M to 3.22 M at typical (conv_start of 2026-12-20, 0 decision errors), but the worst threshold over four mismatch samples at slow_cold rose from 8.25 to 17.25 mV, with comparator 3 spread from -51.75 to -29.25 mV | not examined further; the shared drivers carry eight comparators' gates and the wiring between them, which changes the release edges and the evaluate delay that the thresholds depend on | not kept; the third recorded attempt at the 1.3 M budget |
| Without `chgtol` the 8-cycle run stopped at 2.734 us, right at a rising clk edge, and at 1.177 us with `xtrtol=15` | the charge tolerance of 1e-14 lets a step through that Newton cannot follow | `chgtol=1e-15` gave 2729 iterations a cycle and no stop in that run, but with the hand-written DAC it stopped at typical (2.948 us, near phi2d) and fast_cold (4.896 us), and `5e-16` stopped 5 ns after a rising edge. The conversion benches keep `chgtol=1e-16` |
| With the default chgtol, the converter with the charge-neutral comparator, the lean DAC unit and the trailing-release bootstrap cell stopped conv_start at typical at 1.958 us and at fast_cold at 3.910 us, 5.4 and 3.7 ns after a rising clk edge; slow_cold ran through (1841 iterations a cycle). The lean DAC unit with the first bootstrap cell stopped at the same place (3.130 us), and so did the new bootstrap cell with the first DAC unit (2.740 us), while the new comparator with the first DAC unit and the first bootstrap cell ran through at typical (2086 iterations) | not examined node by node. At that edge phi2 falls, the DAC transmission gates open 1.2 to 2.8 ns later and leave sixteen bottom plates floating until the phi1 bootstrap cells close the input switches | the conv decks use chgtol 1e-15 (2580 iterations a cycle at typical, against 3656 with 1e-16), recorded as the last resort; the edge itself is open |
| With chgtol 1e-15, conv128 at typical stopped at 26.177 us and the whole 256-cycle conversion (make conv256) at 14.458 us, both 5.1 ns after a rising clk edge (runs of 2026-12-21) | read from every node of the 1.958 us stop of the default-chgtol run: the accepted steps had grown to 0.6 and 0.75 ns while clock_phases' delay1 crossed its 0.5 um sharpening stage (soft1_b from 1.21 to 0.68 V over the last three points) and the vcm2 bootstrap cell's release node rose from 0.46 to 0.81 V; the next step diverged, and ngdebug names vrefp, the first node that turns NaN | open: the slow delay ramp and the cell's release ramp meet at that edge, and a smaller charge tolerance only shortens the steps into it |
| A largest time step of 1 ns instead of 5 ns, with chgtol 1e-15, stopped conv128 at typical earlier, at 10.552 us (cycle 27), again 5.1 ns after a rising clk edge (signoff sim of 2026-12-21) | a cap on the step does not keep Newton from diverging at that edge | not kept |
| Trial outside CI: conv128 at typical and at slow_hot with chgtol 1e-16 (signoff sim of 2026-12-21) | - | both had run 70 CPU minutes without a stop when this record was written, well past cycles 67 and 82 where the 1e-15 runs stopped, with no figure yet; chgtol 1e-16 costs about 40% more iterations (3656 a cycle at typical), so conv128 would take about 66 minutes alone |
| With the 16 um2 comparator pair, conv_start at typical stopped at 3.130 us, 5.2 ns after a rising clk edge, so review R13 and R20 went unmeasured there; conv128 stopped at 35.943 us (typical), 28.133 us (slow_hot) and 8.597 us (fast_cold), 3.7 to 7.7 ns after a rising clk edge, and at 0.657 us at slow_cold, 71.5 ns after a falling one (.ci/run of 2026-12-22 on 867c70a) | the clk-edge stop of the rows above; a change anywhere in the circuit moves where it strikes | the conv decks take the quantizer bench's pacing source, which drives nothing and puts a time point every 0.5 ns from 2 to 12 ns after each clk edge. conv_start then ran at typical (2824 iterations a cycle, against 2580), slow_cold and fast_cold, with 0 decision errors. With the pattern restarting on the clk edge, where Vclk has its own corner, conv128 at fast_cold stopped right on a rising edge at 10.938 us; restarted 1.5 ns after the edge, conv128 converted at every corner: 45.98 ppm at typical, 16.63 at slow_hot, 20.73 at slow_cold and 15.19 at fast_cold, at 2809 to 3087 iterations a cycle (signoff sim of 2026-12-22, the same in the .ci/run of 2026-12-22 on 525c8a5). In that CI run conv_start at fast_cold, which had run through with the first pattern, stopped at 1.385 us, 18 ns after a falling clk edge (listed as review R24). The cause of the stop itself is still open (review R25) |

## First integrator

| failure | cause | fix |
|---|---|---|
| DC gain 55 dB | the NMOS cascodes reach gm/gds of only about 25 | common-source gain boosters on the folding nodes, 80 dB or more |
| Output common mode at 0.52 V | the CMFB refresh reference (ib) and the loads had different current densities | the loads are replicas of the reference diode, 0.598 V |
| Gain 67 dB at a 0.7 V output at slow_hot | the PMOS cascode went into triode | xmpcas widened from 1 to 1.6 um, 73.5 dB |
| Start-up common-mode error decayed only 5% a cycle | 55 fF refresh capacitors against about 1 pF on the CMFB node | refresh capacitors of 150 fF |
| The nb and pcas bias loop had a zero-current state at slow_cold | the loop could hold itself off | the pcas branch is fed from ib directly |
| The ota bench's operating point was arbitrary | the switched-capacitor CMFB node has no DC path | the bench drives the CMFB node through a large inductor from its charge-balance level |
| A DC-sweep derivative was too noisy at 80 dB | the input difference is a few uV | gain from small-signal runs at nine bias points |
| A current-source bias pulled ib to -0.9 V | the ideal sink forward-biased switch junctions | an NMOS mirror sink in the bench |
| The transient operating point failed with all phases low | floating plates and refresh capacitors | `.ic` on those nodes in the block benches |
| Slow gate drivers on the reference switches | tried to cut the sel-step peak, gained only 19 mV and delayed the plates | reverted |
| Shared reference rails (one phi2d-gated rail switch a side, sel choosing the rail in each unit) cut the DAC from 170 to 102 MOS but added +0.023 mV a cycle to v1 at typical and +0.063 mV at fast_cold (conv_start), about 80 to 220 ppm | the rails load the two sides differently, so the kick on the summing nodes when phi2 closes the top plates depends on the code (+36 uV after a d = 8 cycle in review_sel_step) | per-unit gating kept, now as a hand-written unit subcircuit; the DAC logic stays at 112 MOS |
| With the lean unit (a selector between vrefp and vrefn and a transmission gate a side, 12 MOS) review_sel_step still printed early_gate = 0, but only because it read its own ideal phi2d source | the bench drove every phase from a pulse source, so nothing could put a gate on before sel | the bench takes its phases from clock_phases on a clk, and sel steps 0.8 ns after the falling clk edge as the bridge does: early_gate 0 and 226.5 mV at typical with the gates below (238.9 mV with the old unit). With sel stepping 30 ns late instead, after phi2d has risen, it prints early_gate = 1 and 310.6 mV |
| conv_start at typical stopped with "timestep too small" at 0.788 us, in the supply ramp, 6.6 ns after a rising clk edge and 3 ns after phi2d fell (ngspice named vrefp). The old circuit stopped in the same deck at 4.693 us at typical and at 1.566 us at fast_cold | not proven. Gates of 0.5 um NMOS and 1 um PMOS, opening after the top plates, lifted the floating plates by 0.11 V (bottom plates to 1.01 V on a 0.945 V supply), and phi1e then brings every top plate back onto vcmi at once | equal 0.3 um NMOS and PMOS: their overlap charge cancels, and the vrefp side of a unit cancels its vrefn side on vcmi. conv_start then ran its 14 cycles at typical and at fast_cold |
| With the lean unit, conv_start's worst per-cycle integrator error was 0.037 mV at typical and -0.089 mV at fast_cold (reltol 1e-3, 0 decision errors), against 0.01 mV with the old unit. The same decks at reltol 1e-4 give +0.022 mV on every d = 6 cycle at typical and -0.06 mV on every d = 5 cycle at fast_cold, so the error follows the code and is not the solver's | not found. Between runs at reltol 1e-3 single steps move by up to 0.03 mV. The first suspect is the split of the top-plate switches' charge as phi2 falls: the bottom plates then still hang on their gates and selectors, whose resistance differs between a vrefp side (two PMOS) and a vrefn side (two NMOS), where the old unit had one strong switch. Gates of 0.3 um NMOS and 0.8 um PMOS, about equal in conductance, cut the d = 5 error at fast_cold from -0.06 to -0.017 mV (reltol 1e-4), which supports it, but conv_start at typical then stopped at 2.953 us as phi2d rose | open; the equal 0.3 um gates are kept |

## Adder

| failure | cause | fix |
|---|---|---|
| First-stage common mode at 0.14 V | replica current-source loads alone leave it undefined | a diode and a cross-coupled pair under the loads |
| Positive common-mode feedback | CMFB on the first-stage loads goes through two inverting stages | the CMFB drives the second-stage PMOS sources |
| DC gain 59 dB | simple loads, NMOS gds about 9.6 uS at 30 uA | cascodes in both stages on one shared gate, input pair at L = 1 um |
| Cascode bias first too high, then too low | first-stage cascode at 0.13 V VDS, then the driver in triode | a long bias diode, 0.28/4 um |
| Crossover only 4.5 MHz with noise coupling on | Cc of 386 fF | Cc of 186 fF |
| Phase margin 52 deg at slow_hot | the output cascode's pole | nulling resistor from 2.7 to about 10 kohm |
| Output common mode at 0.94 V in cycle 1 | 25 fF CMFB refresh capacitors need about 16 cycles | 55 fF refresh capacitors |
| 2.5 mV on Cfa after reset | the first stage's slow differential memory drove current into the phi2 output short | a first-stage equalizer switch on phi2 |
| q off by 67 mV at the strobe | the bootstrap cell discharged its boost capacitor while the gate was still high, which dragged the passed node | see the bootstrap entry below |
| review_adder_edges stopped with "timestep too small" at 2.356 us, at the phi1 edge of cycle 6, before the noise-coupling cycles | its phases and strobe were ideal sources with 0.5 ns edges, so phi1, phi1e and the bootstrap inputs switched in one instant | the bench takes every phase and the strobe from clock_phases on a clk source, as the converter does; its 13 cycles run, 0.559 mV at typical against 0.3 mV (R4 open) |

## Quantizer, bias and clock phases

| failure | cause | fix |
|---|---|---|
| -1 mV decided as positive | a NAND set-reset latch straight on the StrongARM loaded its two nodes unequally | buffer inverters, then a NOR set-reset latch |
| Comparator offset sigma 7 mV | the strong tail emptied the input drains before the latch resolved | weak tail 0.5/0.5 um and latch NMOS 2/1 um, 2.9 mV |
| Thresholds moved by 19 to 47 mV | kickback of eight comparators on qp/qn and the ladder taps | 5 kohm rppd and 100 fF at each comparator input, 2.4 mV |
| "timestep too small" at the next strobe after `alter` | stopping and resuming a transient | one short transient per bisection step |
| The set-reset latch started halfway at 0.56 V | symmetric latch with no defined start | `.nodeset` inside the comparator |
| vcmi dropped 25 mV at 2 uA | the follower had about 12 kohm output impedance at 5 uA | doubled current and width, about 6 kohm |
| Whole-converter runs stopped 8 to 10 ns after clock edges, and clock_phases alone cost 884 to 1311 iterations a cycle | its delays were rppd and cap_cmim ramps into inverter inputs, where one Newton attempt diverged | delays from long-channel inverters charging their own node, each followed by a 0.5 um and a 0.2 um stage, so no gate sees an RC ramp; 54 MOS instead of 70 |
| A long-channel gate driven straight from clock_b threw the small delay node past the rail at every edge, about 100 iterations an edge | the gate's channel charge on a node with no capacitance of its own | 13 fF of cap_cmim on that node |
| Current-starved stages into large capacitors cost 200 to 300 iterations an edge | slow linear ramps crossing the next threshold | moderate loads and long-channel inverters |
| 27 short stages cost more than 3 long ones | every stage is an event for the time step | few stages with L = 4 um |
| Phase lines came out with 1 to 2.3 ns edges at slow_hot | one sharpening stage per tap was not enough | a 0.2 um stage per tap, 0.8 ns or less on every line |
| The strobe glitched high after the clk rise | phi2d falls first, and the strobe was gated by phi1_b and phi2d_b only | clock_b as a third input of the strobe gate |
| The delays spread 2.8 times from fast_cold to slow_hot, not to slow_cold | mobility dominates at full gate drive | sizes centred on that spread; phi2d follows phi2 by 6.7 to 18.5 ns |
| Inside the converter the comparators decided one to two levels low (7 of 7 cycles in an 8-cycle run at typical) | the two-pair StrongARM scales its thresholds with the common mode of q against the taps (q at 0.51 to 0.58 V at the strobe, taps at 0.6 V), and the eight comparators kicked q and the taps | q and the opposite tap are sampled on capacitors ahead of one pair and the plates driven to the rails, so the pair sees the threshold difference at a fixed common mode; 0 decision errors at typical and slow_cold; the input filters and tap capacitors are gone |
| Plates switched from q to the tap at the strobe gave a 120 mV threshold error, every decision one way | at slow_cold the tap switches stayed at hundreds of kohm, and the pair's source drop pulled the floating gates through them unequally | plates move only during reset and go to a rail for the decision |
| Plate switches that opened before the gates left a 45 mV gate error | their channel charge was captured on the gates | the plate switches run on a delayed release |
| The lower-tap plate, switched by an NMOS alone, missed 0.5625 V by 25 mV (comparator 3 off by 13 mV) | neither device conducts well near 0.56 V at slow_cold | a transmission gate for refn |
| Thresholds shrank 3% at a q common mode of 0.6 V and 9% at 0.52 V | the plates slewed unequally while the tail was already on | a strong release driver; tail and latch reset moved to a later evaluate signal |
| All plates to vss left the gates at 0.49 V, a weak pair at slow_cold | the gate common mode follows the plates | tap plates go to vdd, about 0.85 V on the gates |
| The quantizer bench printed `decision = ...`, which the sign-off run reads as a figure | a `meas` prints its name and value | decisions read from a linearized vector |
| A threshold transient took 55 s | a 0.2 ns print step also caps the time step | `tran 1n 960n 0 5n`, about 30 s |
| The adder's phase margin fell to 41.9 deg with the new comparators on its outputs (strobe low, plates tracking q) | eight comparators put their q plates on the adder outputs | Cc from 186 to about 240 fF and the nulling resistor from 10 to 15 kohm: 50.8 to 62.4 deg over the four corners |
| The adder-driven threshold search (review_quantizer_adder) never finished a corner in an hour | ideal phase sources with simultaneous 0.5 ns edges and an ideal 10 uA bias | phases and strobe from clock_phases and ib from the bias cell; slow_cold then finished in about an hour and reads the negative thresholds 2.1 to 3.3 mV further out than the stand-in does (open, R13) |
| At every reset the comparators' plates come back from the rails: in a bench of the eight comparators on the adder stand-in, q's common mode falls by 58 mV at the strobe rise and the taps rise by 356 mV within a nanosecond at the reset, at typical, and conv128 at typical stops there (8.035 us). The 58 mV is the dip at the strobe rise, where a q plate's track and drop devices overlap for one inverter delay. At the reset itself q's common mode falls from 0.60 to 0.24 V behind the stand-in and by 212 to 308 mV behind the transistor adder (review of the corners work), six times more | the q plates (two units a side) return from vss and the tap plates from vdd, and the gates' return to vdd pushes the plates further; with about 1 pF a side on q, q gives back about 0.4 V a unit and each tap takes two plates from vdd | open; three designs tried (next rows), the third kept on the branch comparator-shorted-plates |
| Half the comparators with mirrored rails (q plates to vdd, tap plates to vss), so that q would take back from four plates on vdd what it gave to four on vss, decided by their held state: comparators 0 to 2 gave the same output 3 mV either side of their thresholds at slow_cold, and four mismatch samples put every negative threshold at the edge of the +/-24 mV search | their gates rose 0.1 to 0.3 V above vdd, where the input pair reaches triode before the latch regenerates, and the set devices' coupling of the held output then decides | not kept |
| Ordering the reset (gates back to vdd and latch reset while the plates sit on their rails, then the plate switches) took q's common mode down to 0.1 V in the same bench | with the gates already at vdd, a q plate on vss takes its whole 0.6 V from q; in the first order the gate's return pushed the plate back up, so q gave about a third | not kept |
| Shorted plate pairs with 2/4 um shorts moved the thresholds by 10 to 24 mV at a q common mode of 0.52 V (23.25 mV worst in four mismatch samples at slow_cold) | the q short at 0.52 V and the tap short at 0.6 V settled at different rates while the latch decided | 8/16 um q shorts and 4/8 um tap shorts settle before evaluate: 40 mismatch samples at slow_cold within 12.75 mV (17.25 mV with the rails), common-mode shifts under 1.5 mV, the four crossed corners within 5.25 mV, decision 4.7 ns after the strobe at slow_cold, q moving by -43 and +50 mV and the taps by 6 mV at the reset, adder margin 49.3 to 61.8 deg (1.5 deg less). In the 128-cycle runs (signoff sim of 2026-12-20) slow_hot converted at 44.34 ppm with 0 decision errors and 41.9 CPU s a cycle, but fast_cold stopped with timestep too small at 42.578 us, on a rising clk edge, and typical and slow_cold reached CI's 104-minute cut without a stop and without a figure (typical thus ran well past the 8.035 us stop of the rail design). Not on main for those two reasons: kept on the branch comparator-shorted-plates |
| The reset run behind the transistor adder (review_quantizer_reset, typical) on the rail comparator: q's common mode moved 97.9 mV at the strobe rise and 380.6 mV at the reset, a tap 391.5 mV, and the gates reached 1348 mV | plates driven to the rails for the decision and returned within a nanosecond, with the gates' return pushing them further | the q plate of gate_p is shorted to that of gate_n and the tap plates likewise, and the plates rejoin q only after the gates are back at vdd: 26.5 mV at the strobe rise, 6.2 mV at the reset, taps 33.7 mV, gates 1226 mV (same run) |
| Shorted plates alone leave one gate above vdd, by up to about 0.15 V at the outer thresholds | the shorts move no net charge, so the gates' common mode stays at vdd and one gate rises by its share of the difference | a kick capacitor on each gate, on a node that falls after the plates open and before the shorts, takes gates and plates down together by about 0.2 V |
| A 27 fF kick took gates and plates down by 0.5 V, the tail dragged them a further 0.3 V during the decision, and the plates reached -0.15 V | with the plates open and shorted only to each other, the gates' common mode holds only about 35 fF | 20 fF kick and a 45 fF load to vss on each gate: plates stay above 0.07 V (stand-in, slow_cold, q at -430 mV and 0.52 V common mode) |
| The gates rose to 1.37 V after the strobe fall | the latch reset and the pair's sources coming back through the pair pushed the gates while the park devices held them, and the kick came back within a nanosecond | weak reset devices (0.15/0.5 um) on a release that falls over several nanoseconds, 2 um park devices and a 0.15/1 um kick pull-up: 1.21 V (stand-in, typical) |
| q's common mode rose 40 mV at the strobe rise, and the floating gates with it | the PMOS q switches open about 0.2 ns before the NMOS ones, so their channel and overlap charge reaches q alone | 1 um switches of each type: 19 mV with the stand-in and 26.5 mV behind the adder at typical; the gates still reach 26 mV above vdd there (open) |
| With the tail and the shorts on one evaluate edge, the thresholds at slow_cold moved with q's common mode by up to 23 mV (two mismatch samples, pulled in at 0.52 V) | the q short and the tap short turn on at different evaluate levels, because their lower plates sit at different levels, and the latch integrated the transient between them | 8 and 6 um shorts and a 0.3/4 um tail, so the latch integrates only once the shorts have settled: the first eight mismatch samples at slow_cold within 6.75 to 15.75 mV, common-mode shifts of 3 mV or less; the decision now takes about 9.5 ns at slow_cold with 17.5 mV of overdrive (open against 5 ns) |
| A tail started with release, as the kick itself, with the latch held in reset until the shorts, took the gates down by only 0.1 V | with the pair's drains held at vdd its sources stop at gate - Vgs | not kept |
| phi2d fell with phi2 at every corner (-0.002 ns in review_clock at all four), so transmission gates on it would open with the top plates still on the summing nodes | phi2 and phi2d both fell straight from phi2_b | phi2d ends from a delay that reads phi2 itself (next rows) |
| An inverter reading phi2 ahead of the phi2d gate put phi2d only 0.14 ns behind phi2 at fast_cold and 0.34 ns at slow_hot | two gate delays | not kept |
| A low-threshold tap of the first delay (strong NMOS, weak PMOS) left phi2d_b rising only 0.9 ns before phi1 rose at fast_cold, and moved phi1 0.45 ns later at fast_cold and 0.9 ns at slow_hot | its gates loaded delay1, and its NMOS, just above threshold, discharged the next node slowly | not kept. A fourth delay, from phi2 itself (0.2/1.5 um PMOS charging its own node, then a 0.5 um and a 0.2 um stage) puts phi2d 1.2 ns (fast_cold) to 2.8 ns (slow_hot) behind phi2 and 2.3 to 5.1 ns ahead of phi1; phi2e and phi2e_b, which nothing used, are gone, so clock_phases has 60 MOS against 58 |
| The quantizer bench searched each threshold with q from a stand-in fitted to the adder's output impedance, and its forty samples at slow_cold gave 17.25 mV, 0.75 mV inside the limit; the transistor adder, checked against it at slow_cold only and outside CI, put the negative thresholds 2.1 to 3.3 mV further out | ngspice draws the kit's mismatch in the order of a deck's devices, so those forty samples were one draw of many, and the stand-in read the negative thresholds low | the bench drives the eight comparators from the transistor adder on one q, with the bias cell, both vcm bootstrap cells and the strobe from clock_phases, and prints each threshold's offset; benches/threshold_spread.py gives the rms of all 320 beside the worst. The stand-in and its two review benches are gone. |
| On a scratch bench of forty comparators at the +187.5 mV threshold, each its own mismatch draw, driven from ideal sources at slow_cold, the offset was 6.9 and 5.5 mV rms in two draws. With only one group of devices mismatched, the input pair gave 4.8 mV, the latch NMOS 4.0 mV, every other device together 1.8 mV and the capacitors alone 0.7 mV | q reaches the gates divided by about 2.5 (two q units against three units, the 20 fF kick, the 45 fF load and the pair's gates), so the pair's Vt mismatch of about 2 mV counts 2.5 times at q, and the latch NMOS conduct once the pair has gained only a few times | a 16 um2 pair (from 8) and 10 fF gate loads (from 45): 3.4 and 3.2 mV rms in two draws, a decision of 12 ns at slow_cold with 1 mV of overdrive (11 ns before) and the q plates no lower than 0 V after the decision with q at 430 mV |
| Trials on the same scratch bench, not kept: no gate loads (4.5 mV rms with the 8 um2 pair, 3.3 and 2.9 with 16 um2), 24 and 32 um2 pairs, 8 um2 latch NMOS (4/2 um, 3.0 mV with the 16 um2 pair and no loads) | without gate loads the tail dragged the q plates to -40 mV after the decision with q at 430 mV. The 4/2 um latch NMOS slowed the decision from 11 to 16 ns and left both latch nodes under 0.6 V for 2 to 5 ns, so both set devices of the hold conducted at once. A larger pair gains little, because its own gate capacitance divides q further | the 16 um2 pair, 2/1 um latch NMOS and 10 fF loads of the row above |
| A 42-cycle adder-driven search took 20 CPU minutes a sample at the project's reltol of 1e-4, about 800 for the forty samples. At 1e-3 with KLU, about half of that, most runs stopped with timestep too small, about 6 ns after a clk edge or about 20 ns after the falling edge as the comparators decided. With chgtol 1e-15 added, 3 of 12 runs still stopped, each 5.7 ns after a rising clk edge (signoff sim of 2026-12-21) | at the clk edges the conversions' open stop: the step grows to about 0.6 ns while clock_phases' first delay crosses its sharpening stage and a bootstrap cell's release node rises, and the next step diverges (ngspice names vrefp) | the search runs in one transient, the bisection done by behavioural sources (now four tests a comparator, 34 cycles, a 3 mV bracket), with reltol 1e-3, chgtol 1e-15 and KLU, and a source that drives nothing but puts a time point every 0.5 ns from 2 to 12 ns after each clk edge. The four decks that had stopped then ran through, and a sample's thresholds moved at most 0.06 mV against reltol 1e-4; with one sample a core a sample takes 6 to 7 minutes, and 8 at reltol 1e-4 (signoff sim of 2026-12-22). One run of the next 32 still stopped, right at a rising clk edge, so benches/quantizer.py runs a stopped sample once more at the project's reltol; in the .ci/run of 2026-12-22 on 867c70a 4 of the 40 samples stopped at 1e-3, 27 to 29 ns after a falling clk edge, and ran through at 1e-4. Open: the clk-edge stop itself (review R25) |
| In the adder-driven search 6 of the 31 samples that ran through left comparators undecided on one side, four of them in one sample | the mismatched adder puts its own offset on q, 19 to 20 mV in that sample, so the +/-21 mV window around the nominal command missed the thresholds | the commands are centred on the q that cycle 2 gives with no command (cycle 1's q is still settling from the operating point) |
| With the commands so centred, one sample of forty on the first comparator still left comparator 5 reading 0 at all four tests, the last at 127.3 mV, 14.8 mV above nominal (signoff sim of 2026-12-21, run again alone with more nodes saved) | the store took q through a 4 ns follower while the command already subtracted the stored value, so the adder closed a loop around it and it settled at about half the offset: -4.6 mV, where q sat 10.2 to 11.3 mV under every later command; the window then reached only 15 mV above nominal | the bench samples q into one node and moves it into the command only after that cycle's strobe |
| The first comparator (8/1 um pair, 45 fF gate loads) on this bench, first draw: 23 of the first 24 samples gave 5.83 mV rms over their 184 thresholds and a worst threshold of +15.95 mV (comparator 5 of sample 12), inside the 18 mV limit; sample 24 stopped with timestep too small at reltol 1e-3 and again at 1e-4 (signoff sim of 2026-12-22, cut there for time) | each deck draws its own samples (R28). At 5.8 mV rms the limit is about 3.1 sigma, so a set of forty misses with a probability near 40%, and this draw had not missed where it was cut | the bench has not yet been seen to miss the limit on the first comparator; a second draw on it is not run (signoff/pending). The 16 um2 pair gives 3.72 mV rms in CI's draw |
| In a deck with the kit devices in another order (the clock's kit buffer, clock_phases, the ladder, comparators 0 to 7, the kit logic loads, then the adder and its cells), ngspice seed 36 at slow_cold put comparator 4's threshold 18.55 mV below nominal after a 0 and 18.18 mV after a 1, against 18 mV (review_threshold_draw, signoff sim of 2026-12-22); CI's draw of forty had 11.03 mV worst | ngspice draws the mismatch in device order, so each deck holds its own forty samples. This one gives the 16 um2 pair Vt shifts of +3.34 and -3.16 mV, 4.7 sigma of their difference, and a mV on one pair gate moves the threshold 2.14 mV at q. The latch NMOS draws (+4.63 and -2.36 mV) add about 0.5 mV a mV, 3.6 mV in all. Sensitivities from a scratch bench of one comparator from ideal sources at slow_cold, a source in series with one gate | open. A 32/1 um pair (four fingers) and 4/1 um latch NMOS gave 14.85 mV after a 0 and 14.43 mV after a 1 on the same draw, 2.97 mV rms and 8.76 mV worst over the quantizer bench's forty samples, and unchanged adder margins, but conv128 at typical stopped with timestep too small at 21.307 us, 18 ns after a falling clk edge, while slow_hot, slow_cold and fast_cold converted at 17.65, 20.73 and 14.16 ppm (signoff sims of 2026-12-22). So the 16 um2 pair and 2/1 um latch NMOS stay, and the bench stays as review R29, listed in signoff/pending |
| Attempts on that draw, and what the scratch bench gave for them | a larger pair divides q further only a little, because it is nearly off while the plates share their charge: 2.14 at 16 um2, 2.22 at 32, 2.45 at 48 and 2.72 at 64 um2. The latch NMOS weigh more behind a larger pair, 0.51 to 0.58 and 0.74 mV a mV. After a 0 the threshold lies about 0.4 mV lower in q than after a 1, so each decision makes the opposite one slightly more likely | 32 um2 pair alone: 15.97 mV; 32 um2 pair with 4 um2 latch NMOS: 14.85 mV (the row above); 48 um2 pair with 4 um2 latch NMOS: 14.11 mV. The 32 um2 pair alone converted in conv128 at typical (44.95 ppm) and fast_cold (14.16 ppm), but is not yet run at slow_hot or slow_cold, on the quantizer bench or through CI (signoff sims of 2026-12-22). On the scratch bench a decision at 1 mV overdrive at slow_cold takes 12.9 ns with the 16 um2 pair, 15.5 ns with the 32 um2 pair and 17.5 ns with the 32 um2 pair and 4 um2 latch NMOS, and the two latch nodes are never below 0.6 V at once |

## Bootstrap

| failure | cause | fix |
|---|---|---|
| The passed node was dragged down at turn-off (vinp from 0.72 to 0.44 V, an adder summing node to -0.1 V) | Xbottom discharged the boost capacitor while the gate was still high, so Xlevel pulled the level node with it | a strong gate pull-down (Xguard, Xoff 4/0.13 um) and a weak bottom-plate release (Xbottom 0.3/0.5 um): the switch is off before the plate moves |
| With every edge checked (review_bootstrap), the bottom plate reaches -501 mV at fast_cold and -464 mV at slow_cold, and a device pair sees 1699 and 1515 mV | at turn-on the gate draws its charge from the boost capacitor before Xlevel conducts, at turn-off Xguard pulls the gate down while Xtop still joins it to the capacitor, and a vdd-gated cascode sees level plus a threshold | open (first attempt: a latch floating between the plates, flipped through a small capacitor, overshot its control node by 1.6 to 1.9 V) |
| Second attempt: gate discharged through a top-gated guard over a vdd-gated cascode into the phase line, a bottom-plate capacitor and a 6 um top-plate charger gave 1322 and 1091 mV and a bottom plate of 0 and -7 mV in review_bootstrap, but clamped phi1 at 0.16 V inside the converter | the discharge and precharge path runs into the phase line, and with the bottom plate still grounded it shorts the phase driver of clock_phases, which review_bootstrap stands in for with a 200 ohm source | reverted to the first cell; the bench must drive the phase from the clock_phases driver before a third attempt |
| review_bootstrap drove its three cells from a 200 ohm source with 1 ns edges, which hid the second attempt's clamp of phi1 | a quiet stand-in for the phase driver | the bench takes phi1 from clock_phases; the first cell then gives -504 and -483 mV on the bottom plate and 1730 and 1557 mV of pair stress at fast_cold and slow_cold (was -501, -464, 1699 and 1515 mV) |
| review_bootstrap gave one bottom-plate figure for both edges, so a fix at one edge could hide the other | one window over every edge | it prints vmin_bottom_on_mv and vmin_bottom_off_mv from the clk-high and clk-low half-cycles (three turn-on and two turn-off edges); the first cell gives -504 and -417 mV at fast_cold, -483 and -382 mV at slow_cold |
| Third design, first try: a 13 fF kick from guard onto a separate node gating Xhold and Xtrack, tied to the gate through a 0.5/60 um rppd, moved that node by only 0.6 of the swing, and at turn-off gate, top and bottom plate fell together (bottom plate -0.45 V at slow_cold) | guard's fall both kicks the node and starts the gate discharge, so the discharge wins, and the node's own 8 fF and the resistor take part of the kick | the kick goes from the cell's own phase_b straight onto Xtop's control node, a gate ahead of guard |
| With Xguard gated from control and guard lifted until the slow release, a 0.3 V level at slow_cold never turned off (gate at 1.2 V through the off phase), and with Xtrack gated from the phase the operating point failed | at low levels the gate is only 0.15 V above vdd, so nothing empties it before Xtrack restores the latch, and then Xguard has only the level on its gate | Xguard stays on vdd, so it empties the gate whenever guard is low |
| The bottom plate reached -132 mV at turn-on at fast_cold with a 2 um Xtop and a 0.6 um Xbottom | the transfer took about 100 ps, far more current than Xbottom can sink | Xtop and Xbottom 1 um: -57 mV |
| With the release at half supply 1.0 ns after guard at slow_hot (0.15/0.5 um into 24 fF), conv_start at fast_cold stopped at 611.5 ns, in the supply ramp, 25 ns after a falling clk edge; with 6.7 ns (0.15/2 um into 53 fF) it ran through | not found: at the last accepted points clock_phases' delay3 crosses its sharpening stage (the strobe's fall) and the integrator OTA's fold1 falls, while the phi1 cells recharge their top plates at a 0.8 V supply | release 0.15/1 um into 24 fF (1.8 ns at slow_hot), with which conv_start at fast_cold runs through |
| Pair stress stays at 1604 mV (fast_cold) and 1572 mV (slow_cold): Xguard drain-source for about 100 ps at turn-off at a 0.9 V level, and control to gate at the same edge | a vdd-gated guard conducts only once its source is a threshold below vdd, while the gate starts from the level plus the boost (1.9 V at slow_cold), and top and control stay boosted while the gate is emptied. Every edge also gives about 1.10 V at slow_cold, because phi1 from clock_phases overshoots to 1.10 V | open (a 0.5 um Xoff gives 1475 and 1468 mV but doubles the turn-off to 0.69 ns at slow_cold) |
| review_adder_edges at typical gives a held-q error of 0.93 mV (cycle 9, with noise coupling on), against 0.56 mV with the first cell; the nc=0 cycles move from +0.13..+0.22 to -0.24..-0.44 mV | the turn-off kick reaches the passed node while the switch is still on, partly through Xtrack into the bottom plate: halving Xtrack gives 0.83 mV and a 0.15/1 um Xtrack 0.75 mV (but 1723 mV of pair stress at fast_cold), a slower gate discharge (Xoff and Xguard 2 um) 1.00 mV | open |
| Inside the converter the trailing-release cell drags the levels it passes at turn-on: v1's common mode fell from 0.59 to 0.05 V within 2 ns of phi1 rising with the first sizing, the integrator's summing nodes went to -0.29 V, and conv_start at typical gave 0.48 mV of integrator error a cycle, because the summing nodes' junctions conducted; with the final sizing v1's common mode still falls to 0.25 V (conv_start at typical, 2026-12-21), against 0.54 V with the first cell | Xbottom (1/0.13 um) holds the bottom plate on vss for about a nanosecond while Xlevel already conducts, so the two v1 cells short the integrator outputs towards vss through Xlevel and Xbottom; review_bootstrap feeds its levels through 100 ohm and 10 pF and cannot see it | open. A weak Xbottom (0.3/0.5 um) cut the dip to 118 mV but let the bottom plate reach -128 mV at fast_cold, and left the integrator error at 0.022 mV, so that error is the DAC unit's (First integrator). 0.5/0.13 um stopped conv_start at typical at 3.911 us even with chgtol 1e-15 |

# Chexel

Chexel is a linear-exponential incremental sigma-delta ADC for the housekeeping channel of a
power-management chip, on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to 105 C). It converts a
+/-0.6 V differential input against a bench reference in 256 cycles (10 kS/s) or 128 cycles
(20 kS/s) of a 2.56 MHz clock, and gives a signed 22-bit code. For most of a conversion it is a
first-order incremental loop. In the last ten cycles the adder feeds the previous quantization error
back with a gain of two (noise coupling), which turns the loop into an exponential accumulator.

```
            vrefp vrefn                                   ladder_top ladder_bottom
               |    |                                            |      |
 vinp  --+--[integrator_dac]--[integrator_ota]--v1--+      [ladder: 8 thresholds]
 vinn  --+      8+8 units, Cf 17    folded cascode   |            |
         |      bottom-plate, DWA                    v            v
         +----------------------------------->[adder_network + adder_ota]--q-->[8 comparators]--therm[7:0]
                 Cff1 u/2, Cff2 v1/(2 a1), holding 2q[n-1], NC DAC d[n-1]          |
                                                                                    v
 clk --[clock_phases]-- phi1 phi1e strobe phi2 phi2d                [chexel_control (SystemVerilog)]
 [bias]-- ib_integrator ib_adder vcmi       [bootstrap cells on mid-rail switches]   reset nc_enable ping
                                                                                      sel[7:0] code done
```

The blocks are hand-written SPICE subcircuits in `cells/`, one leaf a file (ports in
doc/blocks.md). The conversion control is `rtl/chexel_control.sv`, run against the transistors in
ngspice through d_cosim and Verilator. The plan's review and the tests that cover it are in
doc/design_review.rst, and design failures met on the way in doc/design_notes.md.

## Results

Unless a row says otherwise, each figure comes from `signoff run signoff/chexel.toml` in a run of
`.ci/run` of 2026-12-22 on a clean clone of commit 563b17c (60 minutes wall time and 398 CPU
minutes on 8 cores, with conv256 cut at 30 minutes); later commits change only documents. That
run's `make review` missed only figures listed in `signoff/pending`. The
converter rows are simulated on the schematic with estimated wire loads. Rows that are not met or
not built are listed with their reasons in `signoff/pending`.

| row | limit | typical | slow_hot | slow_cold | fast_cold | source |
|---|---|---|---|---|---|---|
| ota_gain (dB) | >= 66 | 81.5 | 73.2 | 81.6 | 84.1 | schematic, bias cell; the same on the extracted core |
| ota_phase_margin_sampling (deg) | >= 60 | 76.6 | 76.4 | 77.3 | 76.5 | schematic, bias cell |
| ota_phase_margin_integrating (deg) | >= 60 | 86.5 | 89.3 | 91.1 | 84.4 | schematic, bias cell |
| ota_cmfb_phase_margin (deg) | >= 45 | 78.8 | 79.8 | 80.1 | 78.5 | schematic, bias cell |
| adder_phase_margin (deg) | >= 45 | 53.4 | 55.4 | 72.0 | 51.0 | schematic, quantizer as load |
| adder_cmfb_phase_margin (deg) | >= 45 | 111.2 | 112.2 | 115.7 | 110.1 | schematic, quantizer as load |
| input_noise at 105 C (uVrms, estimate) | <= 30 | 20.1 | 19.9 | 19.9 | 20.6 | schematic, .noise |
| bias_startup (us) | <= 20 | 0.05 | 0.05 | 0.04 | 0.04 | schematic, held core and ramps |
| comparator_thresholds (mV, 40 samples) | <= 18 | | | 11.03 (3.72 rms) | | schematic, transistor adder |
| dc_error_128 (ppm of full scale) | <= 200 | 45.98 | 16.63 | 20.73 | 15.19 | schematic |
| dc_error_256 (ppm of full scale) | <= 100 | cut at 30 minutes | | | | schematic (pending) |
| analog_power (uW) | <= 650 | no figure (conv256 cut); 267.6 in conv128 | | | | schematic (pending) |
| model, logic and flow rows | | not built | | | | pending |

The drawn core holds the first OTA's gain: integrator_ota, integrator_dac and bias are drawn by
`layout/core.py`, DRC clean and LVS matched, and the ota bench on their extracted netlists gives
81.5, 73.2, 81.6 and 84.1 dB at typical, slow_hot, slow_cold and fast_cold
(`signoff run signoff/chexel_core.toml`, SIGNOFF PASS in the same run). The drawn integrator_dac
gives the converter an offset that fails dc_error_256 and dc_error_128; the table's conversions
run on the schematic. The extracted
integrator_dac fails both rows on its own: with no input and a balanced code its integrator
drifts every cycle, because the drawn array couples phi2, reset, the bottom plates and the
outputs unequally onto the two top plates and summing nodes. The DAC is redrawn for the
lean unit (38890 um2 against 41251). The DAC and Cf units
form one common-centroid array in a ring of dummies (doc/integrator_dac_layout.png), and the OTA's
input pair is a cross-coupled quad (doc/integrator_ota_layout.png). The planted fault
`tests/faults/missing_via.patch` leaves out one via between the array and a bottom-plate switch and
fails LVS. The conversions still run on the schematic, because the extracted core needs its own
four 128-cycle runs before the sign-off configuration takes it.

Each comparator samples q and the opposite tap on capacitors while the strobe is low. For the
decision it shorts the q plates of its two gates together and the tap plates likewise, so the pair
sees the threshold difference whatever the common modes, and no plate goes to a rail. At the reset
the gates return to vdd before the plates rejoin q and the taps, so q and the taps get back what
they gave. Behind the transistor adder at typical q now moves 24.8 mV at the strobe rise and 6.3 mV
at the reset, and the taps 34.3 mV, where the rail comparator moved them by 97.9, 380.6 and
391.5 mV (review_quantizer_reset, signoff sim of 2026-12-21). The gates still rise 29 to 33 mV
above vdd at the strobe rise (review R23, open).

q reaches each comparator's gates divided by about 2.5, so the input pair's Vt mismatch dominates the
threshold spread. The pair is 16 um2 a side and each gate carries only a 10 fF load, which brought
the offset from 6.9 and 5.5 mV rms to 3.4 and 3.2 mV rms in two draws of a scratch bench of forty
comparators at slow_cold (doc/design_notes.md). The quantizer bench searches the thresholds with
the transistor adder driving all eight comparators on one q, and `.ci/run` prints the rms offset of
the 320 thresholds of its forty samples beside the worst (`benches/threshold_spread.py`): 3.72 mV rms
and 11.03 mV worst in CI's draw. The first 26 samples of the second draw (`make quantizer-draw`,
signoff sim of 2026-12-22, cut there for time) give 3.74 mV rms and 10.93 mV worst. ngspice draws the
mismatch in device order, so another deck holds other samples. In review_threshold_draw's order
(the clock buffer, clock_phases and the quantizer ahead of the adder) comparator 4 of seed 36 lies
18.55 mV from nominal after a 0 and 18.18 mV after a 1 (review R29, open in `signoff/pending`). On the same bench
the first comparator gave 5.83 mV rms and 15.95 mV worst over 23 of the first 24 samples of CI's
draw, and the 24th stopped at both reltols; the bench has not yet been seen to miss the limit on it
(`signoff/pending`).

Each bootstrap cell now makes its own trailing complement and holds the boost capacitor's bottom
plate through both edges: -57 and -30 mV at fast_cold and slow_cold, where the first cell let it
float to -504 and -483 mV. A device pair still sees about 1.6 V for 100 ps at turn-off (review R17,
open), and the held q error at phi1e rose from 0.56 to 0.93 mV (R4, open). Each DAC unit is a
selector between vrefp and vrefn and a transmission gate a side, 12 MOS against 20, and phi2d now
ends 1.2 to 2.8 ns after phi2, so the gates open after the top plates. The noise-coupling units take
the comparators' second outputs. The converter has 859 MOS against 907.

With the default charge tolerance the converter stops 3.7 to 5.4 ns after a rising clk edge at
typical and fast_cold, so the conv decks use chgtol 1e-15. Even so, every conversion of the .ci/run
of 2026-12-21 on fa62d92 stopped with "timestep too small" 3.7 to 8.1 ns after a rising clk edge. In
the one stop read node by node the solver's step had grown to 0.75 ns while the clock generator's
first delay crossed its sharpening stage and a bootstrap cell's release node was still rising
(doc/design_notes.md). The conv decks now hold a source that drives nothing and puts a time point
every 0.5 ns from 2 to 12 ns after each clk edge, and conv128 converts at every corner. That costs
2824 Newton iterations a cycle at typical in conv_start, 2.43 M device evaluations against the
1.3 M budget and about 18 CPU seconds a cycle (signoff sim of 2026-12-22), against 2580
iterations without the time points, and 3770 iterations, 3.4 M and 39 s on the previous circuit. The
stop itself is not cured (review R25). The per-cycle integrator error is 0.021 mV at typical and
0.035 mV at fast_cold against 0.01 mV (review R14 and R26, open).

`.ci/run` asks for seven cores and stops at once on a machine with fewer. That count comes from a
run of 2026-12-22 whose simulations summed to 711 CPU minutes, with conv256 running 90 minutes.
With conv256 cut at 30 minutes, the run on 563b17c summed 398 CPU minutes and took 60 minutes on
8 cores, so the count is not yet set again from it. The four
conversions of conv128 now run all their cycles, about 45 minutes each beside the rest of CI, and
the forty quantizer samples drive q from the transistor adder at 7 to 9 CPU minutes each, and 8 more
for one that stops and runs again.

The crossed corners (`make crossed`, signoff sim of 2026-12-21, run on the first comparator with
the quantizer bench's adder stand-in) hold every block row they carry: first OTA 69.9 to 81.8 dB and at least 74.2 deg, adder margin 50.9 to 55.6 deg,
start-up under 0.05 us, noise 15.8 to 19.8 uV, nominal thresholds within 12.75 mV, clock
non-overlap at least 3.8 ns and the DAC transmission gates opening 1.4 to 2.1 ns after phi2. The
outermost threshold moves most at ss with a high supply (12.75 mV without mismatch), the adder's DC
gain falls to 63 dB at ff, 1.08 V and 105 C (no locked row, the plan aims at 70 dB), and the
bootstrap pair stress is worst at ss, 1.32 V and -40 C (1661 mV, 1758 mV with the first cell).

## Running

The project needs the tools of the chip machine image: ngspice 45 with d_cosim, Verilator, Icarus
Verilog, Python 3, the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the sign-off command of this
workplace, which simulates every bench at every corner and holds each figure to the specification.
Only `SIGNOFF PASS` on its last line is signed off. `SIGNOFF OPEN` means every failing item is listed
in `signoff/pending` with its reason.

```
make          # build the control library and the drawn core, then the whole sign-off run (signoff run signoff/chexel.toml)
make test     # product tests: decimator, DWA, reset pulses, measurement code
make layout   # the drawn core into build/gds (KLayout's Python module, $PYTHON_EXE)
```

`signoff run signoff/chexel_core.toml` checks the drawn core (DRC, LVS, extraction and the OTA's
gain on the extracted netlists), and `make layout-png` redraws its pictures in doc/.

`make review` runs the benches that cover the design review and are not sign-off rows, and fails on
a miss that `signoff/pending` does not list. `bash .ci/run` does all of it the way CI does, and prints
the number of cores, the summed CPU time of every simulation, the spread of the comparator
thresholds over the forty quantizer samples and the wall time. It stops at once on a machine with
fewer than the seven cores it needs.

Some runs do not fit in CI's two hours and are make targets whose results are recorded here:

| target | what it runs | CPU time |
|---|---|---|
| `make count` | the 8-cycle conversion at typical, slow_cold and fast_cold, for the solver cost a cycle | about 10 min a corner |
| `make conv256` | the whole 256-cycle conversion at typical, without CI's cut | about 80 min; not yet run with the clk-edge time points (it stopped at 14.458 us without them) |
| `make quantizer-draw` | the quantizer bench's forty samples at slow_cold from a second draw of the mismatch | about 340 min |
| `make crossed` | the block benches at four crossed corners (benches/crossed.toml) | about 40 min before the quantizer bench took the transistor adder, which adds about 7 min a corner |

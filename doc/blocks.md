# Chexel blocks and ports

Every leaf is one file `cells/NAME.spice` holding one `.subckt NAME` with the ports below, in this order.
Parents (`cells/integrator.spice`, `cells/adder.spice`, `cells/quantizer.spice`, `cells/modulator.spice`)
only place leaves and carry estimated wire loads (plain capacitors of a few fF to vss on long nets).

## Levels and conventions

| net | level | source |
|---|---|---|
| vdd, vss | 1.08 to 1.32 V, 0 V | bench |
| vrefp, vrefn | 0.9 V, 0.3 V | bench, 10 ohm and 1 nF per pin |
| ladder_top, ladder_bottom | 0.9 V, 0.3 V | bench, own 10 ohm and 1 nF per pin |
| vcm | 0.6 V | bench, 10 ohm and 1 nF |
| vinp, vinn | vcm +/- u/2 | bench, 100 ohm per pin; each pin samples 1 pF in every phi1, so a source that cannot settle that within phi1 needs a capacitor at the pin |
| vcmi | about 0.25 V | bias block, decoupled on chip |
| ib_integrator, ib_adder | 10 uA sunk by the bias block | the receiving OTA supplies it through its own diode-connected PMOS from vdd |
| digital (phases, reset, nc_enable, ping, sel, therm) | 0 or vdd | clock_phases, control logic through bridges, comparators |

Differential quantities are in input scale. The DAC step is 150 mV differential, and the quantizer
resolves q = y/2 (thresholds at +/-37.5, +/-112.5, +/-187.5 and +/-262.5 mV differential).
Comparator k (0 to 7) has the k-th threshold from the bottom, so therm0 is set above -262.5 mV and
therm7 above +262.5 mV. d is the number of therm bits set.

Every bridge output from the control logic drives a transistor gate inside the receiving leaf
(buffer it with an inverter), never a switch or capacitor directly.

## Phases

clock_phases makes every phase from `clk` (2.56 MHz, 50% duty, high first). Times are nominal
and follow the clock edges.

| phase | rises | falls | use |
|---|---|---|---|
| phi1 | after clk rises, once phi2 is low | just after clk falls | input sampled on Cs, adder sums, holding capacitor tracks q |
| phi1e | with phi1 | at clk fall, first | top plates, Cff1, Cff2, holding capacitor and noise-coupling DAC open |
| strobe | at least 2 ns after phi1e falls | 3 to 8 ns after phi2d rises, early in phi2 | comparators decide on its rising edge; while it is low their plates track q and the taps |
| phi2 | at least 3 ns after phi1 falls | at clk rise | integration |
| phi2d | 9 to 24 ns after phi2 | 1.2 to 2.8 ns after phi2, at least 2 ns before phi1 rises | DAC transmission gates, bottom plates to the references (after sel is final, and off only once the top plates are open) |

Each phase has its complement (`_b`). The ports late5 and late3 bring out the two inputs of the
phi2d gate (phi2d is high while both are low) for benches to probe; nothing in the macro loads them.

## Leaves

| leaf | ports |
|---|---|
| bias | vdd vss ib_integrator ib_adder vcmi (the StrongARM comparators take no bias current, so there is no ib_quantizer) |
| clock_phases | vdd vss clk phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2d phi2d_b late5 late3 strobe strobe_b |
| bootstrap | vdd vss phase level gate |
| integrator_ota | vdd vss inp inn outp outn ib vcm g_cm1 g_cm2 (the CMFB switches take their gates from bootstrap cells, so the OTA has no phase ports) |
| integrator_dac | vdd vss vinp vinn vrefp vrefn vcmi sump sumn outp outn phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2d phi2d_b reset g_inp g_inn g_reset sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 |
| adder_ota | vdd vss inp inn outp outn ib vcm phi1 phi1_b phi2 phi2_b g_cm1 g_cm2 |
| adder_network | see cells/adder_network.spice |
| comparator | vdd vss inp inn refp refn strobe outp outn |
| ladder | ladder_top ladder_bottom vss t1p t2p t3p t4p t1n t2n t3n t4n |

The `g_*` ports are gates from bootstrap cells, placed by the parent. A bootstrap cell drives
`gate` to about level + vdd while `phase` is high and to vss while it is low, and recharges its
boost capacitor while off. `level` is the node that the switches pass (their source side).
Switches to one node in one phase share one bootstrap cell: the two vcm cells (phi1 and phi2)
sit in the modulator and drive both the integrator's CMFB and the adder's vcm switches.

The DWA pointer moves on the falling clk edge, so sel changes at that edge and again when the
comparators latch the new code at the strobe, both while phi2d is low. reset rises with clk in
the cycles it covers and falls on the falling edge.

## Parents

| parent | ports |
|---|---|
| integrator | vdd vss vinp vinn vrefp vrefn vcm vcmi ib phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2d phi2d_b reset sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 outp outn g_cm1 g_cm2 |
| adder | vdd vss vinp vinn v1p v1n vrefp vrefn vcm ib phi1 phi1_b phi1e phi1e_b phi2 phi2_b nc_enable ping therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 qp qn g_vcm1 g_vcm2 |
| quantizer | vdd vss qp qn ladder_top ladder_bottom strobe therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 |
| modulator | vdd vss clk vinp vinn vrefp vrefn vcm ladder_top ladder_bottom reset nc_enable ping sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 |

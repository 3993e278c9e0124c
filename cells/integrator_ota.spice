* first-integrator OTA: folded cascode, PMOS input, switched-capacitor CMFB
.subckt integrator_ota vdd vss inp inn outp outn ib vcm g_cm1 g_cm2

* reference diode with its cascode, 10 uA from ib
* 40/2 and 40/1 at 10 uA: same density and VDS as the loads at 5 uA, so cmfb = ib
* gives the load current the folding branch needs
xmb1 pd ib vdd vdd sg13_lv_pmos w=40u l=2u ng=4
xmb2 ib pcas pd vdd sg13_lv_pmos w=40u l=1u ng=4

* sink bias, 10 uA
* 15.6/4 against the sinks' 40/4: 25.6 uA per sink; the diode sits about 80 mV
* above the folding node, which the CMFB absorbs
xma1 na ib vdd vdd sg13_lv_pmos w=40u l=2u ng=4
xma0 nb pcas na vdd sg13_lv_pmos w=40u l=1u ng=4
xma3 nb nb vss vss sg13_lv_nmos w=15.6u l=4u ng=2

* PMOS cascode bias, set by xmpcas alone
* xmpcas 1.6/1 at 6 uA splits the 0.38 V above a 0.7 V output between load and
* cascode so that both hold at slow_cold and slow_hot.
* The branch is fed from ib and not from nb, because nb needs pcas and that loop
* has a zero-current state at slow_cold.
xmc1 nc ib vdd vdd sg13_lv_pmos w=10u l=2u
xmc2 nc nc vss vss sg13_lv_nmos w=4u l=4u
xmd1 pcas nc vss vss sg13_lv_nmos w=8u l=4u
xmpcas pcas pcas vdd vdd sg13_lv_pmos w=1.6u l=1u

* tail and input pair
* tail 160/2, 40 uA, VDSAT 0.12 V with 0.13 V to spare at slow_cold
* pair 40/2 (80 um2) for a flicker density near 5 uV/rtHz at 1 Hz, gm 230 uS;
* bulk tied to the tail to keep the tail in saturation at 1.08 V
xmtail tail ib vdd vdd sg13_lv_pmos w=160u l=2u ng=16
xmin1 fold1 inp tail tail sg13_lv_pmos w=40u l=2u ng=4
xmin2 fold2 inn tail tail sg13_lv_pmos w=40u l=2u ng=4

* folding sinks, 40/4 (160 um2) at 25.6 uA for low flicker
xmsink1 fold1 nb vss vss sg13_lv_nmos w=40u l=4u ng=5
xmsink2 fold2 nb vss vss sg13_lv_nmos w=40u l=4u ng=5

* boosted NMOS cascodes, 5 uA
* The NMOS cascodes alone reach only about gm/gds = 25 here, so each gate is driven
* by a common-source booster on its folding node (about 30x more output resistance).
* The booster also sets the folding node to its own VGS at 2.5 uA: 0.26 V typical,
* 0.34 V at slow_cold.
xmcn1 outn gb1 fold1 vss sg13_lv_nmos w=8u l=1u
xmcn2 outp gb2 fold2 vss sg13_lv_nmos w=8u l=1u
xmb1n gb1 fold1 vss vss sg13_lv_nmos w=5u l=2u
xmb2n gb2 fold2 vss vss sg13_lv_nmos w=5u l=2u
xml1 gb1 ib vdd vdd sg13_lv_pmos w=10u l=2u
xml2 gb2 ib vdd vdd sg13_lv_pmos w=10u l=2u

* PMOS loads under CMFB control and their cascodes, 20/2 and 20/1 at 5 uA
xmtop1 top1 cmfb vdd vdd sg13_lv_pmos w=20u l=2u ng=2
xmtop2 top2 cmfb vdd vdd sg13_lv_pmos w=20u l=2u ng=2
xmcp1 outn pcas top1 vdd sg13_lv_pmos w=20u l=1u ng=2
xmcp2 outp pcas top2 vdd sg13_lv_pmos w=20u l=1u ng=2

* CMFB sense capacitors, 150 fF
xcc1 outp cmfb cap_cmim w=10u l=10u
xcc2 outn cmfb cap_cmim w=10u l=10u

* CMFB refresh, 150 fF: vcm and ib in phi1, outputs and cmfb in phi2
* In steady state cmfb - ib equals the output common mode less vcm. The refresh
* capacitors match the sense ones so that a start-up error decays by about a
* quarter every cycle against the loads' gate capacitance.
xcr1 ra1 rb1 cap_cmim w=10u l=10u
xcr2 ra2 rb2 cap_cmim w=10u l=10u
xsa1 ra1 g_cm1 vcm vss sg13_lv_nmos w=1u l=0.13u
xsa2 ra2 g_cm1 vcm vss sg13_lv_nmos w=1u l=0.13u
xsb1 rb1 g_cm1 ib vss sg13_lv_nmos w=1u l=0.13u
xsb2 rb2 g_cm1 ib vss sg13_lv_nmos w=1u l=0.13u
xsc1 ra1 g_cm2 outp vss sg13_lv_nmos w=1u l=0.13u
xsc2 ra2 g_cm2 outn vss sg13_lv_nmos w=1u l=0.13u
xsd1 rb1 g_cm2 cmfb vss sg13_lv_nmos w=1u l=0.13u
xsd2 rb2 g_cm2 cmfb vss sg13_lv_nmos w=1u l=0.13u
.ends integrator_ota

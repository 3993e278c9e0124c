* first integrator: OTA, capacitor array and DAC, gate boosters
.subckt integrator vdd vss vinp vinn vrefp vrefn vcm vcmi ib phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2d phi2d_b
+ reset sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 outp outn g_cm1 g_cm2

* the summing nodes cross here: sump feeds the OTA's inn, so v1 rises with u
xota vdd vss sumn sump outp outn ib vcm g_cm1 g_cm2 integrator_ota
xdac vdd vss vinp vinn vrefp vrefn vcmi sump sumn outp outn phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2d phi2d_b
+ reset g_inp g_inn g_reset sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 integrator_dac

* gate boosters (the vcm cells are shared with the adder and placed in the modulator)
xboot_inp vdd vss phi1 vinp g_inp bootstrap
xboot_inn vdd vss phi1 vinn g_inn bootstrap
xboot_reset vdd vss reset outp g_reset bootstrap

* wire loads
cw_sump sump vss 5f
cw_sumn sumn vss 5f
cw_outp outp vss 10f
cw_outn outn vss 10f
cw_ginp g_inp vss 5f
cw_ginn g_inn vss 5f
.ends integrator

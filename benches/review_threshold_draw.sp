Chexel quantizer: comparator 4 of one mismatch draw, its threshold after a 0 and after a 1

* The kit's mismatch is drawn in the order of the devices in the deck, so the instance order
* below is part of the case: the clock buffer, clock_phases, the quantizer's own lines (ladder,
* comparators 0 to 7), the logic loads, then the adder and its cells. With ngspice seed 36 at
* slow_cold this draw gives comparator 4 an input pair 6.5 mV apart (benches/review_threshold_draw.py).

.include $ROOT/cells/adder.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies and references, 10 ohm and 1 nF a pin
Vdd vdd 0 {vdd}
Vvrefp_source vrefp_source 0 {vrefp}
Rvrefp vrefp_source vrefp 10
Cvrefp vrefp 0 1n
Vvrefn_source vrefn_source 0 {vrefn}
Rvrefn vrefn_source vrefn 10
Cvrefn vrefn 0 1n
Vvcm_source vcm_source 0 {vcm}
Rvcm vcm_source vcm 10
Cvcm vcm 0 1n
Vladder_top_source ladder_top_source 0 {vrefp}
Rladder_top ladder_top_source ladder_top 10
Cladder_top ladder_top 0 1n
Vladder_bottom_source ladder_bottom_source 0 {vrefn}
Rladder_bottom ladder_bottom_source ladder_bottom 10
Cladder_bottom ladder_bottom 0 1n

* 2.56 MHz clock with 0.5 ns edges through a kit buffer. clk starts low, so the operating point
* is taken in phi2 and cycle 1 has the first strobe.
.param period=390.625n
Vclk clk_source 0 pulse(0 {vdd} {period - 6.5n} 0.5n 0.5n {period/2 - 0.5n} {period})
Xclock_buffer clk clk_source vdd 0 sg13g2_buf_4
Xphases vdd 0 clk phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2d phi2d_b phi2d_end phi2d_start_b strobe
+ strobe_b clock_phases

* the quantizer's own lines
Xladder ladder_top ladder_bottom 0 t1p t2p t3p t4p t1n t2n t3n t4n ladder
Xcomparator0 vdd 0 qn qp t4p t4n strobe therm0_b therm0 comparator
Xcomparator1 vdd 0 qn qp t3p t3n strobe therm1_b therm1 comparator
Xcomparator2 vdd 0 qn qp t2p t2n strobe therm2_b therm2 comparator
Xcomparator3 vdd 0 qn qp t1p t1n strobe therm3_b therm3 comparator
Xcomparator4 vdd 0 qp qn t1p t1n strobe therm4 therm4_b comparator
Xcomparator5 vdd 0 qp qn t2p t2n strobe therm5 therm5_b comparator
Xcomparator6 vdd 0 qp qn t3p t3n strobe therm6 therm6_b comparator
Xcomparator7 vdd 0 qp qn t4p t4n strobe therm7 therm7_b comparator
Cwire_qp qp 0 28f
Cwire_qn qn 0 28f
Cwire_strobe strobe 0 20f
Cwire_t1p t1p 0 5f
Cwire_t2p t2p 0 5f
Cwire_t3p t3p 0 5f
Cwire_t4p t4p 0 5f
Cwire_t1n t1n 0 5f
Cwire_t2n t2n 0 5f
Cwire_t3n t3n 0 5f
Cwire_t4n t4n 0 5f

* logic loads: a kit buffer on each therm, a kit inverter and 5 fF on each therm_b beside the
* adder's noise-coupling units
Xlogic0 logic0 therm0 vdd 0 sg13g2_buf_1
Xlogic1 logic1 therm1 vdd 0 sg13g2_buf_1
Xlogic2 logic2 therm2 vdd 0 sg13g2_buf_1
Xlogic3 logic3 therm3 vdd 0 sg13g2_buf_1
Xlogic4 logic4 therm4 vdd 0 sg13g2_buf_1
Xlogic5 logic5 therm5 vdd 0 sg13g2_buf_1
Xlogic6 logic6 therm6 vdd 0 sg13g2_buf_1
Xlogic7 logic7 therm7 vdd 0 sg13g2_buf_1
Xlogic0_b logic0_b therm0_b vdd 0 sg13g2_inv_1
Xlogic1_b logic1_b therm1_b vdd 0 sg13g2_inv_1
Xlogic2_b logic2_b therm2_b vdd 0 sg13g2_inv_1
Xlogic3_b logic3_b therm3_b vdd 0 sg13g2_inv_1
Xlogic4_b logic4_b therm4_b vdd 0 sg13g2_inv_1
Xlogic5_b logic5_b therm5_b vdd 0 sg13g2_inv_1
Xlogic6_b logic6_b therm6_b vdd 0 sg13g2_inv_1
Xlogic7_b logic7_b therm7_b vdd 0 sg13g2_inv_1
Cwire0_b therm0_b 0 5f
Cwire1_b therm1_b 0 5f
Cwire2_b therm2_b 0 5f
Cwire3_b therm3_b 0 5f
Cwire4_b therm4_b 0 5f
Cwire5_b therm5_b 0 5f
Cwire6_b therm6_b 0 5f
Cwire7_b therm7_b 0 5f

* the transistor adder with its cells; u = 2q through 100 ohm a pin, v1 at vcm through 100 ohm
Xadder vdd 0 vinp vinn v1p v1n vrefp vrefn vcm ib phi1 phi1_b phi1e phi1e_b phi2 phi2_b
+ nc_enable ping therm0_b therm1_b therm2_b therm3_b therm4_b therm5_b therm6_b therm7_b qp qn g_vcm1 g_vcm2 adder
Xboot_vcm1 vdd 0 phi1 vcm g_vcm1 bootstrap
Xboot_vcm2 vdd 0 phi2 vcm g_vcm2 bootstrap
Xbias vdd 0 ib_integrator ib vcmi bias
Xintegrator_diode ib_integrator ib_integrator vdd vdd sg13_lv_pmos w=4u l=1u
Vnc nc_enable 0 0
Vping ping 0 0
Rinp vinp_source vinp 100
Rinn vinn_source vinn 100
Rv1p vcm v1p 100
Rv1n vcm v1n 100

* q commands for comparator 4 (nominal +37.5 mV), changed in phi2. From cycle 3 on, four cycles
* make a round: a preset 2 mV under search A, the test of search A, a preset 2 mV over search B
* and the test of search B. So A is always tested after a 0 and B after a 1. Each search starts
* at the nominal threshold and moves 12 mV against the decision, then half as far each round,
* so seven rounds reach +/-23.8 mV to a 0.4 mV bracket. As in the quantizer bench, cycle 2
* takes the adder's own offset and every command is centred on q.
Vwindow_low window_low 0 pulse(0 1 1071.875n 2n 2n 388.625n 1562.5n)
Vwindow_a window_a 0 pulse(0 1 1462.500n 2n 2n 388.625n 1562.5n)
Vwindow_high window_high 0 pulse(0 1 1853.125n 2n 2n 388.625n 1562.5n)
Vwindow_b window_b 0 pulse(0 1 2243.750n 2n 2n 388.625n 1562.5n)
Vupdate_a update_a 0 pulse(0 1 1862.500n 1n 1n 19n 1562.5n)
Vupdate_b update_b 0 pulse(0 1 2643.750n 1n 1n 19n 1562.5n)
Vstep step 0 pwl(0 0.012 2700n 0.012 2701n 0.006 4262.5n 0.006 4263.5n 0.003 5825n 0.003 5826n 0.0015
+ 7387.5n 0.0015 7388.5n 0.00075 8950n 0.00075 8951n 0.000375 10512.5n 0.000375 10513.5n 0.0001875)
Bsearch_a 0 search_a I = -v(update_a)*v(step)*(v(therm4) > {vdd/2} ? 1 : -1)/20n
Csearch_a search_a 0 1
Rsearch_a search_a 0 1e15
Bsearch_b 0 search_b I = -v(update_b)*v(step)*(v(therm4) > {vdd/2} ? 1 : -1)/20n
Csearch_b search_b 0 1
Rsearch_b search_b 0 1e15
Vhold hold 0 pulse(0 1 {2*period + 155n} 1n 1n 28n 1)
Bsample 0 sample I = v(hold)*(v(qp) - v(qn) - v(sample))/4n
Csample sample 0 1
Rsample sample 0 1e15
Vapply apply 0 pulse(0 1 {2*period + 250n} 1n 1n 18n 1)
Boffset 0 offset I = v(apply)*(v(sample) - v(offset))/2n
Coffset offset 0 1
Roffset offset 0 1e15
Bdifference difference 0 V = 0.0375*(v(window_low) + v(window_a) + v(window_high) + v(window_b))
+ + v(window_low)*(v(search_a) - 0.002) + v(window_a)*v(search_a)
+ + v(window_high)*(v(search_b) + 0.002) + v(window_b)*v(search_b) - v(offset)
Cdifference difference 0 1f
Einp vinp_source vcm difference 0 1
Einn vinn_source vcm difference 0 -1

* As in the quantizer bench: chgtol 1e-15 holds the decisions, and Vpace, which drives nothing,
* puts a time point every 0.5 ns from 2 to 12 ns after every clk edge.
.option rshunt=1e12
.options reltol=1e-3 chgtol=1e-15 klu
Vpace pace 0 pwl(0 0 0.5n 1 1n 0 1.5n 1 2n 0 2.5n 1 3n 0 3.5n 1 4n 0 4.5n 1 5n 0 5.5n 1 6n 0
+ 6.5n 1 7n 0 7.5n 1 8n 0 8.5n 1 9n 0 9.5n 1 10n 0 10.5n 1 {period/2} 0) r=0 td={period - 5n}
.ic v(xadder.xota.cmc)=0.6 v(qp)={vcm} v(qn)={vcm} v(search_a)=0 v(search_b)=0 v(sample)=0 v(offset)=0

.control
set num_threads=1
save v(clk) v(strobe) v(qp) v(qn) v(therm4)

let period = 390.625n
let stop = 31*period
let supply = @vdd[dc]
let half = supply/2
let failed = 0
tran 0.5n $&stop 0 5n
let finish = time[length(time) - 1]
if finish lt stop - 1n
  set stopped
end
unlet finish
linearize
if $?stopped
  let failed = failed + 1
  echo "search failed: the run stopped before $&stop s"
end

* q is read 1 ns before each strobe rise and paired with the decision 150 ns after the falling
* clk edge before it. Each search keeps its last q on either side, and the test counts only when
* its preset decided as meant.
let q_difference = v(qp) - v(qn)
let decision = vector(31)*0 - 1
let q_tested = vector(31)*0
let cycle = 3
while cycle lt 31
  let strobe_time = 0
  let clk_fall = 0
  meas tran strobe_time when v(strobe)=$&half rise=$&cycle
  meas tran clk_fall when v(clk)=$&half fall=$&cycle
  let failed = failed + (strobe_time eq 0) + (clk_fall eq 0)
  let before = floor((strobe_time - 1n)/0.5n)
  let decide = floor((clk_fall + 150n)/0.5n)
  let output = v(therm4)
  let decision[cycle] = output[decide] gt half
  let q_tested[cycle] = q_difference[before]
  let cycle = cycle + 1
end

let nominal = 37.5
let search = 0
while search lt 2
  let q_low = -1
  let q_high = -1
  let cycle_low = 0
  let cycle_high = 0
  let cycle = 4 + 2*search
  while cycle lt 31
    if decision[cycle] eq 1
      let q_high = q_tested[cycle]
      let cycle_high = cycle
    else
      let q_low = q_tested[cycle]
      let cycle_low = cycle
    end
    let cycle = cycle + 4
  end
  if q_low eq -1
    let failed = failed + 1
    echo "search failed: search $&search read 1 at every test"
  end
  if q_high eq -1
    let failed = failed + 1
    echo "search failed: search $&search read 0 at every test"
  end
  let preset_low = cycle_low - 1
  let preset_high = cycle_high - 1
  if cycle_low gt 0
    if decision[preset_low] ne search
      let failed = failed + 1
      echo "search failed: the preset before the last 0 of search $&search decided against its command"
    end
  end
  if cycle_high gt 0
    if decision[preset_high] ne search
      let failed = failed + 1
      echo "search failed: the preset before the last 1 of search $&search decided against its command"
    end
  end
  let error = 500*(q_low + q_high) - nominal
  let bracket = 1000*(q_high - q_low)
  if search eq 0
    echo "offset_after_0_mv = $&error"
    echo "bracket_after_0_mv = $&bracket"
    let error_after_0 = error
  else
    echo "offset_after_1_mv = $&error"
    echo "bracket_after_1_mv = $&bracket"
    let error_after_1 = error
  end
  let search = search + 1
end
let worst = abs(error_after_0)
if abs(error_after_1) gt worst
  let worst = abs(error_after_1)
end
if failed eq 0
  echo "threshold_error_mv = $&worst"
end
rusage totiter
.endc

.end

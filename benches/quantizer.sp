Chexel quantizer: threshold search with the transistor adder driving the eight comparators on one q

.include $ROOT/cells/adder.spice
.include $ROOT/cells/quantizer.spice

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

* ib from the bias cell; the integrator's sink draws through its own diode
Xbias vdd 0 ib_integrator ib vcmi bias
Xintegrator_diode ib_integrator ib_integrator vdd vdd sg13_lv_pmos w=4u l=1u

* Cycles of 390.625 ns from the clock generator. clk starts low, so the operating point is taken
* in phi2 and cycle 1 has the first strobe. Cycles 0 to 2 settle the adder, and from cycle 3 on
* each cycle tests one comparator.
.param period=390.625n
Vclk clk_source 0 pulse(0 {vdd} {period - 6.5n} 0.5n 0.5n {period/2 - 0.5n} {period})
Rclk clk_source clk 50
Xphases vdd 0 clk phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2d phi2d_b phi2d_end phi2d_start_b strobe
+ strobe_b clock_phases
Vnc nc_enable 0 0
Vping ping 0 {vdd}

* q commands: the adder gets u = 2q through 1 kohm a pin, changed in phi2, with v1 at vcm.
* Cycle 8s + k + 3 tests comparator k for the s-th time. Its command starts at the nominal
* threshold and moves 12 mV against the decision, then half as far at each later test, so four
* tests bisect +/-21 mV in one run to a 3 mV bracket. The mismatched adder puts up to about 20 mV
* of its own offset on q, so the commands are centred on q: cycle 2 has no command, sample holds
* its q from the last 30 ns before the strobe, and offset takes it only after that strobe, so the
* command can't move the q being sampled. Cycle 1's q is still far from settled.
Vwindow0 window0 0 pulse(0 1 1071.875n 2n 2n 388.625n 3125.0n)
Vwindow1 window1 0 pulse(0 1 1462.500n 2n 2n 388.625n 3125.0n)
Vwindow2 window2 0 pulse(0 1 1853.125n 2n 2n 388.625n 3125.0n)
Vwindow3 window3 0 pulse(0 1 2243.750n 2n 2n 388.625n 3125.0n)
Vwindow4 window4 0 pulse(0 1 2634.375n 2n 2n 388.625n 3125.0n)
Vwindow5 window5 0 pulse(0 1 3025.000n 2n 2n 388.625n 3125.0n)
Vwindow6 window6 0 pulse(0 1 3415.625n 2n 2n 388.625n 3125.0n)
Vwindow7 window7 0 pulse(0 1 3806.250n 2n 2n 388.625n 3125.0n)
Vupdate0 update0 0 pulse(0 1 1471.875n 1n 1n 19n 3125.0n)
Vupdate1 update1 0 pulse(0 1 1862.500n 1n 1n 19n 3125.0n)
Vupdate2 update2 0 pulse(0 1 2253.125n 1n 1n 19n 3125.0n)
Vupdate3 update3 0 pulse(0 1 2643.750n 1n 1n 19n 3125.0n)
Vupdate4 update4 0 pulse(0 1 3034.375n 1n 1n 19n 3125.0n)
Vupdate5 update5 0 pulse(0 1 3425.000n 1n 1n 19n 3125.0n)
Vupdate6 update6 0 pulse(0 1 3815.625n 1n 1n 19n 3125.0n)
Vupdate7 update7 0 pulse(0 1 4206.250n 1n 1n 19n 3125.0n)
Vstep step 0 pwl(0 0.012 4296.875n 0.012 4297.875n 0.006 7421.875n 0.006 7422.875n 0.003 10546.875n 0.003 10547.875n 0.0015)
Bsearch0 0 search0 I = -v(update0)*v(step)*(v(therm0) > {vdd/2} ? 1 : -1)/20n
Csearch0 search0 0 1
Rsearch0 search0 0 1e15
Bsearch1 0 search1 I = -v(update1)*v(step)*(v(therm1) > {vdd/2} ? 1 : -1)/20n
Csearch1 search1 0 1
Rsearch1 search1 0 1e15
Bsearch2 0 search2 I = -v(update2)*v(step)*(v(therm2) > {vdd/2} ? 1 : -1)/20n
Csearch2 search2 0 1
Rsearch2 search2 0 1e15
Bsearch3 0 search3 I = -v(update3)*v(step)*(v(therm3) > {vdd/2} ? 1 : -1)/20n
Csearch3 search3 0 1
Rsearch3 search3 0 1e15
Bsearch4 0 search4 I = -v(update4)*v(step)*(v(therm4) > {vdd/2} ? 1 : -1)/20n
Csearch4 search4 0 1
Rsearch4 search4 0 1e15
Bsearch5 0 search5 I = -v(update5)*v(step)*(v(therm5) > {vdd/2} ? 1 : -1)/20n
Csearch5 search5 0 1
Rsearch5 search5 0 1e15
Bsearch6 0 search6 I = -v(update6)*v(step)*(v(therm6) > {vdd/2} ? 1 : -1)/20n
Csearch6 search6 0 1
Rsearch6 search6 0 1e15
Bsearch7 0 search7 I = -v(update7)*v(step)*(v(therm7) > {vdd/2} ? 1 : -1)/20n
Csearch7 search7 0 1
Rsearch7 search7 0 1e15
Vhold hold 0 pulse(0 1 {2*period + 155n} 1n 1n 28n 1)
Bsample 0 sample I = v(hold)*(v(qp) - v(qn) - v(sample))/4n
Csample sample 0 1
Rsample sample 0 1e15
Vapply apply 0 pulse(0 1 {2*period + 250n} 1n 1n 18n 1)
Boffset 0 offset I = v(apply)*(v(sample) - v(offset))/2n
Coffset offset 0 1
Roffset offset 0 1e15
Bdifference difference 0 V = v(window0)*(-0.2625 + v(search0)) + v(window1)*(-0.1875 + v(search1)) + v(window2)*(-0.1125 + v(search2))
+ + v(window3)*(-0.0375 + v(search3)) + v(window4)*(0.0375 + v(search4)) + v(window5)*(0.1125 + v(search5))
+ + v(window6)*(0.1875 + v(search6)) + v(window7)*(0.2625 + v(search7)) - v(offset)
Cdifference difference 0 1f
Einp vinp_source vcm difference 0 1
Einn vinn_source vcm difference 0 -1
Rinp vinp_source vinp 1k
Rinn vinn_source vinn 1k
Rv1p vcm v1p 200
Rv1n vcm v1n 200

* the transistor adder with its vcm bootstrap cells, driving the quantizer
Xboot_vcm1 vdd 0 phi1 vcm g_vcm1 bootstrap
Xboot_vcm2 vdd 0 phi2 vcm g_vcm2 bootstrap
Xadder vdd 0 vinp vinn v1p v1n vrefp vrefn vcm ib phi1 phi1_b phi1e phi1e_b phi2 phi2_b
+ nc_enable ping therm0_b therm1_b therm2_b therm3_b therm4_b therm5_b therm6_b therm7_b qp qn g_vcm1 g_vcm2 adder
Cwire_qp qp 0 8f
Cwire_qn qn 0 8f
Xquantizer vdd 0 qp qn ladder_top ladder_bottom strobe therm0 therm1 therm2 therm3
+ therm4 therm5 therm6 therm7 therm0_b therm1_b therm2_b therm3_b therm4_b therm5_b therm6_b therm7_b quantizer

* each therm drives a logic input, the input stage of the kit's buf_1
.subckt logic_input vdd in
Xp out in vdd vdd sg13_lv_pmos w=0.84u l=0.13u
Xn out in 0 0 sg13_lv_nmos w=0.55u l=0.13u
Cout out 0 1f
Cwire in 0 5f
.ends logic_input
Xlogic0 vdd therm0 logic_input
Xlogic1 vdd therm1 logic_input
Xlogic2 vdd therm2 logic_input
Xlogic3 vdd therm3 logic_input
Xlogic4 vdd therm4 logic_input
Xlogic5 vdd therm5 logic_input
Xlogic6 vdd therm6 logic_input
Xlogic7 vdd therm7 logic_input

* The first operating point is taken in phi2 with the CMFB near its working point.
.option rshunt=1e12

* 35 cycles of about 700 MOS. reltol 1e-3 alone stopped most runs with timestep too small, a few
* ns after a clk edge, where clock_phases' first delay crosses its sharpening stage, or about
* 20 ns after the falling edge, as the comparators decide. chgtol 1e-15, as in the conversions,
* holds the decisions, and Vpace holds the clk edges: it drives nothing, and its corners put a
* time point every 0.5 ns from 2 to 12 ns after every clk edge. A sample then takes about 7 CPU
* minutes against 8 at the project's reltol of 1e-4, with thresholds within 0.06 mV of it.
.options reltol=1e-3 chgtol=1e-15 klu
Vpace pace 0 pwl(0 0 1.5n 0 2n 1 2.5n 0 3n 1 3.5n 0 4n 1 4.5n 0 5n 1 5.5n 0 6n 1 6.5n 0
+ 7n 1 7.5n 0 8n 1 8.5n 0 9n 1 9.5n 0 10n 1 10.5n 0 11n 1 11.5n 0 12n 1 {period/2} 0)
+ r=0 td={period - 6.5n}
.ic v(xadder.xota.cmc)=0.6 v(qp)={vcm} v(qn)={vcm} v(search0)=0 v(search1)=0 v(search2)=0 v(search3)=0 v(search4)=0 v(search5)=0 v(search6)=0 v(search7)=0 v(sample)=0 v(offset)=0

.control
set num_threads=1
save v(strobe) v(qp) v(qn) v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7)

let period = 390.625n
let stop = 35*period
let supply = @vdd[dc]
let half = supply/2
* linearize runs on to the requested stop, so a run that stopped is caught before it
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
end

* The threshold is the mean of q measured 1 ns before the strobe at the last test on either
* side. The decision is read 60 ns after the strobe from the set-reset hold.
let nominal = vector(8)*0.075 - 0.2625
let q_low = vector(8)*0 - 1
let q_high = vector(8)*0 - 1
let q_difference = v(qp) - v(qn)
let cycle = 3
while cycle lt 35
  let comparator = (cycle - 3) - 8*floor((cycle - 3)/8)
  let strobe_time = 0
  meas tran strobe_time when v(strobe)=$&half rise=$&cycle
  let failed = failed + (strobe_time eq 0)
  let before = floor((strobe_time - 1n)/0.5n)
  let decide = floor((strobe_time + 60n)/0.5n)
  let output = v(therm$&comparator)
  if output[decide] gt half
    let q_high[comparator] = q_difference[before]
  else
    let q_low[comparator] = q_difference[before]
  end
  let cycle = cycle + 1
end

* A comparator that never decided both ways leaves -1 V in its record and fails the run, with
* the side its threshold lies on.
let worst = 0
let squares = 0
let comparator = 0
while comparator lt 8
  if q_low[comparator] eq -1
    let failed = failed + 1
    let last = 1000*q_high[comparator]
    echo "search failed: comparator $&comparator read 1 at every test, so its threshold lies below $&last mV"
  end
  if q_high[comparator] eq -1
    let failed = failed + 1
    let last = 1000*q_low[comparator]
    echo "search failed: comparator $&comparator read 0 at every test, so its threshold lies above $&last mV"
  end
  if q_low[comparator] ne -1
    if q_high[comparator] ne -1
      let threshold = 500*(q_low[comparator] + q_high[comparator])
      let error = threshold - 1000*nominal[comparator]
      let worst = worst + (abs(error) - worst)*(abs(error) gt worst)
      let squares = squares + error*error
      echo "threshold_mv_$&comparator = $&threshold"
      echo "threshold_offset_mv_$&comparator = $&error"
    end
  end
  let comparator = comparator + 1
end
let rms = sqrt(squares/8)
if failed eq 0
  echo "threshold_error_mv = $&worst"
  echo "offset_rms_mv = $&rms"
else
  echo "search failed: the run stopped, a strobe was missing or a threshold lies outside +/-21 mV"
end
rusage totiter
.endc

.end

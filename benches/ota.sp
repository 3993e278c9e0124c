first-integrator OTA: DC gain over the output swing, differential and CMFB loop margins

* supplies, references, bias
vsup vdd 0 {vdd}
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 10
cvcm vcm 0 1n
vvrefp vrefp_src 0 {vrefp}
rvrefp vrefp_src vrefp 10
cvrefp vrefp 0 1n
vvrefn vrefn_src 0 {vrefn}
rvrefn vrefn_src vrefn 10
cvrefn vrefn 0 1n
* ib and vcmi from the bias cell, which gives them their corner values
xbias vdd 0 ib ib_adder vcmi bias
* the adder's sink draws through its own diode as in the converter
xadder_diode ib_adder ib_adder vdd vdd sg13_lv_pmos w=4u l=1u
vinp_src vinp_s 0 {vcm}
rinp vinp_s vinp 50
vinn_src vinn_s 0 {vcm}
rinn vinn_s vinn 50

* phases held by DC gates: state 0 sampling, 1 integrating (d = 4), 2 reset in phi1
.param state=0 vdset=0
.param on1={state==1 ? 0 : vdd} on2={state==1 ? vdd : 0} onr={state==2 ? vdd : 0}
vphi1 phi1 0 {on1}
vphi1b phi1_b 0 {vdd-on1}
vphi1e phi1e 0 {on1}
vphi1eb phi1e_b 0 {vdd-on1}
vphi2 phi2 0 {on2}
vphi2b phi2_b 0 {vdd-on2}
vphi2d phi2d 0 {on2}
vphi2db phi2d_b 0 {vdd-on2}
vreset reset 0 {onr}
vginp g_inp 0 {on1 > 0 ? vcm+vdd : 0}
vginn g_inn 0 {on1 > 0 ? vcm+vdd : 0}
vgreset g_reset 0 {onr > 0 ? vcm+vdd : 0}
vgcm1 g_cm1 0 {on1 > 0 ? vcm+vdd : 0}
vgcm2 g_cm2 0 {on2 > 0 ? vcm+vdd : 0}
vsel0 sel0 0 {vdd}
vsel1 sel1 0 {vdd}
vsel2 sel2 0 {vdd}
vsel3 sel3 0 {vdd}
vsel4 sel4 0 0
vsel5 sel5 0 0
vsel6 sel6 0 0
vsel7 sel7 0 0

* integrator: the loop is broken at the OTA inputs for Tian's method
xdac vdd 0 vinp vinn vrefp vrefn vcmi sump sumn outp outn phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2d phi2d_b
+ reset g_inp g_inn g_reset sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 integrator_dac
xota vdd 0 ota_inp ota_inn outp outn ib vcm g_cm1 g_cm2 integrator_ota
vtp ota_inn sump dc 0 ac 0
vtn ota_inp sumn dc 0 ac 0
itp 0 ota_inn dc 0 ac 0
itn 0 ota_inp dc 0 ac 0

* wire loads and the adder's Cff2 while it samples v1
csump sump 0 5f
csumn sumn 0 5f
coutp outp 0 10f
coutn outn 0 10f
cloadp outp vcm {state==1 ? 1e-18 : 0.5p}
cloadn outn vcm {state==1 ? 1e-18 : 0.5p}

* DC only, through 1e9 H: the summing nodes follow their outputs less 0.35 V, which
* closes the loop at DC with vdiff as the input, and the charge balance of the
* switched-capacitor CMFB (cmfb - ib = output CM - vcm) sets the cmfb node
vdiff dcd 0 {vdset}
bsp sp_dc 0 v=v(outp)-0.35+v(dcd)/2
bsn sn_dc 0 v=v(outn)-0.35-v(dcd)/2
lsp sp_dc sump 1e9
lsn sn_dc sumn 1e9
bcm cm_dc 0 v=v(ib)+(v(outp)+v(outn))/2-v(vcm)
lcm cm_dc xota.cmfb 1e9
* CMFB loop break: cmfb forced through 1 F, or both outputs forced through 1 F
vcmtest cm_ac 0 dc 0 ac 0
ccmtest cm_ac xota.cmfb 1e-15
vouttest out_ac 0 dc 0 ac 0
cotp out_ac outp 1e-15
cotn out_ac outn 1e-15

* the ideal DC paths above admit other solutions, so the operating point starts
* near the real one
.nodeset v(ib)={vdd-0.45} v(xota.cmfb)={vdd-0.5} v(outp)={vcm-vdset/2} v(outn)={vcm+vdset/2} v(sump)=0.25 v(sumn)=0.25

.control
set num_threads=1
set gain_min = 1e12
set cm_pm = 1e3
let state = 0
while state < 3
  alterparam state = $&state
  alterparam vdset = 0
  reset

  * DC gain at nine points across +/-200 mV of differential output: an AC run at
  * 1 uHz, where only the DC paths close the loop, gives the exact small-signal ratio
  if state < 2
    let vd = -0.2
    while vd < 0.2001
      alterparam vdset = $&vd
      reset
      alter @vdiff[acmag] = 1
      ac lin 1 1e-6 1e-6
      let gain_here = mag((v(outp)-v(outn))/(v(ota_inp)-v(ota_inn)))
      if gain_here < $gain_min
        set gain_min = "$&gain_here"
      end
      destroy $curplot
      let vd = vd+0.05
    end
    alterparam vdset = 0
    reset
  end

  * differential loop gain, Tian's method: voltage run then current run
  if state < 2
    alter @vtp[acmag] = 0.5
    alter @vtn[acmag] = 0.5
    alter @vtn[acphase] = 180
    ac dec 20 1k 1g
    let vd1 = v(ota_inn)-v(ota_inp)
    let id1 = (i(vtp)-i(vtn))/2
    set plot_v = $curplot
    alter @vtp[acmag] = 0
    alter @vtn[acmag] = 0
    alter @itp[acmag] = 1
    alter @itn[acmag] = 1
    alter @itn[acphase] = 180
    ac dec 20 1k 1g
    alter @itp[acmag] = 0
    alter @itn[acmag] = 0
    let vd2 = v(ota_inn)-v(ota_inp)
    let id2 = (i(vtp)-i(vtn))/2
    let tloop = -1/(1-1/(2*({$plot_v}.id1*vd2-{$plot_v}.vd1*id2)+{$plot_v}.vd1+id2))
    let tmag = mag(tloop)
    let tph = 180/pi*cph(tloop)
    meas ac loop_unity_hz when tmag=1 fall=1
    meas ac loop_unity_phase_deg find tph at=loop_unity_hz
    let pm = 180+loop_unity_phase_deg
    let fu_mhz = loop_unity_hz/1e6
    if state = 0
      set pm_s = "$&pm"
      echo "unity_sampling_mhz = $&fu_mhz"
    else
      set pm_i = "$&pm"
      echo "unity_integrating_mhz = $&fu_mhz"
    end
  end

  * CMFB loop gain: cmfb forced (forward), then both outputs forced (return)
  alter @vcmtest[acmag] = 1
  alter ccmtest = 1
  ac dec 20 1k 1g
  let fwd = (v(outp)+v(outn))/2
  set plot_f = $curplot
  alter @vcmtest[acmag] = 0
  alter ccmtest = 1e-15
  alter @vouttest[acmag] = 1
  alter cotp = 1
  alter cotn = 1
  ac dec 20 1k 1g
  let ret = v(xota.cmfb)
  alter @vouttest[acmag] = 0
  alter cotp = 1e-15
  alter cotn = 1e-15
  let tcm = -{$plot_f}.fwd*ret
  let tcmmag = mag(tcm)
  let tcmph = 180/pi*cph(tcm)
  meas ac cmfb_unity_hz when tcmmag=1 fall=1
  meas ac cmfb_unity_phase_deg find tcmph at=cmfb_unity_hz
  let pmcm = 180+cmfb_unity_phase_deg
  if pmcm < $cm_pm
    set cm_pm = "$&pmcm"
  end
  let fcm_mhz = cmfb_unity_hz/1e6
  if state = 0
    echo "cmfb_unity_sampling_mhz = $&fcm_mhz"
  end
  if state = 1
    echo "cmfb_unity_integrating_mhz = $&fcm_mhz"
  end
  if state = 2
    echo "cmfb_unity_reset_mhz = $&fcm_mhz"
  end
  let state = state+1
end

let gain_db = db($gain_min)
echo "gain_db = $&gain_db"
echo "pm_sampling_deg = $pm_s"
echo "pm_integrating_deg = $pm_i"
echo "cmfb_pm_deg = $cm_pm"
.endc
.end

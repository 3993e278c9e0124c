first-integrator noise: .noise across the sampling capacitors in each phase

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
vinp_src vinp_s 0 dc {vcm} ac 1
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

* integrator
xdac vdd 0 vinp vinn vrefp vrefn vcmi sump sumn outp outn phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2d phi2d_b
+ reset g_inp g_inn g_reset sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 integrator_dac
xota vdd 0 sumn sump outp outn ib vcm g_cm1 g_cm2 integrator_ota

* wire loads and the adder's Cff2 while it samples v1
csump sump 0 5f
csumn sumn 0 5f
coutp outp 0 10f
coutn outn 0 10f
cloadp outp vcm {state==1 ? 1e-18 : 0.5p}
cloadn outn vcm {state==1 ? 1e-18 : 0.5p}

* DC only, through 1e13 H (far above Cf down to 1 Hz): summing nodes and the CMFB
* charge balance, as in the ota bench
bsp sp_dc 0 v=v(outp)-0.35
bsn sn_dc 0 v=v(outn)-0.35
lsp sp_dc sump 1e13
lsn sn_dc sumn 1e13
bcm cm_dc 0 v=v(ib)+(v(outp)+v(outn))/2-v(vcm)
lcm cm_dc xota.cmfb 1e13
.nodeset v(ib)={vdd-0.45} v(xota.cmfb)={vdd-0.5} v(outp)={vcm} v(outn)={vcm} v(sump)=0.25 v(sumn)=0.25

* the charge each side moves is Cs times (top plate - mean bottom plate), so this
* differential voltage is the noise referred to the input, one to one
bcs csd 0 v=(v(xdac.topp)-(v(xdac.bp0)+v(xdac.bp1)+v(xdac.bp2)+v(xdac.bp3)+v(xdac.bp4)+v(xdac.bp5)+v(xdac.bp6)+v(xdac.bp7))/8)-(v(xdac.topn)-(v(xdac.bn0)+v(xdac.bn1)+v(xdac.bn2)+v(xdac.bn3)+v(xdac.bn4)+v(xdac.bn5)+v(xdac.bn6)+v(xdac.bn7))/8)

.control
set num_threads=1
set white_total = 0
let state = 0
while state < 2
  alterparam state = $&state
  reset
  noise v(csd) vinp_src dec 20 1 1e11
  let spectrum_plot = state*2+1
  setplot noise$&spectrum_plot
  let psd = onoise_spectrum^2
  let f = frequency
  * flicker K/f from the densities at 1 Hz and 1 MHz (white and flat there), then
  * the white part integrated with K/f removed
  let k = (psd[0]-psd[120])/(1-1/f[120])
  let white_psd = psd-k/f
  let white_int = integ(white_psd)
  let white = white_int[length(white_int)-1]
  let white_uv = sqrt(white)*1e6
  if state = 0
    echo "white_sampling_uvrms = $&white_uv"
    set white_s = "$&white"
  else
    echo "white_integrating_uvrms = $&white_uv"
    set white_i = "$&white"
    set flicker = "$&k"
    let flicker_nv = sqrt(k)*1e9
    echo "flicker_1hz_nv = $&flicker_nv"
  end
  let state = state+1
end
let white_sample = $white_s+$white_i
let flicker_1hz = $flicker
echo "white_sample_v2 $&white_sample" > noise_parts.txt
echo "flicker_1hz_v2 $&flicker_1hz" >> noise_parts.txt
let sample_uv = sqrt(white_sample)*1e6
echo "white_sample_uvrms = $&sample_uv"
.endc
.end

copdds channel input-referred noise at the conversion point

* supplies
vdd vdd 0 {vdd}
vdd_d vdd_d 0 {vdd_d}
bib2 ib2 0 i=0.25u*(temper+273.15)/300.15

* stimulus
* vdiff is the noise input, split in antiphase so that it drives a pure differential input
* at 0.30 V + 40 mV and 0.30 V. The electrode resistors are noiseless, so only the
* channel's own noise is counted.
vdiff diff 0 dc 0 ac 1
vpdc pdc 0 {0.30 + 0.040}
vndc ndc 0 0.30
ep ep pdc diff 0 0.5
en en ndc diff 0 -0.5
rsp ep inp 10k noisy=0
rsn en inn 10k noisy=0

* static logic: bias on, comparator off, chop in one phase, integrators reset
vclk clk 0 0
vcmp_en cmp_en 0 0
vpd pd 0 0
vchop chop 0 0
vint_rst int_rst 0 {vdd_d}
vdac_fast dac_fast 0 0

* DAC code for 40 mV: 20 units into int1p
vsel0 sel0 0 {vdd_d}
vsel1 sel1 0 {vdd_d}
vsel2 sel2 0 {vdd_d}
vsel3 sel3 0 {vdd_d}
vsel4 sel4 0 {vdd_d}
vsel5 sel5 0 {vdd_d}
vsel6 sel6 0 {vdd_d}
vsel7 sel7 0 {vdd_d}
vsel8 sel8 0 {vdd_d}
vsel9 sel9 0 {vdd_d}
vsel10 sel10 0 {vdd_d}
vsel11 sel11 0 {vdd_d}
vsel12 sel12 0 {vdd_d}
vsel13 sel13 0 {vdd_d}
vsel14 sel14 0 {vdd_d}
vsel15 sel15 0 {vdd_d}
vsel16 sel16 0 {vdd_d}
vsel17 sel17 0 {vdd_d}
vsel18 sel18 0 {vdd_d}
vsel19 sel19 0 {vdd_d}
vsel20 sel20 0 0
vsel21 sel21 0 0
vsel22 sel22 0 0
vsel23 sel23 0 0
vsel24 sel24 0 0
vsel25 sel25 0 0
vsel26 sel26 0 0
vsel27 sel27 0 0
vsel28 sel28 0 0
vsel29 sel29 0 0
vsel30 sel30 0 0

* int2 copy: a differential input at the int1 level, the output held at vref
vcm2 cm2 0 0.35
vd2 d2 0 dc 0 ac 1
ep2 in2p cm2 d2 0 0.5
en2 in2n cm2 d2 0 -0.5
vref2 ref2 0 0.45

* device under test
* The channel's blocks, connected as in cells/channel.spice, and a copy of int2 on its own.
.include ../cells/idac.spice
xbias vdd 0 pd ib_gm1 ib_dac ib_int2 vcm1 vref bias
xgm1 vdd vdd_d 0 inp inn chop int_rst int1p int1n ib_gm1 vcm1 gm1
xdac vdd vdd_d 0 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 int1p int1n ib_dac dac_fast idac
xint2 vdd 0 int1p int1n int2 vref int_rst ib_int2 int2
xcomp vdd 0 int2 vref clk cmp_en q qb comp
xint2c vdd 0 in2p in2n out2 ref2 0 ib2 int2

* load
* Wire loads as in the channel, except on the logic nets that ideal sources hold.
cw_inp inp 0 10f
cw_inn inn 0 10f
cw_int1p int1p 0 30f
cw_int1n int1n 0 30f
cw_int2 int2 0 5f
cw_vref vref 0 20f
cw_vcm1 vcm1 0 10f
cw_ib_gm1 ib_gm1 0 10f
cw_ib_dac ib_dac 0 10f
cw_ib_int2 ib_int2 0 10f
cw_q q 0 5f

* The channel's output is the current through a short from int1p to int1n, and the
* copy's the current into vref2. Both are read as 1 V per uA.
vshort int1p int1n 0
hsense sense 0 vshort 1e6
vhold2 out2 ref2 0
hsense2 sense2 0 vhold2 1e6

* options
* The comparator's noise per decision cannot come from .noise. The bound below is about
* twice the sampled kT/C noise of its two 10 fF hold capacitors (0.91 mVrms).
.csparam comp_noise_mvrms = 2
.csparam fs = 10.24e6

* A 1 TOhm shunt on every node lets the held int2 copy find its operating point at
* ss_cold, where gmin and source stepping fail without it. It moves no printed figure
* at tt beyond the fifth digit.
.option rshunt=1e12

.control
set num_threads=1
echo "noise: the figures are an estimate from .noise with the choppers held in one phase"

* noise classes of the gm1 devices, in step with cells/gm1.spice
* inside: between the input and output choppers, white at 640 kHz after chopping
set gm1_inside = ( xmswina.nsg13_lv_nmos xmswinb.nsg13_lv_nmos xmswinc.nsg13_lv_nmos xmswind.nsg13_lv_nmos xmi1a.nsg13_lv_pmos xri1a.nr1 xmi1b.nsg13_lv_pmos xri1b.nr1 xm1a.nsg13_lv_pmos xm1b.nsg13_lv_pmos xmsnka.nsg13_lv_nmos xrsa.nr1 xmsnkb.nsg13_lv_nmos xrsb.nr1 xmcasa.nsg13_lv_nmos xmcasb.nsg13_lv_nmos xm2a.nsg13_lv_nmos xm2b.nsg13_lv_nmos xr1.nr1 xm3a.nsg13_lv_nmos xm3b.nsg13_lv_nmos xmcma.nsg13_lv_pmos xmcmb.nsg13_lv_pmos xmswouta.nsg13_lv_nmos xmswoutb.nsg13_lv_nmos xmswoutc.nsg13_lv_nmos xmswoutd.nsg13_lv_nmos )
* outside: bias legs, chopper drivers, common-mode amplifier, integrator branch, reset drivers
set gm1_outside = ( xmref.nsg13_lv_pmos xrref.nr1 xrsm.nr1 xmcassrc.nsg13_lv_pmos xmcasrep.nsg13_lv_nmos xmcassnk.nsg13_lv_nmos xrcassnk.nr1 xmsnksrc.nsg13_lv_pmos xmsnkref.nsg13_lv_nmos xrnb.nr1 xminvp.nsg13_lv_pmos xminvn.nsg13_lv_nmos xmnor1pa.nsg13_lv_pmos xmnor1pb.nsg13_lv_pmos xmnor1na.nsg13_lv_nmos xmnor1nb.nsg13_lv_nmos xmnor2pa.nsg13_lv_pmos xmnor2pb.nsg13_lv_pmos xmnor2na.nsg13_lv_nmos xmnor2nb.nsg13_lv_nmos xmph1np.nsg13_lv_pmos xmph1nn.nsg13_lv_nmos xmph1dp.nsg13_lv_pmos xmph1dn.nsg13_lv_nmos xmph2np.nsg13_lv_pmos xmph2nn.nsg13_lv_nmos xmph2dp.nsg13_lv_pmos xmph2dn.nsg13_lv_nmos xmtaila.nsg13_lv_pmos xmtailb.nsg13_lv_pmos xmsensa.nsg13_lv_pmos xmrefa.nsg13_lv_pmos xmsensb.nsg13_lv_pmos xmrefb.nsg13_lv_pmos xmsense.nsg13_lv_nmos xmcmo.nsg13_lv_nmos xmcmg.nsg13_lv_pmos xrzp.nr1 xrzn.nr1 xmrstnp.nsg13_lv_pmos xmrstnn.nsg13_lv_nmos xmrstdp.nsg13_lv_pmos xmrstdn.nsg13_lv_nmos )
* left out: the integrator reset switch, off in conversion
set gm1_left_out = ( xmrst.nsg13_lv_nmos )
* not summed by name: C1 and the common-mode feed-forward capacitors, whose 55 mOhm
* series resistors fall in the rest
set gm1_capacitor = ( xc1a xc1b xccma xccmb )

* operating point
op
let v_int1p = v(int1p)
let v_int1n = v(int1n)
let v_int2 = v(int2)
let v_vref = v(vref)
let i_short_ua = i(vshort)*1e6
let i_vdd_ua = -i(vdd)*1e6
echo "noise: vref $&v_vref V, short current $&i_short_ua uA, supply $&i_vdd_ua uA with the int2 copy"
echo "v_int1p = $&v_int1p"
echo "v_int1n = $&v_int1n"
echo "v_int2 = $&v_int2"

* integrator elements as simulated, for the gains to int1 and int2
let r_z1 = @n.xgm1.xrzp.nr1[r_dc] + @n.xgm1.xrzn.nr1[r_dc]
let c_1 = @c.xgm1.xc1a.c1[capacitance] + @c.xgm1.xc1b.c1[capacitance]
let r_z2 = @n.xint2.xrz.nr1[r_dc]
let c_2 = @c.xint2.xcint.c1[capacitance]
set r_z1 = $&r_z1
set c_1 = $&c_1
set r_z2 = $&r_z2
set c_2 = $&c_2
alter vcm2 dc = $&v_int1p

* channel noise at baseband and at the chopping frequency
echo "noise: channel at baseband and around 640 kHz"
noise v(sense) vdiff dec 20 300 10k 1
noise v(sense) vdiff lin 41 640.3k 650k 1

* split each sweep by class and refer it to the input
* The reset switch is left out, because it is off in conversion and its noise current
* circulates through the short.
foreach plotname noise1 noise3
  setplot $plotname
  let gain2 = (onoise_spectrum/inoise_spectrum)^2
  let inside = 0*frequency
  foreach dev $gm1_inside
    let inside = inside + onoise_n.xgm1.$dev^2
  end
  let gm1_outside = 0*frequency
  foreach dev $gm1_outside
    let gm1_outside = gm1_outside + onoise_n.xgm1.$dev^2
  end
  let reset = onoise_n.xgm1.$gm1_left_out^2
  let outside = onoise_spectrum^2 - inside - reset
  let inside_in = inside/gain2
  let outside_in = outside/gain2
  let gm1_outside_in = gm1_outside/gain2
end

* outside the choppers: 300 Hz to 10 kHz
setplot noise1
let transfer_ua_v = sqrt(gain2[0])
let reset_v2 = integ(reset/gain2)
let reset_uvrms = sqrt(reset_v2[length(reset_v2) - 1])*1e6
let gm1_outside_v2 = integ(gm1_outside_in)
let gm1_outside_uvrms = sqrt(gm1_outside_v2[length(gm1_outside_v2) - 1])*1e6
let outside_v2 = integ(outside_in)
let vn_unchopped_uvrms = sqrt(outside_v2[length(outside_v2) - 1])*1e6
echo "noise: transfer to the short $&transfer_ua_v uA/V, reset switch left out $&reset_uvrms uVrms"
echo "noise: outside class $&vn_unchopped_uvrms uVrms, of which the gm1 devices $&gm1_outside_uvrms uVrms"
set vn_unchopped = $&vn_unchopped_uvrms

* inside the choppers: 640.3 kHz to 650 kHz
setplot noise3
let inside_v2 = integ(inside_in)
let vn_chopped_uvrms = sqrt(inside_v2[length(inside_v2) - 1])*1e6
echo "noise: inside class $&vn_chopped_uvrms uVrms"
set vn_chopped = $&vn_chopped_uvrms

* int2 on its own, referred to its input
echo "noise: int2 alone"
noise v(sense2) vd2 dec 20 300 10k 1
setplot noise5
let f = frequency
let w = 2*pi*f
let gm2 = 1e-6*onoise_spectrum/inoise_spectrum
let z1 = sqrt($r_z1^2 + 1/(w*$c_1)^2)
let z2 = sqrt($r_z2^2 + 1/(w*$c_2)^2)
let gain1 = 1e-6*sqrt(noise1.gain2)*z1
let gain2 = gain1*gm2*z2
let gain1_lo = gain1[0]
let gain1_hi = gain1[length(gain1) - 1]
let gm2_us = 1e6*gm2[0]
echo "noise: gain from the input to int1 $&gain1_lo at 300 Hz and $&gain1_hi at 10 kHz, gm2 $&gm2_us uS"

* int2 and the comparator, through the gains before them
let int2_in = (inoise_spectrum/gain1)^2
let int2_v2 = integ(int2_in)
let vn_int2_uvrms = sqrt(int2_v2[length(int2_v2) - 1])*1e6
let comp_density2 = 2*(const.comp_noise_mvrms*1e-3)^2/const.fs
let comp_in = comp_density2/gain2^2
let comp_v2 = integ(comp_in)
let vn_comp_uvrms = sqrt(comp_v2[length(comp_v2) - 1])*1e6
let vn_chopped_uvrms = $vn_chopped
let vn_unchopped_uvrms = $vn_unchopped
echo "vn_chopped_uvrms = $&vn_chopped_uvrms"
echo "vn_unchopped_uvrms = $&vn_unchopped_uvrms"
echo "vn_int2_uvrms = $&vn_int2_uvrms"
echo "vn_comp_uvrms = $&vn_comp_uvrms"

* root sum of squares of the four parts
let vn_ap_uvrms = sqrt(vn_chopped_uvrms^2 + vn_unchopped_uvrms^2 + vn_int2_uvrms^2 + vn_comp_uvrms^2)
echo "vn_ap_uvrms = $&vn_ap_uvrms"
rusage
.endc

.end

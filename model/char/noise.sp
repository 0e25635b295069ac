copdds characterisation: input-referred noise at the case code

.include setup.spice
.include code.spice

* supplies
vdd vdd 0 {vdd}
vdd_d vdd_d 0 {vdd_d}

* electrode: vdiff drives both sides in antiphase at the case input, through
* noiseless 10 kOhm resistors
vdiff diff 0 dc 0 ac 1
vpdc pdc 0 {0.30 + vin}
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

* blocks as joined in cells/channel.spice
xbias vdd 0 pd ib_gm1 ib_dac ib_int2 vcm1 vref bias
xgm1 vdd vdd_d 0 inp inn chop int_rst int1p int1n ib_gm1 vcm1 gm1
xdac vdd vdd_d 0 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 int1p int1n ib_dac dac_fast idac
xint2 vdd 0 int1p int1n int2 vref int_rst ib_int2 int2
xcomp vdd 0 int2 vref clk cmp_en q qb comp

* wire loads of the channel, except on the logic nets that sources hold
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

* output: the current through a short from int1p to int1n, read as 1 V per uA
vshort int1p int1n 0
hsense sense 0 vshort 1e6

.control
set num_threads=1
option method=gear reltol=1e-4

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
print v_int1p v_int1n v_int2 v_vref

* channel noise at baseband and around 640 kHz
noise v(sense) vdiff dec 20 300 10k 1
noise v(sense) vdiff lin 41 640.3k 650k 1

* split each sweep by class and refer it to the input
* The reset switch is left out, because it is off in conversion.
foreach plotname noise1 noise3
  setplot $plotname
  let gain2 = (onoise_spectrum/inoise_spectrum)^2
  let inside = 0*frequency
  foreach dev $gm1_inside
    let inside = inside + onoise_n.xgm1.$dev^2
  end
  let reset = onoise_n.xgm1.$gm1_left_out^2
  let outside = onoise_spectrum^2 - inside - reset
  let inside_in = inside/gain2
  let outside_in = outside/gain2
end

* outside the choppers: 300 Hz to 10 kHz, and its density at each point
* The gain that refers this part to the input is printed too, so that the model turns it
* back into a current with the same gain. The short carries half the difference of gm1's
* two output currents, which is the model's convention, so the gain is doubled.
setplot noise1
let noise_gain_s = 2*mean(sqrt(gain2))*1e-6
print noise_gain_s
let outside_v2 = integ(outside_in)
let vn_unchopped_uvrms = sqrt(outside_v2[length(outside_v2) - 1])*1e6
print vn_unchopped_uvrms
let k = 0
while k < length(frequency)
  set kk = "$&k"
  let noise_f_{$kk} = real(frequency[k])
  let noise_s_{$kk} = real(outside_in[k])
  print noise_f_{$kk} noise_s_{$kk}
  let k = k + 1
end

* inside the choppers: 640.3 kHz to 650 kHz
setplot noise3
let inside_v2 = integ(inside_in)
let vn_chopped_uvrms = sqrt(inside_v2[length(inside_v2) - 1])*1e6
print vn_chopped_uvrms
rusage
.endc
.end

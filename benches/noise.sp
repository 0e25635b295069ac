copdds channel input-referred noise at the conversion point

* supplies
vdd vdd 0 {vdd}
vdd_d vdd_d 0 {vdd_d}

* electrode at 0.30 V + 40 mV and 0.30 V
* vdiff is the noise input, split in antiphase so that it drives a pure differential input.
* The electrode resistors are noiseless, so only the channel's own noise is counted.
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

* analog blocks as in the channel
xbias vdd 0 pd ib_gm1 ib_dac ib_int2 vcm1 vref bias
xgm1 vdd vdd_d 0 inp inn chop int_rst int1p int1n ib_gm1 vcm1 gm1
xdac vdd vdd_d 0 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 int1p int1n ib_dac dac_fast idac
xint2 vdd 0 int1p int1n int2 vref int_rst ib_int2 int2
xcomp vdd 0 int2 vref clk cmp_en q qb comp

* wire loads as in the channel, except on the logic nets that ideal sources hold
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

* output: current through a short from int1p to int1n, read as 1 V per uA
vshort int1p int1n 0
hsense sense 0 vshort 1e6

.control
set num_threads=1
echo "The noise figures are an estimate from .noise with the choppers held in one phase."

* operating point
op
let v_int1p = v(int1p)
let v_int1n = v(int1n)
let v_int2 = v(int2)
let v_vref = v(vref)
let i_short_ua = i(vshort)*1e6
let i_vdd_ua = -i(vdd)*1e6
echo "Operating point: vref $&v_vref V, short current $&i_short_ua uA, analog supply $&i_vdd_ua uA"
echo "v_int1p = $&v_int1p"
echo "v_int1n = $&v_int1n"
echo "v_int2 = $&v_int2"

* noise at baseband and at the chopping frequency
noise v(sense) vdiff dec 20 300 10k 1
noise v(sense) vdiff lin 41 640.3k 650k 1

* split each sweep's output noise by device group, then refer it to the input
* The gm1 devices between the choppers are chopped. The integrator branch and the
* switch drivers after the output chopper stay in baseband. The reset switch is left
* out, because it is off in conversion and its noise current flows through the short.
foreach plotname noise1 noise3
  setplot $plotname
  let gain2 = (onoise_spectrum/inoise_spectrum)^2
  let chopped = 0*frequency
  foreach dev xpref.nsg13_lv_pmos xpnb.nsg13_lv_pmos xncb.nsg13_lv_nmos xncd.nsg13_lv_nmos xpns.nsg13_lv_pmos xnb.nsg13_lv_nmos xchbp.nsg13_lv_pmos xchbn.nsg13_lv_nmos xchdp.nsg13_lv_pmos xchdn.nsg13_lv_nmos xsia.nsg13_lv_nmos xsib.nsg13_lv_nmos xsic.nsg13_lv_nmos xsid.nsg13_lv_nmos xi1a.nsg13_lv_pmos xi1b.nsg13_lv_pmos xm1a.nsg13_lv_pmos xm1b.nsg13_lv_pmos xsnka.nsg13_lv_nmos xsnkb.nsg13_lv_nmos xcasa.nsg13_lv_nmos xcasb.nsg13_lv_nmos xm2a.nsg13_lv_nmos xm2b.nsg13_lv_nmos xr1.nr1 xrnb.nr1 xrsa.nr1 xrsb.nr1 xrref.nr1 xrsm.nr1 xri1a.nr1 xri1b.nr1 xm3a.nsg13_lv_nmos xm3b.nsg13_lv_nmos xcmfa.nsg13_lv_pmos xcmfb.nsg13_lv_pmos xcmca.nsg13_lv_pmos xcmcb.nsg13_lv_pmos xcta.nsg13_lv_pmos xctb.nsg13_lv_pmos xcsa.nsg13_lv_pmos xcra.nsg13_lv_pmos xcsb.nsg13_lv_pmos xcrb.nsg13_lv_pmos xcdi.nsg13_lv_nmos xcmo.nsg13_lv_nmos xcmg.nsg13_lv_pmos xsoa.nsg13_lv_nmos xsob.nsg13_lv_nmos xsoc.nsg13_lv_nmos xsod.nsg13_lv_nmos
    let chopped = chopped + onoise_n.xgm1.$dev^2
  end
  let reset = onoise_n.xgm1.xrst.nsg13_lv_nmos^2
  let unchopped = onoise_spectrum^2 - chopped - reset
  let chopped_in = chopped/gain2
  let unchopped_in = unchopped/gain2
end

* integrate each part over its own band
setplot noise1
let transfer_ua_v = sqrt(gain2[0])
let reset_v2 = integ(reset/gain2)
let reset_uvrms = sqrt(reset_v2[length(reset_v2) - 1])*1e6
echo "Transfer from the input to the short: $&transfer_ua_v uA/V; reset switch left out: $&reset_uvrms uVrms"
let unchopped_v2 = integ(unchopped_in)
let vn_unchopped_uvrms = sqrt(unchopped_v2[length(unchopped_v2) - 1])*1e6
setplot noise3
let chopped_v2 = integ(chopped_in)
let vn_chopped_uvrms = sqrt(chopped_v2[length(chopped_v2) - 1])*1e6
let vn_ap_uvrms = sqrt(vn_chopped_uvrms^2 + noise1.vn_unchopped_uvrms^2)
let vn_unchopped_uvrms = noise1.vn_unchopped_uvrms
echo "vn_chopped_uvrms = $&vn_chopped_uvrms"
echo "vn_unchopped_uvrms = $&vn_unchopped_uvrms"
echo "vn_ap_uvrms = $&vn_ap_uvrms"
rusage
.endc
.end

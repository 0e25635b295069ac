gm1 loop stability and common-mode range with the real bias and DAC

.include ../cells/idac.spice

* supplies
vdd vdd 0 {vdd}
vdd_d vdd_d 0 {vdd_d}
vpd pd 0 0

* stimulus
* The electrode drives 40 mV through 10 kOhm each side, and the DAC code balances it.
* int_rst is high, so the reset switch carries the remainder and int1 has a DC point.
.param code=20
.func sel(k) {k < code ? vdd_d : 0}
vinp ep 0 {0.30 + 0.04}
vinn en 0 0.30
rsp ep inp 10k
rsn en inn 10k
vchop chop 0 0
vrst int_rst 0 {vdd_d}
vfast dac_fast 0 0
vsel0 sel0 0 {sel(0)}
vsel1 sel1 0 {sel(1)}
vsel2 sel2 0 {sel(2)}
vsel3 sel3 0 {sel(3)}
vsel4 sel4 0 {sel(4)}
vsel5 sel5 0 {sel(5)}
vsel6 sel6 0 {sel(6)}
vsel7 sel7 0 {sel(7)}
vsel8 sel8 0 {sel(8)}
vsel9 sel9 0 {sel(9)}
vsel10 sel10 0 {sel(10)}
vsel11 sel11 0 {sel(11)}
vsel12 sel12 0 {sel(12)}
vsel13 sel13 0 {sel(13)}
vsel14 sel14 0 {sel(14)}
vsel15 sel15 0 {sel(15)}
vsel16 sel16 0 {sel(16)}
vsel17 sel17 0 {sel(17)}
vsel18 sel18 0 {sel(18)}
vsel19 sel19 0 {sel(19)}
vsel20 sel20 0 {sel(20)}
vsel21 sel21 0 {sel(21)}
vsel22 sel22 0 {sel(22)}
vsel23 sel23 0 {sel(23)}
vsel24 sel24 0 {sel(24)}
vsel25 sel25 0 {sel(25)}
vsel26 sel26 0 {sel(26)}
vsel27 sel27 0 {sel(27)}
vsel28 sel28 0 {sel(28)}
vsel29 sel29 0 {sel(29)}
vsel30 sel30 0 {sel(30)}

* Tian probe injections at the loop side of each break, off until a run turns them on
ifvfa 0 xgm1.ya dc 0 ac 0
ifvfb 0 xgm1.yb dc 0 ac 0
icmfb 0 xgm1.cmgate dc 0 ac 0

* extra common-mode current into both int1 nodes, for the range sweep
icmx 0 cmx dc 0
vcmx cmx int1p 0
fcmx 0 int1n vcmx 1

* device under test
xbias vdd 0 pd ib_gm1 ib_dac ib_int2 vcm1 vref bias
xgm1 vdd vdd_d 0 inp inn chop int_rst int1p int1n ib_gm1 vcm1 gm1
xdac vdd vdd_d 0 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 int1p int1n ib_dac dac_fast idac

* load
xint2 vdd 0 int1p int1n int2 vref int_rst ib_int2 int2
cw_inp inp 0 10f
cw_inn inn 0 10f
cw_int1p int1p 0 30f
cw_int1n int1n 0 30f
cw_vcm1 vcm1 0 10f
cw_vref vref 0 20f

* options
.options method=gear reltol=1e-4

.control
set num_threads=1
option klu

* common mode at the 40 mV code
op
let logic_high = v(vdd_d)
set logic_high = "$&logic_high"
let int1_cm = (v(int1p) + v(int1n))/2
let cm_err_mv = (int1_cm - v(vcm1))*1000
let cm_reg_ua = @n.xgm1.xmcma.nsg13_lv_pmos[ids]*1e6
echo "int1_cm_err_mv = $&cm_err_mv"
echo "cm_reg_ua = $&cm_reg_ua"

* sweep extra common-mode current until int1 leaves vcm1 by 50 mV
dc icmx -3u 3u 0.2u
let cm_err = (v(int1p) + v(int1n))/2 - v(vcm1)
meas dc range_source when cm_err=0.05
meas dc range_sink when cm_err=-0.05
let cm_range_source_ua = range_source*1e6
let cm_range_sink_ua = -range_sink*1e6
echo "cm_range_source_ua = $&cm_range_source_ua"
echo "cm_range_sink_ua = $&cm_range_sink_ua"

* loop cases: break, injection, node before and after the probe, input and code
set labels = ( cm a_zero b_zero a_p110 b_p110 a_m110 b_m110 )
set probes = ( vloopcm vloopa vloopb vloopa vloopb vloopa vloopb )
set injections = ( icmfb ifvfa ifvfb ifvfa ifvfb ifvfa ifvfb )
set before = ( cmgate ya yb ya yb ya yb )
set after = ( cmreg m2ga m2gb m2ga m2gb m2ga m2gb )
set inputs = ( 0.04 0 0 0.11 0.11 -0.11 -0.11 )
set codes = ( 20 16 16 27 27 5 5 )
set fvf_worst = 180
foreach index 1 2 3 4 5 6 7
  set label = $labels[$index]
  set probe = $probes[$index]
  set injection = $injections[$index]
  set nodea = xgm1.$before[$index]
  set nodeb = xgm1.$after[$index]
  alter vinp dc = 0.30 + $inputs[$index]
  let k = 0
  while k < 31
    set line = "$&k"
    if k < $codes[$index]
      alter vsel{$line} dc = $logic_high
    else
      alter vsel{$line} dc = 0
    end
    let k = k + 1
  end

  * M2 drain against the int1 common mode at zero input
  if $index = 2
    op
    let int1_cm = (v(int1p) + v(int1n))/2
    let drain_a_mv = (v(xgm1.drna) - int1_cm)*1000
    let drain_b_mv = (v(xgm1.drnb) - int1_cm)*1000
    echo "m2_drain_cm_a_mv = $&drain_a_mv"
    echo "m2_drain_cm_b_mv = $&drain_b_mv"
  end

  * voltage injection, then current injection (Tian)
  alter @v.xgm1.{$probe}[acmag] = 1
  ac dec 40 1k 10g
  set voltrun = $curplot
  let tv = -v($nodea)/v($nodeb)
  alter @v.xgm1.{$probe}[acmag] = 0
  alter {$injection} acmag = 1
  ac dec 40 1k 10g
  alter {$injection} acmag = 0
  let iab = -i(v.xgm1.$probe)
  let ti = (1 - iab)/iab
  let loop = ({$voltrun}.tv*ti - 1)/({$voltrun}.tv + ti + 2)

  * margin at the 0 dB crossing
  let loopdb = db(loop)
  let loopph = 180 + cph(loop)*180/pi
  meas ac fc when loopdb=0 fall=1
  meas ac pm find loopph at=fc
  let dcgain = loopdb[0]
  echo "$label loop: $&dcgain dB at 1 kHz, crossing at $&fc Hz"
  if $index = 1
    echo "cm_pm_deg = $&pm"
  else
    echo "fvf_pm_{$label}_deg = $&pm"
    let worst = ($fvf_worst + pm - abs($fvf_worst - pm))/2
    set fvf_worst = "$&worst"
  end
end
echo "fvf_pm_deg = $fvf_worst"
rusage
.endc
.end

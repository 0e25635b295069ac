int2 block bench: step, transconductance, linearity, swing, saturation margins

* supplies
vdd vdd 0 {vdd}
vddh vddh 0 {vdd}
vddc vddc 0 {vdd}
vddb vddb 0 {vdd}
vpd pd 0 0
vref vref 0 0.45

* stimulus
* One DAC code steps int1 by Iu*R_Z1 = 33.3 mV, fed through the source impedance of
* the first integrator. The held copy gets its differential input from vid. Both sit
* at vcm1, the common mode that gm1 holds at int1.
vstep step 0 pwl(0 0 2u 0 2.001u 33.3m)
ep int1ps cm step 0 0.5
en int1ns cm step 0 -0.5
rp int1ps int1p 50k
rn int1ns int1n 50k
vrst rst 0 pwl(0 {vdd_d} 1u {vdd_d} 1.001u 0)
vid id 0 0
eph int1ph cm id 0 0.5
enh int1nh cm id 0 -0.5

* device under test
* Each copy of int2 takes its reference from a bias block of its own, which also gives
* vcm1. The other reference outputs return to the supply.
xb1 vddb 0 pd vddb vddb ib cm ref1 bias
xb2 vddb 0 pd vddb vddb ibh cmh ref2 bias
x1 vdd 0 int1p int1n int2 vref rst ib int2
xh vddh 0 int1ph int1nh out vref 0 ibh int2

* load
xload vddc 0 int2 vref 0 0 qload qbload comp
vhold out 0 0.45

* options
.option method=gear reltol=1e-4

.control
set num_threads=1

* sweep the input with the output held at vref
echo "int2_step: sweeping the differential input"
dc vid -0.5 0.5 2m
let vin = v(id)
let g = deriv(i(vhold))
let centre = 250
let gm0 = g[centre]
let gth = 0.9 * gm0
let k = centre
while (k < length(g) - 1) and (g[k] > gth)
  let k = k + 1
end
let lin_pos = vin[k]
let k = centre
while (k > 0) and (g[k] > gth)
  let k = k - 1
end
let lin_neg = vin[k]
let gm2_us = 1e6 * gm0
let lin_range_mv = 1000 * min(lin_pos, -lin_neg)
echo "gm2_us = $&gm2_us"
echo "lin_range_mv = $&lin_range_mv"

* sweep the held output at +100 mV and -100 mV input
echo "int2_step: sweeping the output at +100 mV input"
alter vid dc=0.1
dc vhold 0 1.2 5m
let vout = v(out)
let isrc = i(vhold)
let centre = 90
let ith = 0.9 * isrc[centre]
let k = centre
while (k < length(isrc) - 1) and (isrc[k] > ith)
  let k = k + 1
end
let int2_max_v = vout[k]
let gout = deriv(isrc)
let gout_ns = -1e9 * gout[centre]
echo "int2_max_v = $&int2_max_v"
echo "gout_ns = $&gout_ns"

echo "int2_step: sweeping the output at -100 mV input"
alter vid dc=-0.1
dc vhold 0 1.2 5m
let vout = v(out)
let isnk = -i(vhold)
let centre = 90
let ith = 0.9 * isnk[centre]
let k = centre
while (k > 0) and (isnk[k] > ith)
  let k = k - 1
end
let int2_min_v = vout[k]
echo "int2_min_v = $&int2_min_v"

* saturation margins at the ends of the swing in lock
* In lock the loop keeps int2 within vref -0.12 V to vref +0.12 V, here 0.33 to 0.57 V.
* Each margin is Vds minus the model's own Vdsat, the smaller of the two devices.
alter vid dc=0
alter vhold dc=0.33
op
let mird = 1000 * (@n.xh.xmmird.nsg13_lv_nmos[vds] - @n.xh.xmmird.nsg13_lv_nmos[vdss])
let miro = 1000 * (@n.xh.xmmiro.nsg13_lv_nmos[vds] - @n.xh.xmmiro.nsg13_lv_nmos[vdss])
let casd = 1000 * (@n.xh.xmcasd.nsg13_lv_nmos[vds] - @n.xh.xmcasd.nsg13_lv_nmos[vdss])
let caso = 1000 * (@n.xh.xmcaso.nsg13_lv_nmos[vds] - @n.xh.xmcaso.nsg13_lv_nmos[vdss])
echo "int2_step: margins at 0.33 V in mV: mirror $&mird and $&miro, cascode $&casd and $&caso"
let mirror_margin_lo_mv = min(mird, miro)
let cascode_margin_lo_mv = min(casd, caso)
echo "mirror_margin_lo_mv = $&mirror_margin_lo_mv"
echo "cascode_margin_lo_mv = $&cascode_margin_lo_mv"

alter vhold dc=0.57
op
let mird = 1000 * (@n.xh.xmmird.nsg13_lv_nmos[vds] - @n.xh.xmmird.nsg13_lv_nmos[vdss])
let miro = 1000 * (@n.xh.xmmiro.nsg13_lv_nmos[vds] - @n.xh.xmmiro.nsg13_lv_nmos[vdss])
let casd = 1000 * (@n.xh.xmcasd.nsg13_lv_nmos[vds] - @n.xh.xmcasd.nsg13_lv_nmos[vdss])
let caso = 1000 * (@n.xh.xmcaso.nsg13_lv_nmos[vds] - @n.xh.xmcaso.nsg13_lv_nmos[vdss])
echo "int2_step: margins at 0.57 V in mV: mirror $&mird and $&miro, cascode $&casd and $&caso"
let mirror_margin_hi_mv = min(mird, miro)
let cascode_margin_hi_mv = min(casd, caso)
echo "mirror_margin_hi_mv = $&mirror_margin_hi_mv"
echo "cascode_margin_hi_mv = $&cascode_margin_hi_mv"

* release reset, then step the input by one DAC code at 2 us
echo "int2_step: stepping the input by one DAC code"
save int2 i(vdd)
tran 1n 2.4u
linearize int2 i(vdd)
let vint2 = v(int2)
let supply = i(vdd)
let slope = (vint2[2300] - vint2[2150]) / 150
let jump = 2 * vint2[2150] - vint2[2300] - vint2[1999]
let step_mv = 1000 * jump

* settling of the jump, with the integrated ramp taken out
let k = 2001
while (k < 2300) and (vint2[k] - vint2[1999] - slope * (k - 2001) < 0.9 * jump)
  let k = k + 1
end
let t_settle_ns = k - 2001
let i_vdd_ua = -1e6 * mean(supply[1200,1990])
echo "step_mv = $&step_mv"
echo "t_settle_ns = $&t_settle_ns"
echo "i_vdd_ua = $&i_vdd_ua"
rusage
.endc

.end

DAC unit currents, one unit at a time

.include ../cells/bias.spice
.include ../cells/idac.spice

* supplies
vdd vdd 0 {vdd}
vddd vdd_d 0 {vdd_d}
vpd pd 0 0

* stimulus
* One more unit every microsecond with the gate-line filter bypassed, so each step
* settles within its microsecond. Unit 0 turns off again at 32.2 us for the falling edge.
vfast fast_src 0 {vdd_d}
rfast fast_src fast 1k

vs0 s0_src 0 pwl(0 0 1.000u 0 1.001u {vdd_d} 32.200u {vdd_d} 32.201u 0)
rs0 s0_src s0 1k
vs1 s1_src 0 pwl(0 0 2.000u 0 2.001u {vdd_d})
rs1 s1_src s1 1k
vs2 s2_src 0 pwl(0 0 3.000u 0 3.001u {vdd_d})
rs2 s2_src s2 1k
vs3 s3_src 0 pwl(0 0 4.000u 0 4.001u {vdd_d})
rs3 s3_src s3 1k
vs4 s4_src 0 pwl(0 0 5.000u 0 5.001u {vdd_d})
rs4 s4_src s4 1k
vs5 s5_src 0 pwl(0 0 6.000u 0 6.001u {vdd_d})
rs5 s5_src s5 1k
vs6 s6_src 0 pwl(0 0 7.000u 0 7.001u {vdd_d})
rs6 s6_src s6 1k
vs7 s7_src 0 pwl(0 0 8.000u 0 8.001u {vdd_d})
rs7 s7_src s7 1k
vs8 s8_src 0 pwl(0 0 9.000u 0 9.001u {vdd_d})
rs8 s8_src s8 1k
vs9 s9_src 0 pwl(0 0 10.000u 0 10.001u {vdd_d})
rs9 s9_src s9 1k
vs10 s10_src 0 pwl(0 0 11.000u 0 11.001u {vdd_d})
rs10 s10_src s10 1k
vs11 s11_src 0 pwl(0 0 12.000u 0 12.001u {vdd_d})
rs11 s11_src s11 1k
vs12 s12_src 0 pwl(0 0 13.000u 0 13.001u {vdd_d})
rs12 s12_src s12 1k
vs13 s13_src 0 pwl(0 0 14.000u 0 14.001u {vdd_d})
rs13 s13_src s13 1k
vs14 s14_src 0 pwl(0 0 15.000u 0 15.001u {vdd_d})
rs14 s14_src s14 1k
vs15 s15_src 0 pwl(0 0 16.000u 0 16.001u {vdd_d})
rs15 s15_src s15 1k
vs16 s16_src 0 pwl(0 0 17.000u 0 17.001u {vdd_d})
rs16 s16_src s16 1k
vs17 s17_src 0 pwl(0 0 18.000u 0 18.001u {vdd_d})
rs17 s17_src s17 1k
vs18 s18_src 0 pwl(0 0 19.000u 0 19.001u {vdd_d})
rs18 s18_src s18 1k
vs19 s19_src 0 pwl(0 0 20.000u 0 20.001u {vdd_d})
rs19 s19_src s19 1k
vs20 s20_src 0 pwl(0 0 21.000u 0 21.001u {vdd_d})
rs20 s20_src s20 1k
vs21 s21_src 0 pwl(0 0 22.000u 0 22.001u {vdd_d})
rs21 s21_src s21 1k
vs22 s22_src 0 pwl(0 0 23.000u 0 23.001u {vdd_d})
rs22 s22_src s22 1k
vs23 s23_src 0 pwl(0 0 24.000u 0 24.001u {vdd_d})
rs23 s23_src s23 1k
vs24 s24_src 0 pwl(0 0 25.000u 0 25.001u {vdd_d})
rs24 s24_src s24 1k
vs25 s25_src 0 pwl(0 0 26.000u 0 26.001u {vdd_d})
rs25 s25_src s25 1k
vs26 s26_src 0 pwl(0 0 27.000u 0 27.001u {vdd_d})
rs26 s26_src s26 1k
vs27 s27_src 0 pwl(0 0 28.000u 0 28.001u {vdd_d})
rs27 s27_src s27 1k
vs28 s28_src 0 pwl(0 0 29.000u 0 29.001u {vdd_d})
rs28 s28_src s28 1k
vs29 s29_src 0 pwl(0 0 30.000u 0 30.001u {vdd_d})
rs29 s29_src s29 1k
vs30 s30_src 0 pwl(0 0 31.000u 0 31.001u {vdd_d})
rs30 s30_src s30 1k

* device under test
xbias vdd 0 pd ib_gm1 ib_dac ib_int2 vcm1 vref bias
vib ib_dac ib 0
xdac vdd vdd_d 0 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 int1p int1n ib fast idac

* load
* The bias block's other outputs see their usual diodes, and the integrator nodes sit
* at the common mode.
xlg ib_gm1 ib_gm1 vdd vdd sg13_lv_pmos w=2u l=4u
xli ib_int2 ib_int2 vdd vdd sg13_lv_pmos w=1u l=4u
vp int1p 0 0.35
vn int1n 0 0.35

* The rppd resistor stands for R1 of gm1 and turns the unit current into the step.
vr r1a 0 0.1
xr1 r1a 0 0 rppd w=1u l=109u

.control
set num_threads=1
option method=gear reltol=1e-4

* cascode margins and master voltages at code 0
op
let master_margin = abs(@n.xdac.xsteer.xmc0.nsg13_lv_pmos[vds]) - abs(@n.xdac.xsteer.xmc0.nsg13_lv_pmos[vdss])
let unit_margin = abs(@n.xdac.xsteer.xmk0.nsg13_lv_pmos[vds]) - abs(@n.xdac.xsteer.xmk0.nsg13_lv_pmos[vdss])
let casc_margin_mv = 500 * (master_margin + unit_margin - abs(master_margin - unit_margin))
let source_vds_mv = 1e3 * (v(vdd) - v(xdac.am))
let master_vds_mv = 1e3 * (v(xdac.am) - v(ib))
echo "casc_margin_mv = $&casc_margin_mv"
echo "source_vds_mv = $&source_vds_mv"
echo "master_vds_mv = $&master_vds_mv"

tran 5n 33u

* unit 0's cascode drain around its two edges
* A floating x shows as a rise, because the unit pushes its current into it. The dip
* is the feedthrough of the switch gates.
meas tran x_rest1 avg v(xdac.xsteer.x0) from=0.9u to=0.99u
meas tran x_high1 max v(xdac.xsteer.x0) from=0.99u to=1.2u
meas tran x_low1 min v(xdac.xsteer.x0) from=0.99u to=1.2u
meas tran x_rest2 avg v(xdac.xsteer.x0) from=32.1u to=32.19u
meas tran x_high2 max v(xdac.xsteer.x0) from=32.19u to=32.4u
meas tran x_low2 min v(xdac.xsteer.x0) from=32.19u to=32.4u
let rise1 = x_high1 - x_rest1
let rise2 = x_high2 - x_rest2
let dip1 = x_rest1 - x_low1
let dip2 = x_rest2 - x_low2
let x_float_mv = 500 * (rise1 + rise2 + abs(rise1 - rise2))
let x_dip_mv = 500 * (dip1 + dip2 + abs(dip1 - dip2))
echo "x_float_mv = $&x_float_mv"
echo "x_dip_mv = $&x_dip_mv"

* resample on a 5 ns grid so that windows are index ranges
linearize i(vp) i(vr) i(vib)
let ip = vector(32)
let k = 0
while k < 32
  let i1 = (k + 0.7) * 200
  let i2 = (k + 0.95) * 200
  let ip[k] = mean(i(vp)[i1,i2])
  let k = k + 1
end

* each unit is the difference of consecutive codes
let unit = vector(31)
let k = 0
while k < 31
  let unit[k] = ip[k+1] - ip[k]
  let k = k + 1
end
let iu = mean(unit)
let dev = unit - iu
let sigma = sqrt(mean(dev * dev) * 31 / 30)
let unit_sigma_pct = 100 * sigma / iu
let iu_na = iu * 1e9
let imaster = abs(mean(i(vib)[140,190]))
let unit_ratio = iu / (imaster / 6)
let rref = -0.1 / mean(i(vr)[200,400])
let step_mv = iu * rref * 1e3

echo "unit_sigma_pct = $&unit_sigma_pct"
echo "iu_na = $&iu_na"
echo "unit_ratio = $&unit_ratio"
echo "step_mv = $&step_mv"
rusage
.endc

.end

DAC unit currents, DC solve of the array

.include ../cells/bias.spice
.include ../cells/idac.spice
.include ../cells/idac_steer.spice

* supplies
vdd vdd 0 {vdd}
vddd vdd_d 0 {vdd_d}
vpd pd 0 0

* stimulus
* Every unit steered to int1p, with the gate-line filter bypassed as in the wake wait.
vfast fast 0 {vdd_d}
vsel sel 0 {vdd_d}

* device under test
xbias vdd 0 pd ib_gm1 ib_dac ib_int2 vcm1 vref bias
vib ib_dac ib 0
xdac vdd vdd_d 0 sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel int1p int1n ib fast idac

* load
.include dac_load.spice

* The rppd resistor stands for R1 of gm1 and turns the unit current into the step.
vr r1a 0 0.1
xr1 r1a 0 0 rppd w=1u l=109u

.control
set num_threads=1
option method=gear reltol=1e-4
op

* cascode margins and master voltages
let master_margin = abs(@n.xdac.xsteer.xmc0.nsg13_lv_pmos[vds]) - abs(@n.xdac.xsteer.xmc0.nsg13_lv_pmos[vdss])
let unit_margin = abs(@n.xdac.xsteer.xmk0.nsg13_lv_pmos[vds]) - abs(@n.xdac.xsteer.xmk0.nsg13_lv_pmos[vdss])
let casc_margin_mv = 500 * (master_margin + unit_margin - abs(master_margin - unit_margin))
let source_vds_mv = 1e3 * (v(vdd) - v(xdac.am))
let master_vds_mv = 1e3 * (v(xdac.am) - v(ib))
echo "casc_margin_mv = $&casc_margin_mv"
echo "source_vds_mv = $&source_vds_mv"
echo "master_vds_mv = $&master_vds_mv"

* unit currents through their cascodes
let unit = vector(31)
let unit[0] = abs(@n.xdac.xsteer.xmk0.nsg13_lv_pmos[ids])
let unit[1] = abs(@n.xdac.xsteer.xmk1.nsg13_lv_pmos[ids])
let unit[2] = abs(@n.xdac.xsteer.xmk2.nsg13_lv_pmos[ids])
let unit[3] = abs(@n.xdac.xsteer.xmk3.nsg13_lv_pmos[ids])
let unit[4] = abs(@n.xdac.xsteer.xmk4.nsg13_lv_pmos[ids])
let unit[5] = abs(@n.xdac.xsteer.xmk5.nsg13_lv_pmos[ids])
let unit[6] = abs(@n.xdac.xsteer.xmk6.nsg13_lv_pmos[ids])
let unit[7] = abs(@n.xdac.xsteer.xmk7.nsg13_lv_pmos[ids])
let unit[8] = abs(@n.xdac.xsteer.xmk8.nsg13_lv_pmos[ids])
let unit[9] = abs(@n.xdac.xsteer.xmk9.nsg13_lv_pmos[ids])
let unit[10] = abs(@n.xdac.xsteer.xmk10.nsg13_lv_pmos[ids])
let unit[11] = abs(@n.xdac.xsteer.xmk11.nsg13_lv_pmos[ids])
let unit[12] = abs(@n.xdac.xsteer.xmk12.nsg13_lv_pmos[ids])
let unit[13] = abs(@n.xdac.xsteer.xmk13.nsg13_lv_pmos[ids])
let unit[14] = abs(@n.xdac.xsteer.xmk14.nsg13_lv_pmos[ids])
let unit[15] = abs(@n.xdac.xsteer.xmk15.nsg13_lv_pmos[ids])
let unit[16] = abs(@n.xdac.xsteer.xmk16.nsg13_lv_pmos[ids])
let unit[17] = abs(@n.xdac.xsteer.xmk17.nsg13_lv_pmos[ids])
let unit[18] = abs(@n.xdac.xsteer.xmk18.nsg13_lv_pmos[ids])
let unit[19] = abs(@n.xdac.xsteer.xmk19.nsg13_lv_pmos[ids])
let unit[20] = abs(@n.xdac.xsteer.xmk20.nsg13_lv_pmos[ids])
let unit[21] = abs(@n.xdac.xsteer.xmk21.nsg13_lv_pmos[ids])
let unit[22] = abs(@n.xdac.xsteer.xmk22.nsg13_lv_pmos[ids])
let unit[23] = abs(@n.xdac.xsteer.xmk23.nsg13_lv_pmos[ids])
let unit[24] = abs(@n.xdac.xsteer.xmk24.nsg13_lv_pmos[ids])
let unit[25] = abs(@n.xdac.xsteer.xmk25.nsg13_lv_pmos[ids])
let unit[26] = abs(@n.xdac.xsteer.xmk26.nsg13_lv_pmos[ids])
let unit[27] = abs(@n.xdac.xsteer.xmk27.nsg13_lv_pmos[ids])
let unit[28] = abs(@n.xdac.xsteer.xmk28.nsg13_lv_pmos[ids])
let unit[29] = abs(@n.xdac.xsteer.xmk29.nsg13_lv_pmos[ids])
let unit[30] = abs(@n.xdac.xsteer.xmk30.nsg13_lv_pmos[ids])

* spread about the mean, master ratio and step
let iu = mean(unit)
let dev = unit - iu
let sigma = sqrt(mean(dev * dev) * 31 / 30)
let unit_sigma_pct = 100 * sigma / iu
let iu_na = iu * 1e9
let unit_ratio = iu / (abs(i(vib)) / 6)
let step_mv = iu * (0.1 / abs(i(vr))) * 1e3
let total_ua = abs(i(vp)) * 1e6
let units_ua = 31 * iu * 1e6
echo "unit_sigma_pct = $&unit_sigma_pct"
echo "iu_na = $&iu_na"
echo "unit_ratio = $&unit_ratio"
echo "step_mv = $&step_mv"
echo "total_ua = $&total_ua"
echo "units_ua = $&units_ua"
rusage
.endc

.end

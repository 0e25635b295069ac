copdds characterisation: DAC unit currents with the kit's mismatch

.include setup_mismatch.spice
.include code.spice

* supplies
vdd vdd 0 {vdd}
vdd_d vdd_d 0 {vdd_d}
vpd pd 0 0
vfast dac_fast 0 0

* bias block and DAC, each unit's drain held at vcm1
* The bias block's other outputs see diodes in place of gm1 and int2, as in
* benches/dac_units.sp; only the ratios of the units are taken from this run.
xbias vdd 0 pd ib_gm1 ib_dac ib_int2 vcm1 vref bias
xdac vdd vdd_d 0 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 dp dn ib_dac dac_fast idac
xlg ib_gm1 ib_gm1 vdd vdd sg13_lv_pmos w=2u l=4u
xli ib_int2 ib_int2 vdd vdd sg13_lv_pmos w=1u l=4u
ecm hcm 0 vcm1 0 1
vdp dp hcm 0
vdn dn hcm 0

.options method=gear reltol=1e-4

.control
set num_threads=1
option noopiter
op
let k = 0
while k < 31
  set kk = "$&k"
  let mm_unit_{$kk} = abs(@n.xdac.xsteer.xmk{$kk}.nsg13_lv_pmos[ids])
  print mm_unit_{$kk}
  let k = k + 1
end
let mm_total_a = i(vdp) + i(vdn)
print mm_total_a
rusage
.endc
.end

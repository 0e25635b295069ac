copdds characterisation: gm1 static curve, DAC units and int1 leaks

.include setup.spice

* supplies
vdd vdd 0 {vdd}
vdd_d vdd_d 0 {vdd_d}
vpd pd 0 0

* electrode: inn at 0.30 V, inp at 0.30 V + vid, each through 10 kOhm
vcm ecm 0 0.30
vid ep ecm 0
rinp ep inp 10k
rinn ecm inn 10k

* static logic: chopper phase and code set from the control section
vchop chop 0 0
vrst int_rst 0 0
vfast dac_fast 0 0
vsel0 sel0 0 0
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
vsel4 sel4 0 0
vsel5 sel5 0 0
vsel6 sel6 0 0
vsel7 sel7 0 0
vsel8 sel8 0 0
vsel9 sel9 0 0
vsel10 sel10 0 0
vsel11 sel11 0 0
vsel12 sel12 0 0
vsel13 sel13 0 0
vsel14 sel14 0 0
vsel15 sel15 0 0
vsel16 sel16 0 0
vsel17 sel17 0 0
vsel18 sel18 0 0
vsel19 sel19 0 0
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

* blocks as joined in cells/channel.spice
* gm1 and the DAC drive int1 through separate fixture sources, so each current is
* read alone. Both sides sit at vcm1 plus or minus half of v1.
xbias vdd 0 pd ib_gm1 ib_dac ib_int2 vcm1 vref bias
xgm1 vdd vdd_d 0 inp inn chop int_rst gp gn ib_gm1 vcm1 gm1
xdac vdd vdd_d 0 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 dp dn ib_dac dac_fast idac
xint2 vdd 0 gp gn int2 vref int_rst ib_int2 int2

* int1 fixtures
* Both sides sit at vcm1, moved apart by 10 mV per volt of vside.
ecm hcm 0 vcm1 0 1
vside side 0 0
egp hp hcm side 0 0.005
egn hn hcm side 0 -0.005
vgp gp hp 0
vgn gn hn 0
vdp dp hp 0
vdn dn hn 0

.options method=gear reltol=1e-4

.control
set num_threads=1
option noopiter klu
let vd = const.vdd_d
let vin = const.vin
set vd = "$&vd"
set vin = "$&vin"

* nearest code from a first solve at code 16
let k = 0
while k < 16
  set kk = "$&k"
  alter vsel$kk dc = $vd
  let k = k + 1
end
alter vid dc = $vin
op
let ig = i(vgn) - i(vgp)
let iu = (i(vdp) + i(vdn))/31
let code = floor(15.5 + ig/2/iu + 0.5)
let code = code*(code gt 0)
let code = code - (code - 31)*(code gt 31)
set code = "$&code"

* case code: units 0 to code - 1 to int1p
let k = 0
while k < 31
  set kk = "$&k"
  if k < $code
    alter vsel$kk dc = $vd
  else
    alter vsel$kk dc = 0
  end
  let k = k + 1
end
echo "case_code = $code"

* unit currents from the cascodes
let k = 0
while k < 31
  set kk = "$&k"
  save @n.xdac.xsteer.xmk{$kk}.nsg13_lv_pmos[ids]
  let k = k + 1
end
save all

* static curve in each chopper phase, with int1 held -10, 0 and +10 mV apart in the
* first; M3's output conductance sets the leak, and the chopper only swaps its sides
alter vchop dc = 0
dc vside -1 1 1 vid -0.11 0.1101 0.005
let igm = i(vgn) - i(vgp)
let idac = i(vdp) - i(vdn)
let k = 0
while k < length(igm)
  set kk = "$&k"
  let gm1_i0_{$kk} = igm[k]
  let dac_i0_{$kk} = idac[k]
  print gm1_i0_{$kk} dac_i0_{$kk}
  let k = k + 1
end
let v1 = v(gp) - v(gn)
let int1_v1_lo = v1[0]
let int1_v1_hi = v1[2]
let vcm1_v = v(vcm1)[1]
print int1_v1_lo int1_v1_hi vcm1_v
let k = 0
while k < 31
  set kk = "$&k"
  let dac_unit_{$kk} = abs(@n.xdac.xsteer.xmk{$kk}.nsg13_lv_pmos[ids][1])
  print dac_unit_{$kk}
  let k = k + 1
end

alter vchop dc = $vd
dc vid -0.11 0.1101 0.005
let igm = i(vgn) - i(vgp)
let idac = i(vdp) - i(vdn)
let k = 0
while k < length(igm)
  set kk = "$&k"
  let gm1_i1_{$kk} = igm[k]
  let dac_i1_{$kk} = idac[k]
  print gm1_i1_{$kk} dac_i1_{$kk}
  let k = k + 1
end

* integrator elements as simulated
let rz1_ohm = @n.xgm1.xrzp.nr1[r_dc] + @n.xgm1.xrzn.nr1[r_dc]
let c1_f = @c.xgm1.xc1a.c1[capacitance] + @c.xgm1.xc1b.c1[capacitance]
let rz2_ohm = @n.xint2.xrz.nr1[r_dc]
let c2_f = @c.xint2.xcint.c1[capacitance]
print rz1_ohm c1_f rz2_ohm c2_f
rusage
.endc
.end

gm1 transfer and headroom with int1 held at 0.35 V

* supplies
vdd vdd 0 {vdd}
vdd_d vdd_d 0 {vdd_d}
vdac vdac 0 {vdd}
iref ib 0 1u
vcm1 vcm1 0 0.35

* stimulus
* electrode: inn at vcm, inp at vcm + vid, both through 10 kOhm
vcm vcm 0 0.30
vid inp_src vcm 0
rinp inp_src inp 10k
rinn vcm inn 10k
vchop chop 0 0
vrst int_rst 0 0

* device under test
xgm vdd vdd_d 0 inp inn chop int_rst int1p int1n ib vcm1 gm1

* load
* int1 held at the common mode, with the DAC stand-in of 5.15 uA per node
vholdp int1p 0 0.35
vholdn int1n 0 0.35
idacp vdac int1p 5.15u
idacn vdac int1n 5.15u

* replica of R1 for the ideal transconductance at this corner
vr1 r1top 0 1
xr1ref r1top 0 0 rppd w=1u l=109u

* options
.options method=gear reltol=1e-4

.control
set num_threads=1

* block current at vid = 0, reference current included
op
let ivdd = -i(vdd)*1e6
let r1 = 1/(-i(vr1))
echo "i_vdd_ua = $&ivdd"
echo "R1 replica $&r1 Ohm"
let m2_drain_int1_mv = (v(xgm.drna) - 0.35)*1000
echo "m2_drain_int1_mv = $&m2_drain_int1_mv"
let gideal = 2/r1
set gideal = "$&gideal"

* transfer over vid in both chopper phases
set hx = 10
set hy = 10
set hc = 10
set gsum = 0
set errmax = 0
foreach phase 0 1
  alter vchop dc = $phase*{vdd_d}
  dc vid -0.12 0.12 0.01
  let idiff = i(vholdn) - i(vholdp)
  let im110 = idiff[1]
  let im40 = idiff[8]
  let i0 = idiff[12]
  let ip40 = idiff[16]
  let ip110 = idiff[23]
  let g40 = (ip40 - im40)/0.08
  let gsum = $gsum + g40
  set gsum = "$&gsum"
  let e1 = abs((im110 - i0)/(-0.11)/$gideal - 1)*100
  let e2 = abs((im40 - i0)/(-0.04)/$gideal - 1)*100
  let e3 = abs((ip40 - i0)/0.04/$gideal - 1)*100
  let e4 = abs((ip110 - i0)/0.11/$gideal - 1)*100
  let err = $errmax
  let err = (err + e1 + abs(err - e1))/2
  let err = (err + e2 + abs(err - e2))/2
  let err = (err + e3 + abs(err - e3))/2
  let err = (err + e4 + abs(err - e4))/2
  set errmax = "$&err"
  echo "phase $phase: gm at +-40 mV $&g40 S, offset current $&i0 A"
  echo "errors at -110 -40 +40 +110 mV: $&e1 $&e2 $&e3 $&e4 %"
  let sel = abs(v(inp) - v(inn)) lt 0.111
  let hxv = {vdd} - (v(xgm.xa) + v(xgm.xb) + abs(v(xgm.xa) - v(xgm.xb)))/2 + 10*(1 - sel)
  let hya = v(xgm.xa) - v(xgm.ya)
  let hyb = v(xgm.xb) - v(xgm.yb)
  let hyv = (hya + hyb - abs(hya - hyb))/2 + 10*(1 - sel)
  let hca = v(xgm.xa) - v(xgm.drna)
  let hcb = v(xgm.xb) - v(xgm.drnb)
  let hcv = (hca + hcb - abs(hca - hcb))/2 + 10*(1 - sel)
  let hx = (vecmin(hxv) + $hx - abs(vecmin(hxv) - $hx))/2
  let hy = (vecmin(hyv) + $hy - abs(vecmin(hyv) - $hy))/2
  let hc = (vecmin(hcv) + $hc - abs(vecmin(hcv) - $hc))/2
  set hx = "$&hx"
  set hy = "$&hy"
  set hc = "$&hc"
end
let gm = $gsum/2*1e6
echo "gm_us = $&gm"
echo "gm_err_pct = $errmax"

* headroom over the input common mode at vid = 0
alter vid dc = 0
foreach phase 0 1
  alter vchop dc = $phase*{vdd_d}
  dc vcm 0.2 0.4 0.01
  let hxv = {vdd} - (v(xgm.xa) + v(xgm.xb) + abs(v(xgm.xa) - v(xgm.xb)))/2
  let hya = v(xgm.xa) - v(xgm.ya)
  let hyb = v(xgm.xb) - v(xgm.yb)
  let hyv = (hya + hyb - abs(hya - hyb))/2
  let hca = v(xgm.xa) - v(xgm.drna)
  let hcb = v(xgm.xb) - v(xgm.drnb)
  let hcv = (hca + hcb - abs(hca - hcb))/2
  let hx = (vecmin(hxv) + $hx - abs(vecmin(hxv) - $hx))/2
  let hy = (vecmin(hyv) + $hy - abs(vecmin(hyv) - $hy))/2
  let hc = (vecmin(hcv) + $hc - abs(vecmin(hcv) - $hc))/2
  set hx = "$&hx"
  set hy = "$&hy"
  set hc = "$&hc"
end
let hxmv = $hx*1000
let hymv = $hy*1000
let hcmv = $hc*1000
echo "vdd_x_min_mv = $&hxmv"
echo "x_y_min_mv = $&hymv"
echo "cascode_vds_min_mv = $&hcmv"

* int1 leak: the input offset that 10 mV of int1 differential voltage makes, as int2's
* offset leaves on int1 in the closed loop, over both chopper phases at vid = 0
alter vid dc = 0
set leak = 0
foreach phase 0 1
  alter vchop dc = $phase*{vdd_d}
  alter vholdp dc = 0.355
  alter vholdn dc = 0.345
  op
  let ihi = i(vholdn) - i(vholdp)
  set ihi = "$&ihi"
  alter vholdp dc = 0.345
  alter vholdn dc = 0.355
  op
  let ilo = i(vholdn) - i(vholdp)
  let leak = abs($ihi - ilo)/2/($gsum/2)*1e6
  let leak = (leak + $leak + abs(leak - $leak))/2
  set leak = "$&leak"
end
alter vholdp dc = 0.35
alter vholdn dc = 0.35
echo "int1_leak_uv_per_10mv = $leak"
rusage
.endc
.end

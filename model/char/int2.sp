copdds characterisation: int2 transfer, limits, settling, and the comparator's trip point

.include setup.spice

* supplies
* ib_gm1 and ib_dac return to the supply, as in benches/int2_step.sp.
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vddc vddc 0 {vdd}
vpd pd 0 0

* int1 around vcm1: v1 from vin1, through the first integrator's resistor halves
ecm hcm 0 vcm1 0 1
vin1 d1 0 0
ep int1ps hcm d1 0 0.5
en int1ns hcm d1 0 -0.5
rp int1ps int1p 50k
rn int1ns int1n 50k

* logic: reset, comparator enable and the 10.24 MHz clock, all set from the control section
vrst int_rst 0 0
ven cmp_en 0 0
vclk clk_src 0 0
rclk clk_src clk 200

* blocks as joined in cells/channel.spice
xbias vddb 0 pd vddb vddb ib_int2 vcm1 vref bias
xint2 vdd 0 int1p int1n int2 vreset int_rst ib_int2 int2
xcomp vddc 0 int2 vref clk cmp_en q qb comp

* reset level of int2, vref plus an offset that the trip search sets
erst vrx 0 vref 0 1
vreset vreset vrx pwl(0 0 1 0)

* output fixtures, connected only for the DC sweeps
* The transfer holds the output at vref through a copy of it. The output sweeps hold
* it at fixed levels instead, because a held copy of vref found a latched operating
* point with vref near -0.9 V below vref - 20 mV.
eref hr 0 vref 0 1
vout ho hr 0
rhold ho int2 1
vlevel hl 0 0.45
rlevel hl int2 1e12

* wire loads of the channel
cw_int1p int1p 0 30f
cw_int1n int1n 0 30f
cw_int2 int2 0 5f
cw_vref vref 0 20f
cw_vcm1 vcm1 0 10f
cw_ib_int2 ib_int2 0 10f
cw_clk clk 0 10f
cw_q q 0 5f

.options method=gear reltol=1e-4

.control
set num_threads=1
let vd = const.vdd_d
set vd = "$&vd"
let per = const.period

* transfer with the output held at vref
dc vin1 -0.4 0.4001 0.005
let i2 = i(vout)
let k = 0
while k < length(i2)
  set kk = "$&k"
  let int2_i_{$kk} = i2[k]
  print int2_i_{$kk}
  let k = k + 1
end
let k = 1
while (k < length(i2) - 1) and (i2[k] < 0)
  let k = k + 1
end
let vsweep = v(d1)
let v0 = vsweep[k-1] - i2[k-1]*(vsweep[k] - vsweep[k-1])/(i2[k] - i2[k-1])
let gm = (i2[k] - i2[k-1])/(vsweep[k] - vsweep[k-1])
set v0 = "$&v0"
set gm = "$&gm"

* output current against the held output at +100 mV and -100 mV of v1
let vr = v(vref)[80]
let lo = vr - 0.35
let hi = vr + 0.7001
set lo = "$&lo"
set hi = "$&hi"
let int2_vref_v = vr
print int2_vref_v

* output conductance at the zero of the transfer, output held 20 mV either side of vref
alter vin1 dc = $v0
dc vout -0.02 0.0201 0.02
let i2 = i(vout)
let int2_go_s = (i2[0] - i2[2])/0.04
print int2_go_s

alter rhold = 1e12
alter rlevel = 1
alter vin1 dc = 0.1
dc vlevel $lo $hi 0.005
let i2 = i(vlevel)
let int2_vref_src_lo = v(vref)[0]
let int2_vref_src_hi = v(vref)[length(i2) - 1]
print int2_vref_src_lo int2_vref_src_hi
let k = 0
while k < length(i2)
  set kk = "$&k"
  let int2_src_{$kk} = i2[k]
  print int2_src_{$kk}
  let k = k + 1
end
alter vin1 dc = -0.1
dc vlevel $lo $hi 0.005
let i2 = -i(vlevel)
let k = 0
while k < length(i2)
  set kk = "$&k"
  let int2_snk_{$kk} = i2[k]
  print int2_snk_{$kk}
  let k = k + 1
end

* settling: release the reset, then step v1 by 20 mV with the comparator in reset
alter rlevel = 1e12
alter @vin1[pwl] = [ 0 0 0.3e-6 0 0.301e-6 0.02 ]
alter @vrst[pwl] = [ 0 $vd 0.1e-6 $vd 0.1005e-6 0 ]
save v(int2) v(vref)
tran 0.5n 0.7u
linearize v(int2) v(vref)
let v2 = v(int2) - v(vref)
let tv = time
let step = tv[1] - tv[0]
let ks = floor(0.301u/step + 0.5)
let ka = floor(0.55u/step + 0.5)
let kb = length(v2) - 1
let slope = (v2[kb] - v2[ka])/(tv[kb] - tv[ka])
let jump = v2[ka] - slope*(tv[ka] - tv[ks]) - v2[ks]
let deficit = v2[ks] + jump + slope*(tv - tv[ks]) - v2
let area = 0
let k = ks
while k < kb
  let area = area + deficit[k]*step
  let k = k + 1
end
let int2_step_jump_v = jump
let int2_step_slope = slope
let int2_step_area = area
print int2_step_jump_v int2_step_slope int2_step_area
* trip point, with the comparator clocked as in the loop
* int2 stays in reset with its input at v0, so its output follows the reset level
* through the reset switch and the search does not depend on R_Z2 and C2. A first run
* ramps that level from -30 to +30 mV over 24 clocks and brackets the trip within a few
* mV. A second run starts 1 mV below the bracket and ramps at 0.4 mV a clock.
let c2 = @c.xint2.xcint.c1[capacitance]
let rz2 = @n.xint2.xrz.nr1[r_dc]
let comp_hold_c = @c.xcomp.xcholdp.c1[capacitance]
print comp_hold_c
let ta = 2.5*per
let tb = ta + 2*per
let tc = ta + 24*per
let tstop = tc + 2*per
let tfine = ta + 26*per
let fine_end = 26*0.4e-3
alter @vin1[pwl] = [ 0 $v0 1 $v0 ]
alter @vrst[pwl] = [ 0 $vd 1 $vd ]
alter @vreset[pwl] = [ 0 -0.03 $&ta -0.03 $&tc 0.03 ]
alter ven dc = $vd
let hi = per/2 - 1n
alter @vclk[pulse] = [ 0 $vd 0 1n 1n $&hi $&per ]
let lead = 1e-3
set tb = "$&tb"
set ta = "$&ta"
set tstop = "$&tstop"
set tfine = "$&tfine"
set per = "$&per"
set lead = "$&lead"
set fine_end = "$&fine_end"
let half = $vd/2
set half = "$&half"
save v(int2) v(vref) v(q)

foreach run coarse fine
  tran 5n $tstop
  let v2 = v(int2) - v(vref)
  meas tran q_start find v(q) at=$tb
  meas tran t_flip when v(q)=$half rise=1 from=$tb
  let n = floor(t_flip/$per)
  let t_hi = n*$per - 1n
  let t_lo = t_hi - $per
  meas tran v2_hi find v2 at=$&t_hi
  meas tran v2_lo find v2 at=$&t_lo
  let tend = $tstop - 1n
  meas tran q_end find v(q) at=$&tend
  let comp_{$run}_q_start = q_start
  let comp_{$run}_q_end = q_end
  let comp_{$run}_before = v2_lo
  let comp_{$run}_after = v2_hi
  print comp_{$run}_q_start comp_{$run}_q_end comp_{$run}_before comp_{$run}_after

  * second run: start below the bracket, then a slow ramp
  let start = v2_lo - $lead
  let finish = start + $fine_end
  alter @vreset[pwl] = [ 0 $&start $ta $&start $tfine $&finish ]
  set tstop = $tfine
end
rusage
.endc
.end

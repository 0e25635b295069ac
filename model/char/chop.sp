copdds characterisation: gm1 with the chopper running

.include setup.spice
.include code.spice

* supplies
vdd vdd 0 {vdd}
vdd_d vdd_d 0 {vdd_d}
vpd pd 0 0

* electrode: 0 V for the first chopper period, then the case input, each side
* through 10 kOhm; the input steps 1.5 clocks before the next chopper edge
vcm ecm 0 0.30
vid ep ecm pwl(0 0 {tedge + 14.5*period} 0 {tedge + 14.5*period + 1n} {vin})
rinp ep inp 10k
rinn ecm inn 10k

* chopper from the logic at fs/16, first edge at tedge
vchop chop 0 pulse(0 {vdd_d} {tedge} 0.5n 0.5n {8*period - 0.5n} {16*period})
vrst int_rst 0 0
vfast dac_fast 0 0

* blocks as joined in cells/channel.spice
xbias vdd 0 pd ib_gm1 ib_dac ib_int2 vcm1 vref bias
xgm1 vdd vdd_d 0 inp inn chop int_rst gp gn ib_gm1 vcm1 gm1
xdac vdd vdd_d 0 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 dp dn ib_dac dac_fast idac
xint2 vdd 0 gp gn int2 vref int_rst ib_int2 int2

* int1 fixtures at vcm1
ecm hcm 0 vcm1 0 1
vgp gp hcm 0
vgn gn hcm 0
vdp dp hcm 0
vdn dn hcm 0

* wire loads of the channel
cw_inp inp 0 10f
cw_inn inn 0 10f
cw_chop chop 0 15f
cw_vcm1 vcm1 0 10f
cw_ib_gm1 ib_gm1 0 10f
cw_ib_dac ib_dac 0 10f

.options method=gear reltol=1e-4

.control
set num_threads=1
save i(vgp) i(vgn)
let tstop = const.tedge + 33*const.period
tran 5n $&tstop

* one chopper period at 0 V from the DC point, and one at the case input that starts
* two clocks after the step
let igm = i(vgn) - i(vgp)
let ta = const.tedge - 2*const.period
let tb = ta + 16*const.period
let tc = const.tedge + 16.5*const.period
let td = tc + 16*const.period
meas tran q0 integ igm from=$&ta to=$&tb
meas tran q1 integ igm from=$&tc to=$&td
let chop_i_zero = q0/(tb - ta)
let chop_i_case = q1/(td - tc)
print chop_i_zero chop_i_case
rusage
.endc
.end

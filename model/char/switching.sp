copdds characterisation: DAC steering in the DWA pattern into int1

.include setup.spice
.include dwa.spice

* supplies
vdd vdd 0 {vdd}
vdd_d vdd_d 0 {vdd_d}
vpd pd 0 0

* electrode a little below the input that balances the case code, each side through
* 10 kOhm, so that v1 ramps through zero over the run; C1 starts charged below zero
vinp ep 0 {0.30 + vramp}
vinn en 0 0.30
rsp ep inp 10k
rsn en inn 10k

* logic: chopper held in one phase, first integrator free
* int2 stays in reset, so it loads int1 as in the loop but cannot rail.
vchop chop 0 0
vrst int_rst 0 0
vrst2 rst2 0 {vdd_d}
vfast dac_fast 0 0

* blocks as joined in cells/channel.spice
* The DAC reaches int1 through 0 V sources that read its two output currents.
xbias vdd 0 pd ib_gm1 ib_dac ib_int2 vcm1 vref bias
xgm1 vdd vdd_d 0 inp inn chop int_rst int1p int1n ib_gm1 vcm1 gm1
xdac vdd vdd_d 0 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 dp dn ib_dac dac_fast idac
vmp dp int1p 0
vmn dn int1n 0
xint2 vdd 0 int1p int1n int2 vref rst2 ib_int2 int2

* wire loads of the channel
cw_inp inp 0 10f
cw_inn inn 0 10f
cw_int1p int1p 0 30f
cw_int1n int1n 0 30f
cw_vref vref 0 20f
cw_vcm1 vcm1 0 10f
cw_ib_gm1 ib_gm1 0 10f
cw_ib_dac ib_dac 0 10f
cw_ib_int2 ib_int2 0 10f
cw_chop chop 0 15f

.options method=gear reltol=1e-4

.control
set num_threads=1
save i(vmp) i(vmn) v(int1p) v(int1n) v(vcm1)
let tstop = const.tstop
tran 5n $&tstop

* mean DAC output and v1 of every cycle from the first falling edge on
let idiff = i(vmp) - i(vmn)
let v1 = v(int1p) - v(int1n)
let n = 0
while n < const.ncycles
  set nn = "$&n"
  let t1 = const.tfirst + n*const.period
  let t2 = t1 + const.period
  meas tran qd integ idiff from=$&t1 to=$&t2
  meas tran fd integ v1 from=$&t1 to=$&t2
  let sw_i_{$nn} = qd/const.period
  let sw_v1_{$nn} = fd/const.period
  print sw_i_{$nn} sw_v1_{$nn}
  let n = n + 1
end
rusage
.endc
.end

copdds channel wake-up and conversion

* input and run length, overridden by the rows that run the channel elsewhere
* The default ends 256 cycles after dac_fast falls (12.1 us). The offset row stops at
* 28 us, 160 cycles after it, and the wake rows at 20 us, 64 cycles after settling.
.param vin = 0.040
.param tstop = 37.5u
.csparam tstop = {tstop}

* supplies, stimulus and device under test
.include channel_drive.spice

* power-down released at 1 us
vpd pd_src 0 pwl(0 0 0.2u {vdd} 1u {vdd} 1.001u 0)

* options
* Keep reltol at 1e-4. At 1e-3 runs stopped with "Timestep too small" at clock
* edges, with the default solver and again with KLU (set in the control
* section); the channel note lists them. KLU ended the two stops that remained
* at 1e-4: 0 mV at ss_cold with mismatch sample 2 at 36.18 us, and a probed copy
* at tt at 12.2 us (channel note). convabsstep lifts XSPICE's limit on how far a
* bridge input may move between Newton iterations, and a 1 TOhm shunt on every node
* gives each node a DC path. Each ended one stop at a clock edge with the 12 pF C1,
* at ss_hot and at ss_cold, and together they ended both (channel note).
.options method=gear reltol=1e-4 convabsstep=10 rshunt=1e12

.control
set num_threads=1
option klu
* ngspice lowers trtol from 7 to 1 for the whole circuit when it holds XSPICE 'A'
* devices (the bridges and the logic here), so every time step is set seven times
* tighter than in a plain deck. xtrtol restores the usual 7. At tt a 13 us run then
* took 349 s against 572 s, with the same code in 130 of its 132 cycles, and the
* ss_cold run with mismatch sample 1 ran past its stop at 7.862 us (channel note).
set xtrtol=7
save v(code0) v(code1) v(code2) v(code3) v(code4) v(captured) v(ovr) i(vdd) v(vdd) i(vdd_d) v(vdd_d)
save v(xdut.int1p) v(xdut.int1n) v(xdut.vcm1) @n.xdut.xgm1.xmcma.nsg13_lv_pmos[ids]
tran 5n $&tstop

* code waveform for the settle measure
* Scale by the settled logic supply: the outputs sit at their full level while
* vdd_d still ramps from zero.
let code = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4)) / vecmax(v(vdd_d))
set wr_singlescale
set wr_vecnames
wrdata code.txt code

* analog and logic-supply power and the first integrator's common mode, over the last 12 us
let tfrom = tstop - 12u
meas tran i_vdd avg i(vdd) from=$&tfrom to=$&tstop
meas tran v_vdd avg v(vdd) from=$&tfrom to=$&tstop
meas tran i_vdd_d avg i(vdd_d) from=$&tfrom to=$&tstop
meas tran v_vdd_d avg v(vdd_d) from=$&tfrom to=$&tstop
let p_analog_uw = -i_vdd * v_vdd * 1e6
let p_drivers_uw = -i_vdd_d * v_vdd_d * 1e6
let cm_error = (v(xdut.int1p) + v(xdut.int1n)) / 2 - v(xdut.vcm1)
meas tran cm_err avg cm_error from=$&tfrom to=$&tstop
meas tran i_cm_reg avg @n.xdut.xgm1.xmcma.nsg13_lv_pmos[ids] from=$&tfrom to=$&tstop
let int1_cm_err_mv = cm_err * 1e3
let cm_reg_ua = abs(i_cm_reg) * 1e6
echo "p_analog_uw = $&p_analog_uw"
echo "p_drivers_uw = $&p_drivers_uw"
echo "int1_cm_err_mv = $&int1_cm_err_mv"
echo "cm_reg_ua = $&cm_reg_ua"
rusage
.endc
.end

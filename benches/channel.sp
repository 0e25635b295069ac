copdds channel wake-up and conversion at 40 mV

.include channel_drive.spice

* power-down released at 1 us
vpd pd_src 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)

* Run the loop at reltol 1e-3, which is 40 % faster than 1e-4. A 16 us run at
* tt gave the same mean code within 0.02 of a code and the same power.
.options method=gear reltol=1e-3
.control
set num_threads=1
save v(code0) v(code1) v(code2) v(code3) v(code4) v(captured) v(ovr) i(vdd) v(vdd) v(vdd_d)
tran 5n 46u
let code = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4)) / v(vdd_d)
set wr_singlescale
set wr_vecnames
wrdata code.txt code
meas tran i_vdd avg i(vdd) from=26u to=46u
meas tran v_vdd avg v(vdd) from=26u to=46u
let p_analog_uw = -i_vdd * v_vdd * 1e6
echo "p_analog_uw = $&p_analog_uw"
rusage
.endc
.end

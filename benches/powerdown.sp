copdds channel current in power-down

.param vin = 0.040
.include channel_drive.spice

* power-down held high
vpd pd_src 0 {vdd}

.options method=gear reltol=1e-4
.control
set num_threads=1
* the usual trtol, which ngspice lowers to 1 for decks with XSPICE devices (channel deck)
set xtrtol=7
save i(vdd) i(vdd_d)
tran 2n 6u
meas tran i_vdd avg i(vdd) from=3u to=6u
meas tran i_vdd_d avg i(vdd_d) from=3u to=6u
let i_pd_ua = -i_vdd * 1e6
let i_pd_logic_ua = -i_vdd_d * 1e6
echo "i_pd_ua = $&i_pd_ua"
echo "i_pd_logic_ua = $&i_pd_logic_ua"
rusage
.endc
.end

copdds channel current in power-down

.include ../cells/channel.spice

* supplies
vdd vdd 0 {vdd}
vdd_d vdd_d 0 {vdd_d}

* electrode at 40 mV, clock running, pd held high
vinp ep 0 {0.30 + 0.040}
vinn en 0 0.30
rsp ep inp 10k
rsn en inn 10k
vclk clk_src 0 pulse(0 {vdd_d} 0 1n 1n 47.83n 97.66n)
rclk clk_src clk 200
vrst rst_src 0 pwl(0 0 0.5u 0 0.501u {vdd_d})
rrst rst_src rst_n 1k
vpd pd_src 0 {vdd}
rpd pd_src pd 1k

xdut vdd vdd_d 0 inp inn clk rst_n pd code0 code1 code2 code3 code4 captured ovr channel

.options method=gear reltol=1e-4
.control
set num_threads=1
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

* copdds channel drive

* Shared by the channel and powerdown benches; each deck adds its own pd_src.
.include ../cells/channel.spice

* supplies
* Ramp both supplies from zero, so the operating point is the unpowered one.
* ngspice finds no operating point of the powered channel at every corner and
* mismatch sample, and its transient fallback failed at ss_cold.
vdd vdd 0 pwl(0 0 0.2u {vdd})
vdd_d vdd_d 0 pwl(0 0 0.2u {vdd_d})

* electrode: vin on 0.30 V through 10 kOhm each, with the channel's own noise
vinp ep 0 {0.30 + vin}
.include electrode_noise.spice
vinn en 0 0.30
rsp inp_noisy inp 10k
rsn en inn 10k

* 10.24 MHz clock and power-on reset
vclk clk_src 0 pulse(0 {vdd_d} 0 1n 1n 47.83n 97.66n)
rclk clk_src clk 200
vrst rst_src 0 pwl(0 0 0.5u 0 0.501u {vdd_d})
rrst rst_src rst_n 1k
rpd pd_src pd 1k

xdut vdd vdd_d 0 inp inn clk rst_n pd code0 code1 code2 code3 code4 captured ovr channel

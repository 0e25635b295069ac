copdds DAC current after power-down release

.include ../cells/idac.spice

* supplies
vdd vdd 0 pwl(0 0 0.2u {vdd})
vddd vdd_d 0 pwl(0 0 0.2u {vdd_d})

* power-down released at 1 us, gate-line filter bypassed throughout
vpd pd_src 0 pwl(0 0 0.2u {vdd} 1u {vdd} 1.001u 0)
rpd pd_src pd 1k
vfast fast_src 0 pwl(0 0 0.2u {vdd_d})
rfast fast_src fast 1k

* code 20: units 0 to 19 to int1p
vhi hi 0 pwl(0 0 0.2u {vdd_d})
vlo lo 0 0

* device under test
xbias vdd 0 pd ib_gm1 ib_dac ib_int2 vcm1 vref bias
xdac vdd vdd_d 0 hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi lo lo lo lo lo lo lo lo lo lo lo
+ int1p int1n ib_dac fast idac

* load
* The bias block's other outputs see their usual diodes, and the integrator nodes sit
* at the common mode.
xlg ib_gm1 ib_gm1 vdd vdd sg13_lv_pmos w=2u l=4u
xli ib_int2 ib_int2 vdd vdd sg13_lv_pmos w=1u l=4u
vp int1p 0 0.35
vn int1n 0 0.35

.options method=gear reltol=1e-4

.control
set num_threads=1
save i(vp) i(vn)
tran 5n 30u

* differential DAC current against its value at the end
let idiff = i(vn) - i(vp)
meas tran i_final avg idiff from=27u to=30u
let err = abs(idiff / i_final - 1)
meas tran t_1pct when err=1e-2 fall=last
meas tran t_01pct when err=1e-3 fall=last
let t_1pct_us = (t_1pct - 1u) * 1e6
let t_01pct_us = (t_01pct - 1u) * 1e6
let i_final_ua = i_final * 1e6
echo "i_final_ua = $&i_final_ua"
echo "t_1pct_us = $&t_1pct_us"
echo "t_01pct_us = $&t_01pct_us"
rusage
.endc
.end

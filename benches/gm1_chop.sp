gm1 transconductance with the chopper running, int1 held at 0.35 V

* supplies
vdd vdd 0 {vdd}
vdd_d vdd_d 0 {vdd_d}
iib ib 0 1u
vcm1 vcm1 0 0.35

* stimulus
* electrode at 40 mV through 10 kOhm each, chopper at 640 kHz, integrator reset off
vinp ep 0 {0.30 + 0.040}
vinn en 0 0.30
rsp ep inp 10k
rsn en inn 10k
vchop chop 0 pulse(0 {vdd_d} 0.2u 0.5n 0.5n 780.75n 1.5625u)
vrst int_rst 0 0

* device under test
xgm vdd vdd_d 0 inp inn chop int_rst int1p int1n ib vcm1 gm1

* load
* int1 held at the common mode, with the DAC stand-in of 5.15 uA per node
vholdp int1p 0 0.35
vholdn int1n 0 0.35
idacp vdd int1p 5.15u
idacn vdd int1n 5.15u

* options
.options method=gear reltol=1e-4

.control
set num_threads=1

* chopped transfer at 40 mV
tran 0.5n 6.45u
let half = 0.5*v(vdd_d)[0]
set half = "$&half"
let idiff = i(vholdn) - i(vholdp)
meas tran i_chop avg idiff from=1.763u to=6.45u
meas tran i_static avg idiff from=0.05u to=0.19u
let gm_chop_us = i_chop / 0.040 * 1e6
let gm_static_us = i_static / 0.040 * 1e6
let chop_loss_pct = 100 * (1 - i_chop / i_static)
echo "gm_chop_us = $&gm_chop_us"
echo "gm_static_us = $&gm_static_us"
echo "chop_loss_pct = $&chop_loss_pct"
set gm_chop = "$&gm_chop_us"

* phase timing at a rising and a falling chop edge
meas tran in_off_rise when v(xgm.ph1d)=$half fall=1 td=1.7u
meas tran in_on_rise when v(xgm.ph2d)=$half rise=1 td=1.7u
meas tran out_on_rise when v(xgm.ph1n)=$half rise=1 td=1.7u
meas tran out_off_rise when v(xgm.ph2n)=$half fall=1 td=1.7u
meas tran in_off_fall when v(xgm.ph2d)=$half fall=1 td=2.5u
meas tran in_on_fall when v(xgm.ph1d)=$half rise=1 td=2.5u
meas tran out_on_fall when v(xgm.ph2n)=$half rise=1 td=2.5u
meas tran out_off_fall when v(xgm.ph1n)=$half fall=1 td=2.5u
let in_gap_rise_ps = (in_on_rise - in_off_rise)*1e12
let in_gap_fall_ps = (in_on_fall - in_off_fall)*1e12
let out_overlap_rise_ps = (out_off_rise - out_on_rise)*1e12
let out_overlap_fall_ps = (out_off_fall - out_on_fall)*1e12
echo "in_gap_rise_ps = $&in_gap_rise_ps"
echo "in_gap_fall_ps = $&in_gap_fall_ps"
echo "out_overlap_rise_ps = $&out_overlap_rise_ps"
echo "out_overlap_fall_ps = $&out_overlap_fall_ps"

rusage
.endc
.end

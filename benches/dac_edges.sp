DAC unit steering: differential charge error of one on-pulse

.include ../cells/bias.spice
.include ../cells/idac.spice

* supplies
vdd vdd 0 {vdd}
vddd vdd_d 0 {vdd_d}
vpd pd 0 0

* stimulus
* Unit 0 steers to int1p from 1 us to 2 us, with the logic's 0.5 ns edges; the other
* thirty units stay on int1n. The gate-line filter is in (dac_fast low).
vfast fast 0 0
vs0 s0 0 pwl(0 0 1.000u 0 1.0005u {vdd_d} 2.000u {vdd_d} 2.0005u 0)

* device under test
xbias vdd 0 pd ib_gm1 ib_dac ib_int2 vcm1 vref bias
xdac vdd vdd_d 0 s0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 int1p int1n ib_dac fast idac

* load
.include dac_load.spice

.control
set num_threads=1
option method=gear reltol=1e-4
tran 1n 2.5u 0.8u 50p

* An on-pulse should move 2 x Iu x 1 us of differential charge. What the two edges add
* or lose (gate charge that the switches' sources give back on the wrong side, x
* recovering through one switch) is given as a lengthening of the pulse. In the loop,
* about 15.5 units start a pulse each cycle near mid-code, so the offset in codes is
* about 15.5 x dpulse / 97.66 ns.
let idiff = i(vp) - i(vn)
meas tran don avg idiff from=1.5u to=1.9u
meas tran dbg avg idiff from=0.85u to=0.99u
meas tran qr integ idiff from=1.0u to=1.06u
meas tran qf integ idiff from=2.0u to=2.06u
let iu = (don - dbg) / 2
let dpulse_ps = 1e12 * (qr + qf - 0.12e-6 * dbg - 0.12e-6 * iu) / (2 * iu)
let offset_est_mv = abs(15.5 * dpulse_ps * 1e-12 / 97.66e-9 * 10)
echo "dpulse_ps = $&dpulse_ps"
echo "offset_est_mv = $&offset_est_mv"

* unit 0's cascode drain: the dip is the switch gates' charge, a rise a float
meas tran x_rest avg v(xdac.xsteer.x0) from=0.9u to=0.99u
meas tran x_max max v(xdac.xsteer.x0) from=0.99u to=2.2u
meas tran x_min min v(xdac.xsteer.x0) from=0.99u to=2.2u
let x_rise_mv = 1e3 * (x_max - x_rest)
let x_dip_mv = 1e3 * (x_rest - x_min)
echo "x_rise_mv = $&x_rise_mv"
echo "x_dip_mv = $&x_dip_mv"
rusage
.endc

.end

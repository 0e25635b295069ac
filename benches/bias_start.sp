bias start-up on a supply ramp and after power-down

* supplies
* The supply ramps from 0 over 50 us with pd low.
vdd vdd 0 pwl(0 0 50u {vdd})

* stimulus
* pd is asserted at 80 us and released at 90 us.
vpd pd_src 0 pwl(0 0 80u 0 80.001u {vdd} 90u {vdd} 90.001u 0)
rpd pd_src pd 1k

* device under test
xbias vdd 0 pd ib_gm1 ib_dac ib_int2 vcm1 vref bias

* load
* receiving diodes at the reference pins
vsg vdd sg 0
xlg ib_gm1 ib_gm1 sg sg sg13_lv_pmos w=2u l=4u
vsd vdd sd 0
xld0 ib_dac ib_dac sd sd sg13_lv_pmos w=1.5u l=12u
xld1 ib_dac ib_dac sd sd sg13_lv_pmos w=1.5u l=12u
xld2 ib_dac ib_dac sd sd sg13_lv_pmos w=1.5u l=12u
xli ib_int2 ib_int2 vdd vdd sg13_lv_pmos w=4u l=8u           ; as the int2 bias diode

* gates on vcm1 and vref, and the int2 reset switch
xgc vdd vcm1 vdd vdd sg13_lv_pmos w=4u l=4u
xgr vdd vref vdd vdd sg13_lv_pmos w=4u l=4u
xsr vref vdd int2 0 sg13_lv_nmos w=1u l=0.13u
cint2 int2 0 1.5p

* options
.option method=gear reltol=1e-4

.control
set num_threads=1
echo "bias_start: ramping the supply, then pulsing pd"
tran 10n 110u

* Resample on a 10 ns grid so that windows are index ranges
linearize i(vsd) i(vdd) v(vcm1) v(vref)
let imaster = i(vsd)
let itot = -i(vdd)
let iramp = mean(imaster[7500,8000])
let ipd = mean(imaster[10500,11000])
let vcm1_v = mean(v(vcm1)[7500,8000])
let vref_v = mean(v(vref)[7500,8000])
let idd_ua = mean(itot[7500,8000]) * 1e6
let ipd_ua = mean(itot[8800,9000]) * 1e6

* Find the last sample outside 10 % of the final value
* A final value below 0.5 uA means the bias never started, so the time left in the window is reported.
let t = time
let n = length(t)
let k = n - 1
let last = 50u
while k > 0
  if t[k] < 50u
    break
  end
  if t[k] <= 80u
    if abs(imaster[k] - iramp) > 0.1 * iramp
      let last = t[k]
      break
    end
  end
  let k = k - 1
end
let t_ramp_us = (last - 50u) * 1e6
if iramp < 0.5u
  let t_ramp_us = 30
end
let k = n - 1
let last = 90u
while k > 0
  if t[k] <= 90u
    break
  end
  if abs(imaster[k] - ipd) > 0.1 * ipd
    let last = t[k]
    break
  end
  let k = k - 1
end
let t_pd_us = (last - 90u) * 1e6
if ipd < 0.5u
  let t_pd_us = 20
end
echo "t_ramp_us = $&t_ramp_us"
echo "t_pd_us = $&t_pd_us"
echo "vcm1_v = $&vcm1_v"
echo "vref_v = $&vref_v"
echo "idd_ua = $&idd_ua"
echo "ipd_ua = $&ipd_ua"
rusage
.endc

.end

int2 input offset: the differential int1 voltage at which int2's output current is zero

* In lock the loop holds int1 at minus int2's input offset, and gm1's output
* conductance and the DAC's switching turn that voltage into an offset at the
* channel's input (offset record). Run with mismatch samples to see its spread:
* make int2_offset.

* supplies
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vpd pd 0 0

* int1 about vcm1, from the bias block as in the channel
vid id 0 0
ecm hcm 0 vcm1 0 1
ep int1p hcm id 0 0.5
en int1n hcm id 0 -0.5
vrst int_rst 0 0

* device under test: its own bias block, whose other outputs return to the supply
xbias vddb 0 pd vddb vddb ib_int2 vcm1 vref bias
xint2 vdd 0 int1p int1n int2 vref int_rst ib_int2 int2

* output held at vref, where the comparator trips
eref hr 0 vref 0 1
vout int2 hr 0

.options reltol=1e-5

.control
set num_threads=1
dc vid -0.15 0.15 0.5m
let iout = i(vout)
let vx = v(id)
let n = length(iout)
let k = 0
let found = 0
while (k < n - 1)
  if (iout[k] * iout[k + 1] <= 0)
    let vos = vx[k] - iout[k] * (vx[k + 1] - vx[k]) / (iout[k + 1] - iout[k])
    let found = 1
    break
  end
  let k = k + 1
end
* With no zero in the sweep the run prints an error and no figure, which voids it.
if (found eq 0)
  echo "Error: int2_offset: no zero of int2's output current within +-150 mV"
else
  let vos_mv = vos * 1e3
  echo "vos_mv = $&vos_mv"
  let centre = 300
  let gm2_us = (iout[centre + 20] - iout[centre - 20]) / (vx[centre + 20] - vx[centre - 20]) * 1e6
  echo "gm2_us = $&gm2_us"
end
.endc
.end

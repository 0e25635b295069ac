comp block bench: decision time, supply current, kickback

* supplies
* One supply for each comparator, so that each current is read alone.
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
vddc vddc 0 {vdd}
ven en 0 {vdd_d}
voff off 0 0

* stimulus
.param period=97.66n edge=50n

* clock from the logic through its driver resistance
vclk clks 0 pulse(0 {vdd_d} {edge} 1n 1n {period/2-1n} {period})
rclk clks clk 100

* int2 stand-in at +1 mV, -1 mV and 0 mV: source impedance, then R_Z2 and C2
vin2a in2a 0 0.451
vin2b in2b 0 0.449
vin2c in2c 0 0.450
rsa in2a int2a 100k
rsb in2b int2b 100k
rsc in2c int2c 100k
rza int2a za 820k
rzb int2b zb 820k
rzc int2c zc 820k
cza za 0 1.5p
czb zb 0 1.5p
czc zc 0 1.5p
cwa int2a 0 20f
cwb int2b 0 20f
cwc int2c 0 20f

* vref stand-in, decoupled in the bias block
vrefs refs 0 0.45
rra refs refa 100k
rrb refs refb 100k
rrc refs refc 100k
cra refa 0 1.5p
crb refb 0 1.5p
crc refc 0 1.5p

* device under test
* Comparators at +1 mV, at -1 mV, and disabled.
xa vdda 0 int2a refa clk en qa qba comp
xb vddb 0 int2b refb clk en qb qbb comp
xc vddc 0 int2c refc clk off qc qbc comp

* load
cqa qa 0 5f
cqba qba 0 5f
cqb qb 0 5f
cqbb qbb 0 5f

* options
.option method=gear reltol=1e-4

* start each latch on the wrong answer so that the first decision flips it
.ic v(qa)=0 v(qba)={vdd} v(qb)={vdd} v(qbb)=0

.control
set num_threads=1

echo "comp_speed: running eight clock periods"
save vdda qa qba qb qbb int2a i(vdda) i(vddc)
tran 20p 850n 0 50p
linearize vdda qa qba qb qbb int2a i(vdda) i(vddc)
let tv = time
let step = tv[1] - tv[0]
let half = v(vdda)[0] / 2
let i0 = floor(50.5n / step)
let iend = floor(90n / step)

* decision time after the first rising edge, both polarities
let t_pos = 1000
let k = i0
while (k < iend) and (v(qa)[k] < half)
  let k = k + 1
end
if k < iend
  let t_pos = (tv[k] - 50.5n) * 1e9
end
let t_neg = 1000
let k = i0
while (k < iend) and (v(qbb)[k] < half)
  let k = k + 1
end
if k < iend
  let t_neg = (tv[k] - 50.5n) * 1e9
end
let t_dec_ns = max(t_pos, t_neg)

* every later decision must hold the right answer at the falling edge
let wrong = 0
let n = 0
while n < 8
  let ks = floor((50n + 48.83n + n * 97.66n) / step)
  if (v(qa)[ks] < half) or (v(qbb)[ks] < half)
    let wrong = wrong + 1
  end
  let n = n + 1
end
if wrong > 0
  let t_dec_ns = 1000
end
echo "t_dec_ns = $&t_dec_ns"

* supply current over periods two to eight
let ia = floor(145n / step)
let ib = floor((145n + 7 * 97.66n) / step)
let supply_a = i(vdda)
let supply_c = i(vddc)
let i_avg_ua = -1e6 * mean(supply_a[ia, ib])
let i_off_na = -1e9 * mean(supply_c[ia, ib])
echo "i_avg_ua = $&i_avg_ua"
echo "i_off_na = $&i_off_na"

* largest excursion of the int2 node from its source
let dev = abs(v(int2a)[ia, ib] - 0.451)
let kick_mv = 1000 * vecmax(dev)
echo "kick_mv = $&kick_mv"
rusage
.endc

.end

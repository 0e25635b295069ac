gm1 loop stability

* supplies and references
vdd vdd 0 {vdd}
vdd_d vdd_d 0 {vdd_d}
vdac vdac 0 {vdd}
iref ib 0 1u
vcm1 vcm1 0 0.35

* electrode at 0.30 V through 10 kOhm
vcm vcm 0 0.30
rinp vcm inp 10k
rinn vcm inn 10k

* logic levels
vchop chop 0 0
vrst int_rst 0 0

* DAC stand-in and int2 input gates on each int1 node
idacp vdac int1p 5.15u
idacn vdac int1n 5.15u
cdacp int1p 0 0.3p
cdacn int1n 0 0.3p
cint2p int1p 0 50f
cint2n int1n 0 50f

xgm vdd vdd_d 0 inp inn chop int_rst int1p int1n ib vcm1 gm1

* test currents and AC shorts that null each loop's control node without moving the DC point
ifvf 0 xgm.xa dc 0 ac 1
cfvf xgm.ya 0 1e-18
icmp 0 int1p dc 0 ac 0
icmn 0 int1n dc 0 ac 0
ccm xgm.cmgate vdd 1e-18

.control
set num_threads=1
option reltol=1e-4 method=gear

* FVF loop of side a: impedance at X with the loop closed, then with Y held for AC
ac dec 40 1k 10g
let zclosed = v(xgm.xa)
alter cfvf c = 1
ac dec 40 1k 10g
let zopen = v(xgm.xa)
alter cfvf c = 1e-18
let loop = zopen/ac1.zclosed - 1
let loopdb = db(loop)
let loopph = cph(loop)*180/pi
let fc = 0
let pm = 0
let k = 1
while k < length(loopdb)
  if loopdb[k-1] >= 0 and loopdb[k] < 0
    let w = loopdb[k-1]/(loopdb[k-1] - loopdb[k])
    let fc = real(frequency[k-1]) + w*real(frequency[k] - frequency[k-1])
    let pm = 180 + loopph[k-1] + w*(loopph[k] - loopph[k-1])
    break
  end
  let k = k + 1
end
let dcgain = loopdb[0]
echo "FVF loop: $&dcgain dB at 1 kHz, crossing at $&fc Hz"
echo "fvf_pm_deg = $&pm"

* common-mode loop: common-mode impedance at int1, closed and with the CMFB output held
alter ifvf acmag = 0
alter icmp acmag = 0.5
alter icmn acmag = 0.5
ac dec 40 1k 10g
let zclosed = (v(int1p) + v(int1n))/2
alter ccm c = 1
ac dec 40 1k 10g
let zopen = (v(int1p) + v(int1n))/2
let loop = zopen/ac3.zclosed - 1
let loopdb = db(loop)
let loopph = cph(loop)*180/pi
let fc = 0
let pm = 0
let k = 1
while k < length(loopdb)
  if loopdb[k-1] >= 0 and loopdb[k] < 0
    let w = loopdb[k-1]/(loopdb[k-1] - loopdb[k])
    let fc = real(frequency[k-1]) + w*real(frequency[k] - frequency[k-1])
    let pm = 180 + loopph[k-1] + w*(loopph[k] - loopph[k-1])
    break
  end
  let k = k + 1
end
let dcgain = loopdb[0]
echo "CM loop: $&dcgain dB at 1 kHz, crossing at $&fc Hz"
echo "cm_pm_deg = $&pm"
rusage
.endc
.end

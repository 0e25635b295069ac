* copdds bias generator

.subckt bias vdd vss pd ib_gm1 ib_dac ib_int2 vcm1 vref

* Beta multiplier core
xm1 pg pg vdd vdd sg13_lv_pmos w=20u l=2u  ; weak inversion at 0.46 uA
xm2 ng pg sb sb sg13_lv_pmos w=160u l=2u ng=8  ; K = 8, own well
xrb vdd sb vss rppd w=1u l=629u  ; 163 kOhm, tracks R1 in gm1
xm3 ng ng vss vss sg13_lv_nmos w=5u l=20u ng=2
xm4 pg ng vss vss sg13_lv_nmos w=5u l=20u ng=2

* Reference sinks
xo1 ib_gm1 ng vss vss sg13_lv_nmos w=10u l=20u ng=4  ; 1.0 uA
xo2 ib_dac ng vss vss sg13_lv_nmos w=10u l=20u ng=4  ; 1.0 uA
xo3 ib_int2 ng vss vss sg13_lv_nmos w=2.5u l=20u  ; 0.25 uA

* Common-mode and comparator references
* The string mixes rhigh and rppd so that the PTAT current and the negative TC of rhigh
* leave both levels within 50 mV over process and temperature.
xmv vref pg vdd vdd sg13_lv_pmos w=16u l=2u  ; 0.57 uA, raised by its drain voltage
xrh1 vref ra vss rhigh w=0.5u l=34.2u
xrp1 ra vcm1 vss rppd w=0.5u l=130.7u
xrh2 vcm1 rb vss rhigh w=0.5u l=119.5u
xrp2 rb vss vss rppd w=0.5u l=458u
xcr vref vss cap_cmim w=36u l=36u
xcc vcm1 vss cap_cmim w=36u l=36u

* Start-up
* The sense device outweighs the weak pull-up once the core runs, so the kick device turns off.
xst pg up vss vss sg13_lv_nmos w=0.3u l=0.5u
xwk up pd vdd vdd sg13_lv_pmos w=0.15u l=100u
xse up ng vss vss sg13_lv_nmos w=5u l=20u ng=2

* Power-down
xip pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xin pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xpp pg pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpn ng pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xpu up pd vss vss sg13_lv_nmos w=0.3u l=0.13u

.ends bias

* copdds gm1 transconductor
.subckt gm1 vdd vdd_d vss inp inn chop int_rst int1p int1n ib vcm1

* reference mirror
xpref ib ib vdd vdd sg13_lv_pmos w=4u l=5u ng=5 ; 1.0 uA, 0.8 um fingers in every mirror
xpnb casbias ib vdd vdd sg13_lv_pmos w=0.8u l=10u ; 0.1 uA
xncb casbias casbias nbias vss sg13_lv_nmos w=0.3u l=16u ; sets M2 drain 10 mV above int1 at tt
xnb nbias nbias vss vss sg13_lv_nmos w=0.4u l=4u ; 1:10 to the follower sinks

* chopper phases
xchbp chopb chop vdd_d vdd_d sg13_lv_pmos w=0.6u l=0.13u ; minimum inverter, 8 small gates
xchbn chopb chop vss vss sg13_lv_nmos w=0.3u l=0.13u
xchdp chopd chopb vdd_d vdd_d sg13_lv_pmos w=0.6u l=0.13u
xchdn chopd chopb vss vss sg13_lv_nmos w=0.3u l=0.13u

* input chopper
xsia inp chopb gatea vss sg13_lv_nmos w=0.5u l=0.13u ; drives only the follower gate
xsib inn chopb gateb vss sg13_lv_nmos w=0.5u l=0.13u
xsic inp chopd gateb vss sg13_lv_nmos w=0.5u l=0.13u
xsid inn chopd gatea vss sg13_lv_nmos w=0.5u l=0.13u

* flipped voltage followers
xi1a xa ib vdd vdd sg13_lv_pmos w=28.8u l=5u ng=36    ; 7.2 uA, gm/Id 11, 0.15 V saturation
xi1b xb ib vdd vdd sg13_lv_pmos w=28.8u l=5u ng=36
xm1a ya gatea xa xa sg13_lv_pmos w=20u l=1u     ; weak inversion, Vsg 0.42 V at ss_cold, L for gds
xm1b yb gateb xb xb sg13_lv_pmos w=20u l=1u
xsnka ya nbias vss vss sg13_lv_nmos w=4u l=4u ng=10 ; 1.0 uA, 0.25 uA/um for a low Vdsat at Y
xsnkb yb nbias vss vss sg13_lv_nmos w=4u l=4u ng=10
xcasa xa casbias drna vss sg13_lv_nmos w=8u l=1u ; holds M2 drain near int1 so M3 copies 1:1
xcasb xb casbias drnb vss sg13_lv_nmos w=8u l=1u
xm2a drna ya vss vss sg13_lv_nmos w=8u l=5u      ; gm/Id 12, wide enough for X - Y at ff_hot
xm2b drnb yb vss vss sg13_lv_nmos w=8u l=5u
xr1 xa xb vss rppd w=1u l=115.8u                 ; 29.8 kOhm at tt

* output mirrors and common-mode sources
xm3a da ya vss vss sg13_lv_nmos w=8u l=5u        ; copy of M2
xm3b db yb vss vss sg13_lv_nmos w=8u l=5u
xcmfa da ib vdd vdd sg13_lv_pmos w=2.4u l=5u ng=3 ; fixed 0.6 uA
xcmfb db ib vdd vdd sg13_lv_pmos w=2.4u l=5u ng=3
xcmca da cmgate vdd vdd sg13_lv_pmos w=1.6u l=2u ng=2 ; regulated 0.4 uA, short for a fast gate node
xcmcb db cmgate vdd vdd sg13_lv_pmos w=1.6u l=2u ng=2

* common-mode feedback amplifier
xcta taila ib vdd vdd sg13_lv_pmos w=0.8u l=10u  ; 0.1 uA tail
xctb tailb ib vdd vdd sg13_lv_pmos w=0.8u l=10u
xcsa sense int1p taila taila sg13_lv_pmos w=2u l=1u ; weak inversion, tail keeps 0.28 V at ss_cold
xcra vss vcm1 taila taila sg13_lv_pmos w=2u l=1u
xcsb sense int1n tailb tailb sg13_lv_pmos w=2u l=1u
xcrb vss vcm1 tailb tailb sg13_lv_pmos w=2u l=1u
xcdi sense sense vss vss sg13_lv_nmos w=0.8u l=4u ; small, the sense node stays fast
xcmo cmgate sense vss vss sg13_lv_nmos w=0.8u l=4u
xcmg cmgate cmgate vdd vdd sg13_lv_pmos w=0.8u l=4u ; 0.13 uA, about 1:4 to the regulated sources

* output chopper
xsoa db chopb int1p vss sg13_lv_nmos w=1u l=0.13u ; 10 mV drop at 6.2 uA
xsob da chopb int1n vss sg13_lv_nmos w=1u l=0.13u
xsoc da chopd int1p vss sg13_lv_nmos w=1u l=0.13u
xsod db chopd int1n vss sg13_lv_nmos w=1u l=0.13u

* first integrator
xrzp int1p zp vss rppd w=0.5u l=196.5u           ; 100 kOhm, rppd so that Iu*R_Z1 tracks the bias resistor
xc1 zp zn cap_cmim w=63.2u l=63.2u               ; 6 pF
xrzn zn int1n vss rppd w=0.5u l=196.5u

* integrator reset
xrsbp rstb int_rst vdd_d vdd_d sg13_lv_pmos w=0.6u l=0.13u
xrsbn rstb int_rst vss vss sg13_lv_nmos w=0.3u l=0.13u
xrsdp rstd rstb vdd_d vdd_d sg13_lv_pmos w=0.6u l=0.13u
xrsdn rstd rstb vss vss sg13_lv_nmos w=0.3u l=0.13u
xrst int1p rstd int1n vss sg13_lv_nmos w=1u l=0.5u ; L cuts the off leakage at ff_hot
.ends gm1

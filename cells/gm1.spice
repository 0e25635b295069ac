* copdds gm1 transconductor
.subckt gm1 vdd vdd_d vss inp inn chop int_rst int1p int1n ib vcm1

* reference mirror
xpref ib ib sref vdd sg13_lv_pmos w=4u l=5u ng=5 ; 1.0 uA, 0.8 um fingers in every mirror
xrref vdd sref vdd rppd w=1u l=230.7u            ; 60 mV, 8.4 times the I1 resistor
xrsm vdd ssm vdd rppd w=1u l=144.2u              ; shared by the 1.6 uA of small mirrors below
xpnb casbias ib ssm vdd sg13_lv_pmos w=0.8u l=10u ; 0.1 uA
xncb casbias casbias ncd vss sg13_lv_nmos w=0.3u l=16u ; sets M2 drain 10 mV above int1 at tt
xncd ncd ncd vss vss sg13_lv_nmos w=0.4u l=4u       ; two diodes, so the level tracks the corner
xpns nbias ib ssm vdd sg13_lv_pmos w=0.8u l=10u ; 0.1 uA
xnb nbias nbias nbs vss sg13_lv_nmos w=0.8u l=2u ng=2 ; 1:22 to the follower sinks
xrnb nbs vss vss rhigh w=0.5u l=196u             ; 22 times the sink resistor, width offset included

* chopper phases
xchbp chopb chop vdd_d vdd_d sg13_lv_pmos w=0.6u l=0.13u ; minimum inverter, 8 small gates
xchbn chopb chop vss vss sg13_lv_nmos w=0.3u l=0.13u
xchdp chopd chopb vdd_d vdd_d sg13_lv_pmos w=0.6u l=0.13u
xchdn chopd chopb vss vss sg13_lv_nmos w=0.3u l=0.13u

* input chopper
xsia inp chopb gatea vss sg13_lv_nmos w=1u l=0.13u ; 1 um for less thermal noise, drives only the follower gate
xsib inn chopb gateb vss sg13_lv_nmos w=1u l=0.13u
xsic inp chopd gateb vss sg13_lv_nmos w=1u l=0.13u
xsid inn chopd gatea vss sg13_lv_nmos w=1u l=0.13u

* flipped voltage followers
xi1a xa ib si1a vdd sg13_lv_pmos w=33.6u l=5u ng=42 ; 8.4 uA, gm/Id 11, 0.17 V saturation
xri1a vdd si1a vdd rppd w=4u l=109.3u               ; 60 mV halves the I1 noise, 30 mV over Vdsat left at ss_cold
xi1b xb ib si1b vdd sg13_lv_pmos w=33.6u l=5u ng=42
xri1b vdd si1b vdd rppd w=4u l=109.3u
xm1a ya gatea xa xa sg13_lv_pmos w=28u l=1u ng=7 ; 2.2 uA for noise, 4 um fingers, Vsg 0.42 V at ss_cold
xm1b yb gateb xb xb sg13_lv_pmos w=28u l=1u ng=7
xsnka ya nbias snka vss sg13_lv_nmos w=17.6u l=2u ng=44 ; 2.2 uA, weak inversion for a low Vdsat at Y
xrsa snka vss vss rhigh w=2u l=40.7u            ; 60 mV halves the sink noise, 14 mV over Vdsat left at ff_hot
xsnkb yb nbias snkb vss sg13_lv_nmos w=17.6u l=2u ng=44
xrsb snkb vss vss rhigh w=2u l=40.7u
xcasa xa casbias drna vss sg13_lv_nmos w=8u l=1u ; holds M2 drain near int1 so M3 copies 1:1
xcasb xb casbias drnb vss sg13_lv_nmos w=8u l=1u
xm2a drna ya vss vss sg13_lv_nmos w=8u l=5u      ; gm/Id 12, wide enough for X - Y at ff_hot
xm2b drnb yb vss vss sg13_lv_nmos w=8u l=5u
xr1 xa xb vss rppd w=1u l=109u                   ; 28.1 kOhm: 10.0 mV a code after the chopping loss

* output mirrors and common-mode sources
xm3a da ya vss vss sg13_lv_nmos w=8u l=5u        ; copy of M2
xm3b db yb vss vss sg13_lv_nmos w=8u l=5u
xcmfa da ib ssm vdd sg13_lv_pmos w=2.4u l=5u ng=3 ; fixed 0.6 uA
xcmfb db ib ssm vdd sg13_lv_pmos w=2.4u l=5u ng=3
xcmca da cmgate vdd vdd sg13_lv_pmos w=1.6u l=2u ng=2 ; regulated 0.4 uA, short for a fast gate node
xcmcb db cmgate vdd vdd sg13_lv_pmos w=1.6u l=2u ng=2

* common-mode feedback amplifier
xcta taila ib ssm vdd sg13_lv_pmos w=0.8u l=10u  ; 0.1 uA tail
xctb tailb ib ssm vdd sg13_lv_pmos w=0.8u l=10u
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

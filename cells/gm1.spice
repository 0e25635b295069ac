* copdds gm1 transconductor
.subckt gm1 vdd vdd_d vss inp inn chop int_rst int1p int1n ib vcm1

* reference mirror
xmref ib ib sref vdd sg13_lv_pmos w=4u l=5u ng=5 ; 1.0 uA, 0.8 um fingers in every mirror
xrref vdd sref vdd rppd w=1u l=230.7u            ; 60 mV, 8.4 times the I1 resistor
xrsm vdd ssm vdd rppd w=1u l=461.4u              ; 60 mV at the 0.5 uA of small mirrors below

* cascode bias
* The replica sits on vcm1, so the M2 drain follows the common mode that the CMFB sets at int1.
* A matched sink takes the replica current back out of vcm1.
xmcassrc casbias ib ssm vdd sg13_lv_pmos w=1.6u l=10u ng=2 ; 0.2 uA
xmcasrep casbias casbias vcm1 vss sg13_lv_nmos w=0.25u l=1u ; one cascode finger at one 31st of its current
xmcassnk vcm1 nbias cassnk vss sg13_lv_nmos w=1.6u l=2u ng=4 ; 0.2 uA, twice the sink reference
xrcassnk cassnk vss vss rhigh w=0.5u l=98u

* follower sink reference
xmsnksrc nbias ib ssm vdd sg13_lv_pmos w=0.8u l=10u ; 0.1 uA
xmsnkref nbias nbias nbs vss sg13_lv_nmos w=0.8u l=2u ng=2 ; 1:22 to the follower sinks
xrnb nbs vss vss rhigh w=0.5u l=196u             ; 22 times the sink resistor, width offset included

* chopper phases
* Two cross-coupled NOR gates give phases that never overlap. The input chopper takes them
* directly (break before make), so the follower gates hold their charge for a few gate delays
* rather than tie inp to inn. The output chopper takes their inverses (make before break),
* because an open output chopper would leave the M3 and common-mode currents nowhere to go.
xminvp chopn chop vdd_d vdd_d sg13_lv_pmos w=0.6u l=0.13u
xminvn chopn chop vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnor1pa nor1 chop vdd_d vdd_d sg13_lv_pmos w=1.2u l=0.13u ; series pair, twice the inverter
xmnor1pb ph1 ph2d nor1 vdd_d sg13_lv_pmos w=1.2u l=0.13u
xmnor1na ph1 chop vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnor1nb ph1 ph2d vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnor2pa nor2 chopn vdd_d vdd_d sg13_lv_pmos w=1.2u l=0.13u
xmnor2pb ph2 ph1d nor2 vdd_d sg13_lv_pmos w=1.2u l=0.13u
xmnor2na ph2 chopn vss vss sg13_lv_nmos w=0.3u l=0.13u
xmnor2nb ph2 ph1d vss vss sg13_lv_nmos w=0.3u l=0.13u
xmph1np ph1n ph1 vdd_d vdd_d sg13_lv_pmos w=0.6u l=0.13u
xmph1nn ph1n ph1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmph1dp ph1d ph1n vdd_d vdd_d sg13_lv_pmos w=0.6u l=0.13u
xmph1dn ph1d ph1n vss vss sg13_lv_nmos w=0.3u l=0.13u
xmph2np ph2n ph2 vdd_d vdd_d sg13_lv_pmos w=0.6u l=0.13u
xmph2nn ph2n ph2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmph2dp ph2d ph2n vdd_d vdd_d sg13_lv_pmos w=0.6u l=0.13u
xmph2dn ph2d ph2n vss vss sg13_lv_nmos w=0.3u l=0.13u

* input chopper
xmswina inp ph1d gatea vss sg13_lv_nmos w=1u l=0.13u ; 1 um for less thermal noise, drives only the follower gate
xmswinb inn ph1d gateb vss sg13_lv_nmos w=1u l=0.13u
xmswinc inp ph2d gateb vss sg13_lv_nmos w=1u l=0.13u
xmswind inn ph2d gatea vss sg13_lv_nmos w=1u l=0.13u

* flipped voltage followers
xmi1a xa ib si1a vdd sg13_lv_pmos w=33.6u l=5u ng=42 ; 8.4 uA, gm/Id 11, 0.17 V saturation
xri1a vdd si1a vdd rppd w=4u l=109.3u               ; 60 mV halves the I1 noise, 30 mV over Vdsat left at ss_cold
xmi1b xb ib si1b vdd sg13_lv_pmos w=33.6u l=5u ng=42
xri1b vdd si1b vdd rppd w=4u l=109.3u
xm1a ya gatea xa xa sg13_lv_pmos w=28u l=1u ng=7 ; 2.2 uA for noise, 4 um fingers, Vsg 0.42 V at ss_cold
xm1b yb gateb xb xb sg13_lv_pmos w=28u l=1u ng=7
xmsnka ya nbias snka vss sg13_lv_nmos w=17.6u l=2u ng=44 ; 2.2 uA, weak inversion for a low Vdsat at Y
xrsa snka vss vss rhigh w=2u l=40.7u            ; 60 mV halves the sink noise, 14 mV over Vdsat left at ff_hot
xmsnkb yb nbias snkb vss sg13_lv_nmos w=17.6u l=2u ng=44
xrsb snkb vss vss rhigh w=2u l=40.7u
xmcasa xa casbias drna vss sg13_lv_nmos w=7.75u l=1u ng=31 ; 0.25 um fingers as in the replica, M2 drain within 4 mV of int1 at every corner
xmcasb xb casbias drnb vss sg13_lv_nmos w=7.75u l=1u ng=31
* The 0 V sources are loop-break probes for the loop testbench.
vloopa m2ga ya 0
vloopb m2gb yb 0
xm2a drna m2ga vss vss sg13_lv_nmos w=8u l=5u      ; gm/Id 12, wide enough for X - Y at ff_hot
xm2b drnb m2gb vss vss sg13_lv_nmos w=8u l=5u
xr1 xa xb vss rppd w=1u l=109u                   ; 28.1 kOhm: 10.0 mV a code after the chopping loss

* output mirrors and common-mode sources
xm3a da ya vss vss sg13_lv_nmos w=8u l=5u        ; copy of M2
xm3b db yb vss vss sg13_lv_nmos w=8u l=5u
vloopcm cmreg cmgate 0
xmcma da cmreg vdd vdd sg13_lv_pmos w=2.5u l=1u ng=4 ; all of the common-mode current, 0.67 to 1.22 uA over corners
xmcmb db cmreg vdd vdd sg13_lv_pmos w=2.5u l=1u ng=4

* common-mode feedback amplifier
xmtaila taila ib ssm vdd sg13_lv_pmos w=0.8u l=10u  ; 0.1 uA tail
xmtailb tailb ib ssm vdd sg13_lv_pmos w=0.8u l=10u
xmsensa sense int1p taila taila sg13_lv_pmos w=2u l=1u ; weak inversion, tail keeps 0.39 V at ss_cold
xmrefa vss vcm1 taila taila sg13_lv_pmos w=2u l=1u
xmsensb sense int1n tailb tailb sg13_lv_pmos w=2u l=1u
xmrefb vss vcm1 tailb tailb sg13_lv_pmos w=2u l=1u
xmsense sense sense vss vss sg13_lv_nmos w=0.4u l=1u ; short, the sense node stays fast
xmcmo cmgate sense vss vss sg13_lv_nmos w=0.4u l=1u
xmcmg cmgate cmgate vdd vdd sg13_lv_pmos w=0.4u l=1u ; 0.1 uA at balance, short for a fast gate line
* Feed-forward capacitors carry the common mode of int1 straight to the regulated gates, so
* the loop crosses over on the int1 pole alone and the slow mirror nodes do not set the margin.
xccma int1p cmgate cap_cmim w=5u l=5u            ; about 40 fF
xccmb int1n cmgate cap_cmim w=5u l=5u

* output chopper
xmswouta db ph2n int1p vss sg13_lv_nmos w=1u l=0.13u ; 10 mV drop at 6.6 uA at tt, 26 mV at 6.7 uA at ss_hot
xmswoutb da ph2n int1n vss sg13_lv_nmos w=1u l=0.13u
xmswoutc da ph1n int1p vss sg13_lv_nmos w=1u l=0.13u
xmswoutd db ph1n int1n vss sg13_lv_nmos w=1u l=0.13u

* first integrator
* C1 is twice and R_Z1 half of what alpha alone needs, and int2's gm2 is doubled to
* keep the loop, so the conductance across int1 costs half as much in band.
xrzp int1p zp vss rppd w=0.5u l=98.25u           ; 50 kOhm, rppd so that Iu*R_Z1 tracks the bias resistor
xc1a zp zn cap_cmim w=63.2u l=63.2u              ; 6 pF, two plates because one may be at most 75 um square
xc1b zp zn cap_cmim w=63.2u l=63.2u
xrzn zn int1n vss rppd w=0.5u l=98.25u

* integrator reset
xmrstnp rstn int_rst vdd_d vdd_d sg13_lv_pmos w=0.6u l=0.13u
xmrstnn rstn int_rst vss vss sg13_lv_nmos w=0.3u l=0.13u
xmrstdp rstd rstn vdd_d vdd_d sg13_lv_pmos w=0.6u l=0.13u
xmrstdn rstd rstn vss vss sg13_lv_nmos w=0.3u l=0.13u
xmrst int1p rstd int1n vss sg13_lv_nmos w=1u l=0.5u ; L cuts the off leakage at ff_hot
.ends gm1

* copdds second integrator

.subckt int2 vdd vss int1p int1n int2 vref int_rst ib

* bias diode and tails
xmbias ib ib vdd vdd sg13_lv_pmos w=4u l=8u     ; long for matching and output resistance
xmtailp sp ib vdd vdd sg13_lv_pmos w=8u l=8u    ; 2:1 copy, 90 mV or more over Vdsat
xmtailn sn ib vdd vdd sg13_lv_pmos w=8u l=8u

* degenerated input pair
* The wells go to vdd. The body effect lifts the sources most where the thresholds are
* low, which keeps the output reaching 0.62 V at ff_hot and the diode side of the load
* saturated at ss_cold.
xminp dn int1p sp vdd sg13_lv_pmos w=4u l=2u    ; short: sources higher, gm2 set mostly by xrdeg
xminn int2 int1n sn vdd sg13_lv_pmos w=4u l=2u
xrdeg sp sn vss rhigh w=0.5u l=241.5u           ; 0.72 MOhm sets gm2 1.8 uS, linear to +-220 mV at ss_cold
xcdeg sp sn cap_cmim w=4u l=4u                  ; zero near 9 MHz cancels the output node's pole through R_Z2

* cascode gate
* The self-cascode pair puts a nearly PTAT drop on xmcx, and xmcr runs at the current
* density of the cascodes, so the mirror drains follow that drop. They sit 20 to 43 mV
* above the model's Vdsat at every corner, with int2 anywhere from 0.33 to 0.57 V.
xmcb vcg ib vdd vdd sg13_lv_pmos w=0.8u l=8u    ; 50 nA
xmcr vcg vcg vx vss sg13_lv_nmos w=0.8u l=2u    ; same current density as the cascodes
xmcx vx vcg vss vss sg13_lv_nmos w=0.3u l=20u   ; mirror drains 0.12 to 0.14 V at 0 and 27 C, 0.17 to 0.18 V at 85 C

* level shift for the mirror gate
* The follower holds the diode-side cascode drain 0.22 V (ff_hot) to 0.37 V (ss_cold)
* above the mirror gate. Without it that cascode and the mirror share the mirror's Vgs,
* which is only 0.14 V at ff_hot.
xmf vdd dn dg vss sg13_lv_nmos w=1u l=3u        ; narrow and long for a larger shift at ff_hot
xms dg dg vss vss sg13_lv_nmos w=3.2u l=1u      ; 0.4 uA follower load, tracks the mirror

* cascoded mirror load
xmcasd dn vcg xd vss sg13_lv_nmos w=8u l=2u     ; weak inversion, small Vdsat
xmcaso int2 vcg xo vss sg13_lv_nmos w=8u l=2u
xmmird xd dg vss vss sg13_lv_nmos w=4u l=1u     ; small gate area for a fast mirror
xmmiro xo dg vss vss sg13_lv_nmos w=4u l=1u

* zero and integrating capacitor
xrz int2 z vss rhigh w=0.5u l=265u              ; R_Z2 820 kOhm
xcint z vss cap_cmim w=31.55u l=31.55u          ; C2 1.5 pF

* reset switch to vref
xmrstinvn rstb int_rst vss vss sg13_lv_nmos w=0.3u l=0.13u
xmrstinvp rstb int_rst vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmrstn int2 int_rst vref vss sg13_lv_nmos w=1u l=0.13u  ; carries the switch at 0.45 V
xmrstp int2 rstb vref vdd sg13_lv_pmos w=1u l=0.13u     ; helps above vref

.ends int2

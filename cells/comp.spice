* copdds clocked comparator

.subckt comp vdd vss int2 vref clk cmp_en q qb

* gate the clock with cmp_en
* Keep cmp_en next to the output in the NMOS stack, so that a running clock
* with cmp_en low charges no internal node from vdd.
xmgatepc nclk clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmgatepe nclk cmp_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmgatene nclk cmp_en mid vss sg13_lv_nmos w=0.3u l=0.13u
xmgatenc mid clk vss vss sg13_lv_nmos w=0.3u l=0.13u

* delay the evaluation past the opening of the sampling switches
xmevalp eval nclk vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmevaln eval nclk vss vss sg13_lv_nmos w=0.15u l=0.13u
xmnclkdp nclkd eval vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmnclkdn nclkd eval vss vss sg13_lv_nmos w=0.3u l=0.13u

* sample the inputs and hold them during evaluation
* The int2 node is high impedance and vref is not, so an unisolated pair turns
* its own tail kick (about 90 mV on int2) into a differential error.
xmsampp g1 nclk int2 vss sg13_lv_nmos w=0.15u l=0.13u   ; least channel charge
xmsampn g2 nclk vref vss sg13_lv_nmos w=0.15u l=0.13u   ; least channel charge
xcholdp g1 vss cap_cmim w=2.6u l=2.6u                   ; 10 fF dilutes the unequal switch charge split
xcholdn g2 vss cap_cmim w=2.6u l=2.6u                   ; 10 fF dilutes the unequal switch charge split

* tail switch and input pair
xmtail tail nclkd vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xminp p1 g1 tail vdd sg13_lv_pmos w=1u l=0.3u           ; 5.7 mV sigma pair offset
xminn p2 g2 tail vdd sg13_lv_pmos w=1u l=0.3u           ; 5.7 mV sigma pair offset

* replica pair switched in antiphase
* The replicas turn off as the pair turns on, so the held inputs move by tens
* of millivolts in common mode instead of a few hundred.
xmdump dp g1 tp vdd sg13_lv_pmos w=1u l=0.3u            ; equal to xminp
xmdumn dn g2 tn vdd sg13_lv_pmos w=1u l=0.3u            ; equal to xminn
xmprep tp eval vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmpren tn eval vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmdisp dp eval vss vss sg13_lv_nmos w=0.3u l=0.13u
xmdisn dn eval vss vss sg13_lv_nmos w=0.3u l=0.13u

* regenerative pair
xmxp1 o1 o2 p1 vdd sg13_lv_pmos w=0.6u l=0.2u           ; longer than minimum for offset
xmxp2 o2 o1 p2 vdd sg13_lv_pmos w=0.6u l=0.2u           ; longer than minimum for offset
xmxn1 o1 o2 vss vss sg13_lv_nmos w=0.4u l=0.2u          ; longer than minimum for offset
xmxn2 o2 o1 vss vss sg13_lv_nmos w=0.4u l=0.2u          ; longer than minimum for offset

* reset to vss
xmrp1 p1 nclkd vss vss sg13_lv_nmos w=0.15u l=0.13u
xmrp2 p2 nclkd vss vss sg13_lv_nmos w=0.15u l=0.13u
xmro1 o1 nclkd vss vss sg13_lv_nmos w=0.15u l=0.13u
xmro2 o2 nclkd vss vss sg13_lv_nmos w=0.15u l=0.13u

* buffer the outputs
* The latch state must not load o1 and o2, or the previous decision sets the
* offset of the next one.
xmbuf1p s1 o1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmbuf1n s1 o1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xmbuf2p s2 o2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmbuf2n s2 o2 vss vss sg13_lv_nmos w=0.15u l=0.13u

* NAND latch, cleared while disabled
xmqp1 q s2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmqp2 q qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmqn1 q s2 qx vss sg13_lv_nmos w=0.3u l=0.13u
xmqn2 qx qb vss vss sg13_lv_nmos w=0.3u l=0.13u
xmqbp1 qb s1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmqbp2 qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmqbp3 qb cmp_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmqbn1 qb s1 qbx vss sg13_lv_nmos w=0.3u l=0.13u
xmqbn2 qbx q qby vss sg13_lv_nmos w=0.3u l=0.13u
xmqbn3 qby cmp_en vss vss sg13_lv_nmos w=0.3u l=0.13u

.ends comp

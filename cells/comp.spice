* copdds clocked comparator

.subckt comp vdd vss int2 vref clk cmp_en q qb

* gate the clock with cmp_en
* Keep cmp_en next to the output in the NMOS stack, so that a running clock
* with cmp_en low charges no internal node from vdd.
Mgatepc nclk clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
Mgatepe nclk cmp_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
Mgatene nclk cmp_en mid vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Mgatenc mid clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* delay the evaluation past the opening of the sampling switches
Mevalp eval nclk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
Mevaln eval nclk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Mnclkdp nclkd eval vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
Mnclkdn nclkd eval vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* sample the inputs and hold them during evaluation
* The int2 node is high impedance and vref is not, so an unisolated pair turns
* its own tail kick (about 90 mV on int2) into a differential error.
Msampp g1 nclk int2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ least channel charge
Msampn g2 nclk vref vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ least channel charge
Choldp g1 vss cap_cmim w=2.6u l=2.6u $ 10 fF dilutes the unequal switch charge split
Choldn g2 vss cap_cmim w=2.6u l=2.6u $ 10 fF dilutes the unequal switch charge split

* tail switch and input pair
Mtail tail nclkd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
Minp p1 g1 tail vdd sg13_lv_pmos w=1u l=0.3u ng=1 m=1 $ 5.7 mV sigma pair offset
Minn p2 g2 tail vdd sg13_lv_pmos w=1u l=0.3u ng=1 m=1 $ 5.7 mV sigma pair offset

* replica pair switched in antiphase
* The replicas turn off as the pair turns on, so the held inputs move by tens
* of millivolts in common mode instead of a few hundred.
Mdump dp g1 tp vdd sg13_lv_pmos w=1u l=0.3u ng=1 m=1 $ equal to Minp
Mdumn dn g2 tn vdd sg13_lv_pmos w=1u l=0.3u ng=1 m=1 $ equal to Minn
Mprep tp eval vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
Mpren tn eval vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
Mdisp dp eval vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Mdisn dn eval vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* regenerative pair
Mxp1 o1 o2 p1 vdd sg13_lv_pmos w=0.6u l=0.2u ng=1 m=1 $ longer than minimum for offset
Mxp2 o2 o1 p2 vdd sg13_lv_pmos w=0.6u l=0.2u ng=1 m=1 $ longer than minimum for offset
Mxn1 o1 o2 vss vss sg13_lv_nmos w=0.4u l=0.2u ng=1 m=1 $ longer than minimum for offset
Mxn2 o2 o1 vss vss sg13_lv_nmos w=0.4u l=0.2u ng=1 m=1 $ longer than minimum for offset

* reset to vss
Mrp1 p1 nclkd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Mrp2 p2 nclkd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Mro1 o1 nclkd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Mro2 o2 nclkd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

* buffer the outputs
* The latch state must not load o1 and o2, or the previous decision sets the
* offset of the next one.
Mbuf1p s1 o1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
Mbuf1n s1 o1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Mbuf2p s2 o2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
Mbuf2n s2 o2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

* NAND latch, cleared while disabled
Mqp1 q s2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
Mqp2 q qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
Mqn1 q s2 qx vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Mqn2 qx qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Mqbp1 qb s1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
Mqbp2 qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
Mqbp3 qb cmp_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
Mqbn1 qb s1 qbx vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Mqbn2 qbx q qby vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Mqbn3 qby cmp_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

.ends comp

* copdds second integrator

.subckt int2 vdd vss int1p int1n int2 vref int_rst ib

* bias diode and tails
Mbias ib ib vdd vdd sg13_lv_pmos w=4u l=8u ng=1 m=1 $ long for matching and output resistance
Mtailp sp ib vdd vdd sg13_lv_pmos w=4u l=8u ng=1 m=1 $ 1:1 copy, 0.21 V of Vsd left at ss_cold
Mtailn sn ib vdd vdd sg13_lv_pmos w=4u l=8u ng=1 m=1 $ 1:1 copy, 0.21 V of Vsd left at ss_cold

* degenerated input pair
* Tie the pair's well to vdd. The body effect lifts the sources by about 80 mV at
* ff_hot but little at ss_cold, which keeps the output reaching 0.65 V at ff_hot.
Minp dn int1p sp vdd sg13_lv_pmos w=2u l=4u ng=1 m=1 $ moderate inversion, 1/gm 0.5 MOhm
Minn int2 int1n sn vdd sg13_lv_pmos w=2u l=4u ng=1 m=1 $ moderate inversion, 1/gm 0.5 MOhm
Rdeg sp sn vss rhigh w=0.5u l=432u b=0 $ 1.28 MOhm sets gm2 0.92 uS, linear to +-300 mV

* cascoded mirror load
* The kit's NMOS has an Early voltage near 4 V at any length, so a plain mirror
* leaves the integrator a DC gain of only 15. Rcasc biases the cascodes at no
* extra current.
Rcasc dn dg vss rhigh w=0.5u l=100u b=0 $ 0.3 MOhm, mirror drains near 0.1 V
Mcasd dg dn xd vss sg13_lv_nmos w=4u l=1u ng=1 m=1 $ weak inversion, small Vdsat
Mcaso int2 dn xo vss sg13_lv_nmos w=4u l=1u ng=1 m=1 $ weak inversion, small Vdsat
Mmird xd dg vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1 $ small gate area, mirror pole under 5 ns
Mmiro xo dg vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1 $ small gate area, mirror pole under 5 ns

* zero and integrating capacitor
Rz int2 z vss rhigh w=0.5u l=265u b=0 $ R_Z2 820 kOhm
Cint z vss cap_cmim w=31.55u l=31.55u $ C2 1.5 pF

* reset switch to vref
Mrstinvn rstb int_rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Mrstinvp rstb int_rst vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
Mrstn int2 int_rst vref vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 $ carries the switch at 0.45 V
Mrstp int2 rstb vref vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ helps above vref

.ends int2

* DAC bench load

* The bias block's other outputs see their usual diodes, and both integrator nodes
* sit at int1's common mode, so every unit's cascode drain sees its loop level.
xlg ib_gm1 ib_gm1 vdd vdd sg13_lv_pmos w=2u l=4u
xli ib_int2 ib_int2 vdd vdd sg13_lv_pmos w=1u l=4u
vp int1p 0 0.35
vn int1n 0 0.35

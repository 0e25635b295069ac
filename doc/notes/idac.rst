Current DAC
===========

The DAC holds 31 cascoded PMOS unit sources of 333 nA at 27 C, each a separate
instance. A master of three units with its own cascode takes the 1 uA
reference at ib, so the unit gate line copies it at a ratio of 1 to 3 with the
drain voltages matched. Each unit is steered to int1p (sel high) or int1n by a
PMOS switch pair in its own well, driven by two inverters on vdd_d.

The cascode gate is a PMOS diode fed with 222 nA from an NMOS mirror of a small
copy of the master. It keeps about 0.35 V across every unit and leaves the
cascode saturated with int1 up to 0.6 V at ss_cold.

Sizes
-----

=============  ============  ==========================================
Device         W/L (um)      Reason
=============  ============  ==========================================
unit source    1.5 / 12      0.6 % sigma at ss_cold, low gm/Id
cascode        1.5 / 1       low Vsg, keeps the unit drain fixed
switch         1 / 0.3       conducts at Vsg = 0.45 V at ss_cold
cascode diode  0.5 / 20      unit Vsd plus cascode Vsg
gate filter    rhigh 200 k   leakage drop under 0.4 mV
=============  ============  ==========================================

The overhead current (cascode bias) is about 0.33 uA at tt.

Results
-------

Schematic simulations through ``signoff sim``, bench ``dac_units``, with the
bias cell feeding ib:

=========  ==============  ========  ========
Corner     unit_sigma_pct  iu_na     step_mv
=========  ==============  ========  ========
tt         0.000           334.3     9.99
ss_cold    0.000           262.2     8.58
ss_hot     0.000           341.7     11.36
ff_hot     0.000           456.4     12.42
=========  ==============  ========  ========

Without mismatch the spread of the units reads near zero. With fixed-seed
mismatch at ss_cold, ten samples gave unit_sigma_pct of 0.595, 0.594, 0.676,
0.445, 0.552, 0.592, 0.655, 0.506, 0.679 and 0.560, a mean of 0.585 %. One
sample takes about 35 CPU seconds.

Design failures
---------------

Gate-line filter defeated by gate leakage
   The unit gate line was first filtered by a subthreshold PMOS (about
   70 MOhm at ss_cold) and a MIM capacitor. The thin-oxide units leak 30 pA
   each through their gates at tt and 250 pA at ff_hot, and that current
   crosses the filter resistor. The gate line sat 55 mV (tt) to 112 mV
   (ss_cold) above the master, and the unit current fell by 37 %. The leakage
   drop times the corner frequency is fixed by the leakage over the
   capacitance, about 70 V Hz with the unit gates alone, so no passive filter
   below 200 Hz can hold the drop under a millivolt. The filter resistor is
   now a 200 kOhm rhigh, which keeps the drop under 0.4 mV at every corner
   but puts the corner near 100 kHz. A low-pass below 200 Hz needs an active
   gate-line driver or a leakage-free capacitor, and is not met in this cut.

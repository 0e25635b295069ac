Current DAC
===========

The DAC holds 31 cascoded PMOS unit sources of 333 nA at 27 C, each a separate
instance. A master of six units with its own cascode takes the 2 uA
reference at ib, so the unit gate line copies it at a ratio of 1 to 6 with the
drain voltages matched. Six master units rather than three halve the master's
share of the DAC noise. Each unit is steered to int1p (sel high) or int1n by a
PMOS switch pair in its own well, driven by two inverters on vdd_d.

The cascode gate is a PMOS diode fed with 0.3 uA from an NMOS mirror of a small
copy of the master. It keeps about 0.35 V across every unit and leaves the
cascode saturated with int1 up to 0.6 V at ss_cold.

Sizes
-----

=============  ============  ==========================================
Device         W/L (um)      Reason
=============  ============  ==========================================
unit source    2.1 / 17      flicker noise, 0.4 % sigma at ss_cold
cascode        1.5 / 1       low Vsg, keeps the unit drain fixed
switch         1 / 0.3       conducts at Vsg = 0.45 V at ss_cold
cascode diode  0.5 / 20      unit Vsd plus cascode Vsg
gate filter    rhigh 20 k    thermal noise below the master's
=============  ============  ==========================================

The overhead current (cascode bias) is about 0.44 uA at tt.

Results
-------

Schematic simulations through ``signoff sim``, bench ``dac_units``, with the
bias cell feeding ib:

=========  ==============  ========  ========
Corner     unit_sigma_pct  iu_na     step_mv
=========  ==============  ========  ========
tt         0.000           334.4     10.00
ss_cold    0.000           267.9     8.77
ss_hot     0.000           353.0     11.74
ff_hot     0.000           460.0     12.52
=========  ==============  ========  ========

Without mismatch the spread of the units reads near zero. With fixed-seed
mismatch at ss_cold, four samples gave unit_sigma_pct of 0.372, 0.385, 0.403
and 0.338, a mean of 0.374 %. The earlier 1.5 by 12 um units gave a mean of
0.585 % over ten samples. One sample takes about 30 CPU seconds.

The unit gate line settles with the master's gm and the gate capacitance of 37
units. After pd falls at ss_cold with dac_fast high, the DAC current is within
1 % of its final value after 6.8 us and within 0.1 % after 8.9 us (a transient
of bias and DAC alone). The earlier cell took 8.3 and 10.9 us. Most of the first 2 us
is the bias start-up. Neither is well inside the 6.25 us wake wait, so the loop
starts tracking on a DAC that is still about 1 % from its final value.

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

Master and units dominated by flicker noise
   In the noise bench the master (three 18 um2 units) and the units gave mostly
   flicker noise (0.50 of 0.63 uVrms for one unit at tt). The units and the
   master now have twice the area at the same W/L, and the master has six units.
   The 31 units give 2.73 uVrms and the master 1.60 uVrms at tt (3.36 and
   2.76 before). Four times the area would cut the units to about 2.45 uVrms but
   double the gate-line settling time again.

Gate-line resistor noise
   The 200 kOhm rhigh gave 1.8 uVrms at the input, and its corner near 100 kHz
   removed nothing in band. With a slow filter ruled out by the gate leakage, it
   is now 20 kOhm (0.56 uVrms), which still keeps switching feedthrough off the
   gate line together with the master's own impedance. dac_fast still bypasses
   it.

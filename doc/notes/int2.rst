int2 second integrator
======================

Design
------

``int2`` is a five-transistor OTA with a PMOS input pair. It drives the zero
resistor R_Z2 (820 kOhm rhigh) and the integrating capacitor C2 (1.5 pF
cap_cmim) that sit inside the cell. The pair carries 0.25 uA per side from two
1:1 copies of the ``ib`` diode, and a 1.28 MOhm rhigh between the two sources
sets the transconductance. Because both R_Z2 and the degeneration resistor are
rhigh, the proportional step at int2 follows their ratio and moves less over
corners than gm2 itself. The load is an NMOS mirror with cascodes, biased by a
0.3 MOhm rhigh in the diode branch, so it needs no extra current. While
``int_rst`` is high a transmission gate ties int2 to vref.

The cell draws 0.75 uA from vdd at tt, including the 0.25 uA of the ``ib``
diode.

Results
-------

Schematic simulations of ``benches/int2_step.sp`` through ``signoff sim``:

=================  ======  =======  ======  ======
Figure             tt      ss_cold  ss_hot  ff_hot
=================  ======  =======  ======  ======
gm2_us             0.927   0.748    0.867   1.254
step_mv            48.1    49.7     48.6    42.9
lin_range_mv       380     458      490     312
int2_max_v         0.71    0.745    0.69    0.64
int2_min_v         0.135   0.14     0.18    0.155
gout_ns            16.0    11.2     18.9    30.8
t_settle_ns        76      86       80      61
i_vdd_ua           0.749   0.677    0.889   0.898
=================  ======  =======  ======  ======

The output limits are where the output current at 100 mV of input falls 10 %
below its value at 0.45 V. ``t_settle_ns`` is the time the jump across R_Z2
takes to reach 90 % after the input step, with the comparator input as load.

Design failures
---------------

Low DC gain with a plain mirror
  The kit's NMOS shows an Early voltage of about 4 V at every length from 0.5
  to 20 um, so a simple mirror gave an output conductance of 60 nS and an
  integrator DC gain of about 15. A cascoded mirror, self-biased by a resistor
  in the diode branch, brought the output conductance to 11 to 31 nS.

Output ceiling at ff_hot
  With each well tied to its source, the pair's sources sat only about 0.35 V above
  int1 at ff_hot and the output stopped at 0.57 V. Tying the wells to vdd adds
  body effect where the supply is high and the thresholds low, and little at
  ss_cold, which restored 0.64 V at ff_hot without starving the tails at
  ss_cold. A weak-inversion pair (10 by 2 um) had the same problem at tt and
  was replaced by a 2 by 4 um pair.

Slow mirror pole
  Mirror devices of 8 by 5 um put about 0.4 pF on the mirror gate, and the
  step read 43 mV instead of 50 mV because half of the signal current arrived
  70 ns late. The mirror devices are now 2 by 1 um.

Open points
  The floor at ss_hot is 0.18 V against the 0.15 V aim, and the ceiling at
  ff_hot is 0.64 V against 0.65 V. The jump settles slowly (76 ns to 90 % at
  tt). An ideal 820 kOhm resistor in place of R_Z2 gives 25 ns, so most of the
  delay comes from the distributed capacitance of the rhigh resistor itself,
  and the comparator's input capacitance adds another 26 ns. The loop study
  should use these settling times rather than the 5 to 15 ns node poles
  assumed so far.

Bias generator
==============

The bias cell is a beta multiplier with a PMOS core in weak inversion (K = 8,
the wide device in its own well) and an NMOS mirror that sinks every reference
current. The core runs at about 0.46 uA a branch, and the sinks are ratioed up
from it. A start-up device pulls the PMOS gate line low until a sense copy of
the core current holds its gate down. The pin pd pulls the PMOS gate line to
vdd and the NMOS gate line and the start-up gate to vss.

vcm1 and vref are taken from one PTAT current through a string of rhigh and
rppd with a MIM capacitor on each tap. The negative TC of rhigh offsets part of
the PTAT slope, and the rppd part keeps the process spread small.

Results
-------

Schematic simulations through ``signoff sim``, bench ``bias_start``:

=========  ==========  ========  ========  ========  ========  ========
Corner     t_ramp_us   t_pd_us   vcm1_v    vref_v    idd_ua    ipd_ua
=========  ==========  ========  ========  ========  ========  ========
tt         0           1.66      0.335     0.431     3.85      0.009
ss_cold    0           2.02      0.337     0.433     3.04      0.006
ss_hot     0           3.44      0.367     0.472     3.92      0.017
ff_hot     0           2.32      0.334     0.429     5.24      0.077
=========  ==========  ========  ========  ========  ========  ========

idd_ua counts the 2.25 uA of reference currents that the cell sinks.
t_ramp_us is 0 when the master current is already within 10 % of its final
value as the 50 us supply ramp ends.

Design failures
---------------

NMOS core too close to its threshold
   The first core used NMOS devices in weak inversion with the resistor at the
   wide device. The long lv NMOS has so low a threshold that the diode sat at
   0.09 V at ff_hot, and the sinks ran up to 2.4 times the core current
   instead of 2. The core was turned over to PMOS devices in weak inversion
   with an NMOS mirror in moderate inversion (L = 20 um).

Master current of 1 uA exceeds the budget
   With two branches of 1 uA and 2.25 uA of sinks the cell would draw more
   than 4 uA. The core runs at about 0.46 uA a branch with R_B = 163 kOhm,
   and the sinks are ratioed by 2.

Weak start-up pull-up drew 0.3 uA
   A 0.15 by 20 um PMOS with its gate at vss is in strong inversion. It was
   lengthened to 100 um.

Sinks above their ratio
   The sinks run about 9 % above twice the core current, because their drains
   sit about 0.3 V above the NMOS diode. The NMOS mirror was lengthened from
   8 to 20 um with equal 2.5 um fingers, and R_B is trimmed for the DAC step
   (10.0 mV at tt), so the error is absorbed at tt. A cascoded mirror would
   also remove its spread over corners.

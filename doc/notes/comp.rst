comp clocked comparator
=======================

Design
------

``comp`` is a PMOS-input StrongARM with an output latch. ``clk`` and
``cmp_en`` are combined by a NAND gate, so while ``cmp_en`` is low the
comparator stays in reset, draws only leakage, and holds ``q`` low. Two
inverters delay the clock to the tail and reset devices.

The inputs are sampled. A minimum NMOS switch on each input, with a 10 fF
cap_cmim hold capacitor, conducts during reset and opens one inverter delay
before evaluation starts. The kick of the tail edge then lands on two equal
isolated nodes instead of on int2 (high impedance) and vref (decoupled). A
replica pair, switched in antiphase, keeps the common-mode step on the held
inputs small. Inverters buffer the StrongARM outputs into a NAND latch, which
holds ``q`` and ``qb`` through reset.

``q`` is high when int2 was above vref at the rising clock edge.

Results
-------

Schematic simulations of ``benches/comp_speed.sp`` through ``signoff sim``, at
1 mV and -1 mV of input:

============  =====  =======  ======  ======
Figure        tt     ss_cold  ss_hot  ff_hot
============  =====  =======  ======  ======
t_dec_ns      0.98   2.00     1.78    0.64
i_avg_ua      0.37   0.28     0.30    0.57
i_off_na      0.29   0.02     0.24    10.6
kick_mv       7.1    4.5      4.7     11.4
============  =====  =======  ======  ======

In the testbench, int2 is fed through 100 kOhm and loaded by 820 kOhm in
series with 1.5 pF plus 20 fF at the pin. This node is softer at high
frequency than 1.5 pF placed directly at the pin.

The same bench at crossed cases:

============  ==============  ===============  ===========
Figure        ff_hot, 1.08 V  ss_cold, 1.32 V  ff_hot, 0 C
============  ==============  ===============  ===========
t_dec_ns      0.88            1.10             0.60
i_avg_ua      0.38            0.39             0.48
i_off_na      9.0             0.04             0.85
kick_mv       6.2             8.1              10.3
============  ==============  ===============  ===========

ss_cold at 85 C is the ss_hot corner itself and gives the same figures. The
leakage with ``cmp_en`` low (``i_off_na``) is 9 to 11 nA with the fast
process at 85 C and under 1 nA in every other case.

Design failures
---------------

Metastable latch at the operating point
  With ``cmp_en`` low the first NOR latch sat at its metastable point in the
  operating point and drew 7 uA. ``cmp_en`` now clears the latch.

Kickback set the decision
  Without sampling, the tail edge kicked int2 by about 90 mV while vref
  hardly moved, and a -1 mV input was decided as positive. A replica pair on
  its own overcompensated to -30 mV and depended on timing. The sampling
  switches fixed the problem, and the replica pair stays in to limit the
  common-mode step on the held inputs.

Decision memory through the latch
  The NOR latch loaded the two StrongARM outputs differently depending on its
  state, and the second decision at +1 mV came out wrong at tt. The outputs
  are now buffered by equal inverters.

Unequal switch charge at ff_hot
  When a sampling switch opens, less of its channel charge goes into the soft
  int2 pin than into the stiff vref pin. With 0.3 um switches and no hold
  capacitors this gave 3 mV of error at ff_hot. Minimum switches with 10 fF
  hold capacitors cured it, and 5 fF was not enough.

Open points
  At ff_hot the systematic error is between 0.3 and 1 mV, because 0.3 mV
  inputs were decided wrongly there. Random offset is estimated at 7 to 9 mV
  sigma (5.7 mV from the input pair) but has not been simulated with
  mismatch. In reset the input capacitance is about 17 fF, which slows the
  int2 node (see the int2 note, Open points).

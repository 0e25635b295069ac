Channel deck
============

The ``channel`` bench runs the whole channel with the loop logic in Icarus
through d_cosim: power-down released at 1 us, then wake, tracking and
capture, 46 us in all. The electrode is a DC source on 0.30 V through
10 kOhm on each side, with the channel's own input noise added as a seeded
piecewise-linear source (``benches/electrode_noise.spice``, written by
``benches/gen_electrode_noise.py``). The same deck runs the offset rows at
0 mV with mismatch and the wake rows at +100 and -100 mV, which set the
input through the parameter ``vin``.

Design failures
---------------

Runs stopped at clock edges
   At reltol 1e-3 three of five runs away from the 40 mV case stopped with
   "Timestep too small" (cause unrecorded, time step 6.25e-21 s, which is the
   minimum step divided by 8 after repeated Newton failures):

   ================================  ===========  ===============================
   Run                               Stopped at   Where in the clock period
   ================================  ===========  ===============================
   +95 mV at ff_hot                  17.482 us    0.5 ns, clk rising through 0.66 V
   0 mV at tt, mismatch sample 1     29.835 us    49.1 ns, clk falling
   0 mV at tt, mismatch sample 2     32.570 us    49.3 ns, clk falling
   ================================  ===========  ===============================

   Every stop fell on the step in which the clock crossed half of vdd_d, where
   the loop logic takes its clock edge. Saving every node up to the stop
   showed no node outside the rails, no output of the logic in transition and
   no floating node that moved: the analog state was quiet apart from the
   comparator's clock gate. The stops did not move with ``itl4 = 50`` and came
   later with ``rshunt = 1e12``, so they are not a floating node but Newton
   iterations that no longer converge from a loosely converged point. At
   reltol 1e-4, which the kit's MOS models need at sharp edges, every run of
   this deck reached its end (list below). The deck costs about 1.5 times the
   CPU time of reltol 1e-3.

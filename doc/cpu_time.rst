CPU time of the sign-off
========================

Every bench ends its control section with ``rusage``, so each run log of the
sign-off holds ngspice's total analysis time. The table gives those times in
seconds, read from the logs of one whole ``signoff run signoff/copdds.toml``
on a clean clone (the run behind the figures in the README, 8 cores). Loading
the kit's models and the netlist adds a few seconds to each run.

==========  ======  =======  ======  ======  ==========================
Bench       tt      ss_cold  ss_hot  ff_hot  Note
==========  ======  =======  ======  ======  ==========================
channel     1159    1125     1083    1171    46 us, with the loop logic
powerdown   41      73       47      54      6 us
noise       5.2     5.4      3.9     4.6     two .noise sweeps
gm1_loops   0.5     0.7      0.7     0.6
bias_start  4.5     4.8      4.0     3.4
dac_units           28-35                    each of 10 samples
==========  ======  =======  ======  ======  ==========================

The runs add up to about 85 CPU-minutes, nine tenths of it in the four
channel runs, and the planted fault reruns only ``bias_start`` (7 s). The
whole ``signoff run`` took 19 minutes 51 seconds of wall time and 85 minutes of
user time, so the channel runs, which start side by side, set the wall time.
The channel deck takes about 19 minutes at every corner, above the plan's 10.
The code steps at every cycle and the DWA rotation switches most of the 31
units each cycle, so the run holds about eight edges of 0.5 to 1 ns per
clock period, which sets its time step.

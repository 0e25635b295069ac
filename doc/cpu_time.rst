CPU time of the sign-off
========================

Every bench ends its control section with ``rusage``, so each run log of the
sign-off holds ngspice's total analysis time. The table gives those times in
seconds, read from the logs of one whole ``signoff run signoff/copdds.toml``
on a clean clone with 8 cores (the run behind the figures in the README).
Loading the kit's models and the netlist adds a few seconds to each run.

==========  ======  =======  ======  ======  ==========================
Bench       tt      ss_cold  ss_hot  ff_hot  Note
==========  ======  =======  ======  ======  ==========================
channel     614     575      492     654     46 us, with the loop logic
powerdown   41      73       42      44      6 us
noise       4.0     4.2      4.2     5.5     two .noise sweeps
gm1_loops   0.6     0.8      0.5     0.5
bias_start  4.0     3.5      4.4     4.0
dac_units           26-30                    each of 10 samples
==========  ======  =======  ======  ======  ==========================

The runs add up to about 47 CPU-minutes, nine tenths of it in the four channel
runs, and the planted fault reruns only ``bias_start`` (7 s of wall time). The
whole ``signoff run`` took 11 minutes of wall time and 48 minutes of user
time, so the channel runs, which start side by side, set the wall time.

The channel deck first took 18 to 22 minutes a corner at reltol 1e-4. At
reltol 1e-3 it takes 8 to 11 minutes (9.6 at ss_cold). A 16 us run at tt gave
the same mean code within 0.02 of a code and the same power at both settings,
and the whole run at tt decoded 40.0 mV against 39.8 mV before. The code
steps every cycle and the DWA rotation switches most of the 31 units in each
cycle, so every clock period holds about eight edges of 0.5 to 1 ns, which set
the time step.

CPU time of the sign-off
========================

Every bench ends its control section with ``rusage``, so each run log of the
sign-off holds ngspice's total analysis time. The table gives those times in
seconds, read from the logs of one whole ``make test`` on a clean clone with
8 cores (commit e2f01f7). Loading the kit's models and the netlist adds a few
seconds to each run.

==========  ======  =======  ======  ======  ==================================
Bench       tt      ss_cold  ss_hot  ff_hot  Note
==========  ======  =======  ======  ======  ==================================
channel     4231    4179     4063    4244    46 us at reltol 1e-4, with the logic
wake                4232             4142    46 us, +100 and -100 mV
powerdown   180     167      159     164     6 us
noise       20      27       21      28      two .noise sweeps
gm1_loops   72      86       65      93      real bias and DAC, six loop breaks
bias_start  8.5     8.8      7.8     8.2
dac_units           134-141                  each of 10 samples, in each
                                             configuration
==========  ======  =======  ======  ======  ==================================

The runs add up to about 430 CPU-minutes, nine tenths of it in the six
whole-channel runs. The array's sign-off (DRC, LVS, extraction and ten
``dac_units`` samples) took 6 minutes of wall time and the channel's 82, so
``make test`` took 88 minutes on 8 cores, against the 30 minutes that CI
aims at. The offset rows (eight more whole-channel runs) are therefore a
make target, and the next part's model and agreement benches will not fit
either until the channel run is faster.

The channel run took 10 CPU-minutes in the first landing at reltol 1e-3. It
now takes 70: reltol 1e-4, which the run needs to reach its end at sharp
clock edges, costs 1.5 times, the cells hold 630 MOS devices against 410, and
the make-before-break steering of the DAC costs 1.6 times per step (a 16 us
run took 1120 s with it and 681 s with the old steering, both at reltol
1e-4). A cheaper make-before-break steering is the first thing to try.

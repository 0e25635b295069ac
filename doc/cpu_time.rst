CPU time of the sign-off
========================

Every bench ends its control section with ``rusage``, so each run log of the
sign-off holds ngspice's total analysis time. The table gives those times in
seconds, read from the logs of one whole ``make test`` on a clean clone with
8 cores (commit 963c586, in which the offset row ran at tt only). Loading the
kit's models and the netlist adds a few seconds to each run.

==========  ======  =======  ======  ======  ==================================
Bench       tt      ss_cold  ss_hot  ff_hot  Note
==========  ======  =======  ======  ======  ==================================
channel     2172    2180     2099    2191    46 us at reltol 1e-4, with the logic
wake                2118             2238    46 us, +100 and -100 mV
offset      1847,                            38 us, 0 mV, mismatch samples 1
            1816                             and 2
powerdown   83      76       70      78      6 us
noise       15      12       11      9       two .noise sweeps
gm1_loops   59      55       37      58      real bias and DAC, six loop breaks
bias_start  4.0     4.0      4.0     3.9
dac_units           39-79                    each of 10 samples, in each
                                             configuration
==========  ======  =======  ======  ======  ==================================

That ``make test`` took 44 minutes of wall time: 2 for the array's sign-off
(DRC, LVS, extraction and ten ``dac_units`` samples) and 42 for the
channel's, whose eight long runs (four channel, two wake, two offset) ran side
by side. With the offset row at every corner (commit f58375d) six more offset
runs follow them (1839 to 1939 s each), and ``make test`` took 76 minutes;
three diagnostic channel runs ran beside it at the lowest priority, and its
eight long runs of the first wave each took 11 to 17 % longer than in the
run above. The aim is 30 minutes
with room for about 50 CPU-minutes of the next part's model and agreement
benches, so it is not met (``ci_runtime`` on the pending list). On a machine
with 2 cores the fourteen long runs alone would take over four hours.

The sign-off of commit 3dd457a, with the KLU solver in the channel deck and
nothing else running, took 69 minutes (``make test`` on a clean clone, 4143 s
with the array's). Its channel and wake runs took 2155 to 2291 s, the two
offset runs of the first wave 1848 s each and the six of the second wave
1500 to 1563 s, when they had the machine to themselves. KLU did not make the
runs faster than the default solver.

The times above are about half those of the previous landing's sign-off
(4063 to 4244 s for a channel run) with the same cells and deck; the machine
of this session is that much faster, so figures from different sessions are
not comparable. At the previous machine's speed the two waves of long runs
of this sign-off would take about 140 minutes.

Where the time goes
-------------------

A 20 us channel run at tt with ``rusage all`` (run by hand, not kept) spent
87 % of its time in device evaluation, at 3.4 Newton iterations per time
point. Before the loop starts (7 us) it takes about 850 time points a
microsecond; once the DAC steers, about 2400, or 240 a clock cycle, of which
about 200 fall within 4 ns of the two clock edges, in steps of about 7 ps:
that is when the comparator regenerates and resets and when the units'
steering switches. The time therefore goes with the number of MOS devices
(630, of which the DAC's NOR steering holds 310) times the edges. Changes
measured on runs like it (by hand, not kept), none of them taken:

- Two skewed inverters a unit in place of the NOR pair: 720 s to 467 s, but
  a pulse-length error of 29 to 262 ps over the corners (DAC note).
- reltol 1e-3: about 0.56 times the time (30 us runs with the skewed
  steering), but runs stop at clock edges (channel note).
- KLU and a 20 ns maximum step: 0.93 times the time (46 us runs with the
  skewed steering).
- A larger ``trtol``: no change; the steps are set by the edges.

CPU time of the sign-off
========================

The figures below come from one whole ``make test`` on a clean clone with
8 cores, an empty HOME and CI=true, at commit 265904e: 28.8 minutes of wall
time and 171.8 CPU-minutes (user and system time of ``.ci/run`` and
everything it started, from ``time``), exit 0. Nothing else ran on the
machine for most of it; two ``signoff sim`` channel runs at the lowest
priority shared it. Its offset run with mismatch sample 2 stopped with
"Timestep too small" at 21.1 of its 28 us, so the figure lacks about 6 us of
one long run. The run of commit 8ca55c0, whose deck did not have the 1 TOhm
shunt, took 25.0 minutes and 141.0 CPU-minutes, and its ss_cold channel run
stopped at 9.1 us. The sign-off of commit 1ae5794, with the first-cut loop
filter and neither deck option, took 47.4 minutes and 237.5 CPU-minutes; how
much of the difference is the deck options and how much the machine's speed
on the day was not measured.

The command benches (``channel``, ``model``, ``logic``) print
``cpu_bench_s``, the user CPU of the bench and every process it started, and
``flow`` prints ``cpu_flow_s``. The plain decks end with ``rusage``, whose
"Total analysis time" is given for them; it follows the wall clock, so it
overstates their CPU when more runs than cores share the machine.

===========  ======  =======  ======  ======  ==========================================
Bench        tt      ss_cold  ss_hot  ff_hot  Note
===========  ======  =======  ======  ======  ==========================================
channel      1380    1277     1212    1332    CPU of the bench: 37.5 us on transistors
                                              (1186 to 1314 s of analysis), with the
                                              block runs and the model beside it
wake                 534              610     20 us, +100 and -100 mV
offset       960,                             28 us, 0 mV, mismatch samples 1 and 2;
             597                              sample 2 stopped at 21.1 us
model        139     141      124     125     CPU: characterisation, the Verilator build
                                              and ten records
powerdown    125     126      143     135     6 us
noise        23      26       22      18      two .noise sweeps
gm1_loops    72      54       59      46      real bias and DAC, six loop breaks
bias_start   3.4     5.7      3.2     3.3
logic        34                               once: Verilator build and run, Icarus
flow         393                              once: the OpenROAD flow on one thread
===========  ======  =======  ======  ======  ==========================================

The planted faults rerun their rows: the model fault runs the ``model``
bench at four corners, the logic fault the ``logic`` bench and the bias
fault the short ``bias_start`` bench; the faults check took 250 s of wall
time. The unit tests ran first, and the DAC array's sign-off (DRC, LVS,
extraction and ten ``dac_units`` DC solves) took about half a minute.

In all the sign-off took 172 CPU-minutes: about 87 for the four channel
runs, 19 for the two wake runs, 26 for the two offset runs (one cut short),
9 for the model, 7 for the flow, and the rest for the faults, the short
benches, the logic bench and the tests. That is within the budget of 210
CPU-minutes and the 40 minutes allowed, and the 28.8 minutes of wall time
are within the 30 minutes that CI aims at, but a sign-off in which every
long run reaches its end has not been timed with these decks, so
``ci_runtime`` stays on the pending list.

The wall time follows the longest chain of runs. The sign-off starts runs in
the order of its rows, eight at a time, and the project's own rows (wake,
offset) come after the locked ones. The four channel runs ended 21 to 24
minutes in, the model runs 7 minutes in, the flow at 15, the wake runs at 17
and 18 and both offset runs at 24 minutes; the faults then took four.

Attempt 3: the usual trtol
--------------------------

Every run of the channel deck had printed "Reducing trtol to 1 for xspice
'A' devices": ngspice sets the truncation-error tolerance of a whole deck to
1, seven times tighter than its usual 7, as soon as it holds an XSPICE
device, and an option line cannot raise it again (channel note). The
channel and powerdown decks now set ``xtrtol=7``. A 13 us channel run at tt
took 349 s against 572 s (copies run outside the sign-off). Against the
sign-off of commit 04e7b68, the sign-off of commit 1ae5794 took 0.51 to 0.58
times the analysis time in the channel runs' transistor part (1539 to
1771 s against 2977 to 3104 s), 0.43 and 0.49 in the wake runs (597 and
716 s against 1394 and 1460 s) and 0.50 and 0.56 in the offset runs (1174
and 1228 s against 2370 and 2205 s). Those ratios mix the tolerance with the
speed of the machine on the day: the clean-clone runs of commits 0fde514 and
0da7aac, with the same decks, took 1821 to 2256 s for the channel's
transistor part. The powerdown runs, 6 us with the loop held in power-down,
took 176 to 213 s against 154 to 162 s, so the tolerance did not shorten
them. The figures that moved are in the channel note; none moved by more
than a quarter of its row's margin, and the three sign-offs at trtol 7 gave
the same figures to every digit printed.

Between those sign-offs, commit 0da7aac ran the unit tests and the DAC
array's sign-off beside the channel's (``make -j3``). The extra runs on the
machine in the first minutes slowed the short benches: the flow started
13.6 minutes in and the second offset run 26.0 minutes in, and the whole
took 52.8 minutes and 287.7 CPU-minutes. Commit 1ae5794 runs them first
again (the flow at 12 and the second offset run at 20 minutes). The channel
bench's block runs and model, which run beside its transistor run since
commit 0fde514, stayed.

Earlier attempts
----------------

Attempt 1 shortened every long run to its row's window: dac_fast falls
after 112 cycles, not 192, so the channel ends at 37.5 us (was 46), the wake
runs at 20 us (was 46) and the offset runs at 28 us (was 38), and the unit
mismatch became a DC solve (about 1 s a sample, was 40 to 80 s). Attempt 2,
reltol 1e-3 with the KLU solver, failed: at trtol 1 three of the sign-off's
ten long runs and cases beside them stopped with "Timestep too small"
(channel note). Two of those stops and a third at reltol 1e-4 end when the
bridges' input limiting is lifted, but one case at trtol 7 stops with it too,
so the deck keeps reltol 1e-4.

Where the time goes
-------------------

A 20 us channel run at tt with ``rusage all`` (run outside the sign-off in an earlier
landing, not kept) spent 87 % of its time in device evaluation, at 3.4
Newton iterations per time point. In the sign-off of commit 04e7b68, at
trtol 1, a settled cycle took about 230 time points, about 90 of them within
2 ns of the rising clock edge (the comparator's regeneration) and about 115
within 3 ns of the falling edge (the comparator's reset and the units'
steering, 0.5 ns ramps from the logic), at 6 to 15 ps a step; between the
edges the step reached its 5 ns maximum. At trtol 7 a 13 us run at tt took
11697 time points against 19590. The time therefore goes with the number of
MOS devices (630, of which the DAC's NOR steering holds 310) times the
edges. Changes measured on runs like it (outside the sign-off, not kept), none of them
taken:

- Two skewed inverters a unit in place of the NOR pair: 720 s to 467 s, but
  a pulse-length error of 29 to 262 ps over the corners (DAC note).
- reltol 1e-3: about 0.56 times the time (30 us runs with the skewed
  steering), but runs stop at clock edges (channel note).
- KLU and a 20 ns maximum step: 0.93 times the time (46 us runs with the
  skewed steering).

In the flow of commit 0fde514's sign-off, detailed routing took 451 of the
620 s of its OpenROAD steps (the bench printed 620 s, 728 s in that of
0da7aac): 351 violations after its first pass, cleared over further passes.

CPU time of the sign-off
========================

The figures below come from one whole ``make test`` on a clean clone with
8 cores, an empty HOME and CI=true, at commit 0da7aac: 52.8 minutes of wall
time and 287.7 CPU-minutes (user and system time of ``.ci/run`` and
everything it started, from ``time``), exit 0. Nothing else ran on the
machine. The sign-off before the last change of the deck, at commit
04e7b68, took 67 minutes and about 400 CPU-minutes.

The command benches (``channel``, ``model``, ``logic``) print
``cpu_bench_s``, the user CPU of the bench and every process it started, and
``flow`` prints ``cpu_flow_s``. The plain decks end with ``rusage``, whose
"Total analysis time" is given for them; it follows the wall clock, so it
overstates their CPU when more runs than cores share the machine, as in the
first minutes of this run.

===========  ======  =======  ======  ======  ==========================================
Bench        tt      ss_cold  ss_hot  ff_hot  Note
===========  ======  =======  ======  ======  ==========================================
channel      2181    2113     1990    2184    CPU of the bench: 37.5 us on transistors
                                              (2050 to 2256 s of analysis), with the
                                              block runs and the model beside it
wake                 876              950     20 us, +100 and -100 mV
offset       1391,                            28 us, 0 mV, mismatch samples 1 and 2
             1237
model        270     333      267     237     CPU: characterisation, the Verilator build
                                              and ten records
powerdown    248     247      224     254     6 us
noise        66      142      121     55      two .noise sweeps
gm1_loops    118     183      79      72      real bias and DAC, six loop breaks
bias_start   9.8     9.4      8.9     11.9
logic        45                               once: Verilator build and run, Icarus
flow         728                              once: the OpenROAD flow on one thread
===========  ======  =======  ======  ======  ==========================================

The planted faults rerun their rows: the model fault runs the ``model``
bench at four corners, the logic fault the ``logic`` bench and the bias
fault the short ``bias_start`` bench; the faults check took 367 s of wall
time. The unit tests took 250 s of wall time beside the sign-off, and the
DAC array's sign-off (DRC, LVS, extraction and ten ``dac_units`` DC solves)
about half a minute.

In all the sign-off took 288 CPU-minutes: about 141 for the four channel
runs, 30 for the two wake runs, 44 for the two offset runs, 18 for the
model, 12 for the flow, about 17 for the faults (four model runs and two
short ones, whose CPU the sign-off does not print; estimated from the model
bench's), and the rest for the short
benches, the logic bench and the tests. That is still over the budget of
210 CPU-minutes, and the 53 minutes of wall time are over both the 40
minutes allowed and the 30 minutes that CI aims at (``ci_runtime`` on the
pending list).

The wall time follows the longest chain of runs. The sign-off starts runs in
the order of its rows, eight at a time, and the project's own rows (wake,
offset) come after the locked ones. The four channel runs took the first
four slots from the start to 34 to 38 minutes; the other four slots took
the short benches, the model and the flow, then the wake runs and the first
offset run at 13 to 15 minutes, and the second offset run only when the
flow ended, 26 minutes in. It ended 46 minutes in, and the faults came
after it. The slots other than the channel's carry about 120 CPU-minutes,
so with the present benches they cannot end much before 35 minutes even in
the best order.

Attempt 3: the usual trtol
--------------------------

Every run of the channel deck had printed "Reducing trtol to 1 for xspice
'A' devices": ngspice sets the truncation-error tolerance of a whole deck to
1, seven times tighter than its usual 7, as soon as it holds an XSPICE
device, and an option line cannot raise it again (channel note). The
channel and powerdown decks now set ``xtrtol=7``. A 13 us channel run at tt
took 349 s against 572 s by hand; in the sign-offs the transistor part of
the channel runs went from 2977 to 3104 s (commit 04e7b68) to 2050 to
2256 s, the wake runs from 1394 and 1460 s to 876 and 950 s, and the offset
runs from 2370 and 2205 s to 1391 and 1237 s, about 0.6 times. The
powerdown runs, 6 us with the loop held in power-down, did not get shorter.
The figures that moved are in the channel note; none moved by more than a
quarter of its row's margin.

Two changes of this landing were meant for the wall time and did not shorten
it. ``make test`` runs the unit tests and the DAC array's sign-off beside the
channel's, so the channel runs start 0.3 minutes in rather than 2.3, and the
channel bench runs its block runs and model beside its transistor run. Both
put more runs than cores on the machine in the first minutes, which slowed
the short benches, so the flow started 13.6 minutes in and the second offset
run 26.0 minutes in, against 11.9 and 24.4 minutes in the clean-clone run of
commit 0fde514, which differed only in running the unit tests first (56.7
minutes of wall time and 258 CPU-minutes, with hand runs at low priority
beside it).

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

A 20 us channel run at tt with ``rusage all`` (run by hand in an earlier
landing, not kept) spent 87 % of its time in device evaluation, at 3.4
Newton iterations per time point. In the sign-off of commit 04e7b68, at
trtol 1, a settled cycle took about 230 time points, about 90 of them within
2 ns of the rising clock edge (the comparator's regeneration) and about 115
within 3 ns of the falling edge (the comparator's reset and the units'
steering, 0.5 ns ramps from the logic), at 6 to 15 ps a step; between the
edges the step reached its 5 ns maximum. At trtol 7 a 13 us run at tt took
11697 time points against 19590. The time therefore goes with the number of
MOS devices (630, of which the DAC's NOR steering holds 310) times the
edges. Changes measured on runs like it (by hand, not kept), none of them
taken:

- Two skewed inverters a unit in place of the NOR pair: 720 s to 467 s, but
  a pulse-length error of 29 to 262 ps over the corners (DAC note).
- reltol 1e-3: about 0.56 times the time (30 us runs with the skewed
  steering), but runs stop at clock edges (channel note).
- KLU and a 20 ns maximum step: 0.93 times the time (46 us runs with the
  skewed steering).
- In the flow, detailed routing takes 451 of its 620 s (commit 0fde514):
  351 violations after its first pass, cleared over further passes.

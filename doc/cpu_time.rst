CPU time of the sign-off
========================

The figures below come from one whole ``make test`` on a clean clone with
8 cores, an empty HOME and CI=true, at commit 04e7b68: 4041 s (67 minutes)
of wall time, exit 0. Six hand runs of the channel note ran beside it at
the lowest priority (``nice 19``) and used only the cores that the
sign-off left idle, about 40 CPU-minutes in all, most of them in its last
25 minutes, when fewer than eight of its runs were left.

The command benches (``channel``, ``model``, ``logic``) print
``cpu_bench_s``, the CPU of the bench and every process it started, and
``flow`` prints ``cpu_flow_s``. The plain decks end with ``rusage``, whose
"Total analysis time" is given for them; with at most one run a core it is
close to their CPU time.

===========  ======  =======  ======  ======  ==========================================
Bench        tt      ss_cold  ss_hot  ff_hot  Note
===========  ======  =======  ======  ======  ==========================================
channel      3117    3161     3010    3122    CPU of the bench: 37.5 us on transistors,
                                              then the characterisation and the model
wake                 1394             1460    20 us, +100 and -100 mV
offset       2370,                            28 us, 0 mV, mismatch samples 1 and 2
             2205
model        251     314      247     219     CPU: characterisation, the Verilator build
                                              and ten records
powerdown    158     155      154     162     6 us
noise        27      59       52      21      two .noise sweeps
gm1_loops    97      158      68      64      real bias and DAC, six loop breaks
bias_start   7.7     9.2      7.2     7.6
logic        46                               once: Verilator build and run, Icarus
flow         696                              once: the OpenROAD flow on one thread
===========  ======  =======  ======  ======  ==========================================

The planted faults rerun their rows: the model fault runs the ``model``
bench at four corners (188 to 255 s of CPU each), the logic fault the
``logic`` bench (38 s) and the bias fault the short ``bias_start`` bench;
the faults check took 410 s of wall time. The DAC array's sign-off (DRC,
LVS, extraction and ten ``dac_units`` DC solves) took about half a minute,
and the unit tests 107 s.

In all the sign-off took about 400 CPU-minutes: 207 for the four channel
runs, 48 for the two wake runs, 76 for the two offset runs, 17 for the
model, 12 for the flow, 16 for the faults, and about 22 for the short
benches, the logic bench and the tests. That is nearly twice the budget of
210 CPU-minutes, and the 67 minutes of wall time are above both the 40
minutes allowed and the 30 minutes that CI aims at (``ci_runtime`` on the
pending list). On a machine with 2 cores it would take over three hours.

The wall time follows the longest chain of runs. The sign-off starts runs in
the order of its rows, eight at a time, and the project's own rows (wake,
offset) come after the locked ones, so the offset's second sample started
only 24 minutes in, once the short benches, the model and the flow had
taken their turns, and ended 61 minutes in; the faults came after it.

The previous sign-off, at commit 8c8b44d on the same cells, took 76 minutes
and about 420 CPU-minutes, with four leftover channel runs beside it for its
first 19 minutes. This one adds the flow (12 CPU-minutes) and the logic
bench, and its transistor figures are the same to every digit printed.

Why it is still long
--------------------

Three of the plan's four savings were taken. dac_fast now falls after 112
cycles, not 192, so each long run ends its row's window earlier: the channel
at 37.5 us (was 46), the wake runs at 20 us (was 46) and the offset runs at
28 us (was 38). The unit mismatch is a DC solve (about 1 s a sample, was 40
to 80 s). The model's records run in Verilator, 3 to 12 s each. The fourth,
a looser tolerance for the channel deck, failed twice: at reltol 1e-3 with
the KLU solver the channel at tt and 40 mV stopped at 17.385 us, and with
the present cells, which pass that point, three of the sign-off's ten long
runs and cases beside them stopped with "Timestep too small" (channel
note). The deck stays at 1e-4, and every long run keeps its full cost.
The two wake runs, which ended at both tolerances, took 857 and 989 s at
1e-3 (on a loaded machine) against 1394 and 1460 s at 1e-4, 0.61 and 0.68
times. At that ratio the tolerance alone would bring the sign-off to about
285 CPU-minutes, still above the budget.

Where the time goes
-------------------

A 20 us channel run at tt with ``rusage all`` (run by hand in an earlier
landing, not kept) spent 87 % of its time in device evaluation, at 3.4
Newton iterations per time point. Before the loop starts (7 us) it takes
about 850 time points a microsecond; once the DAC steers, about 2400, or 240
a clock cycle, of which about 200 fall within 4 ns of the two clock edges, in
steps of about 7 ps: that is when the comparator regenerates and resets and
when the units' steering switches. The time therefore goes with the number of
MOS devices (630, of which the DAC's NOR steering holds 310) times the
edges. Changes measured on runs like it (by hand, not kept), none of them
taken:

- Two skewed inverters a unit in place of the NOR pair: 720 s to 467 s, but
  a pulse-length error of 29 to 262 ps over the corners (DAC note).
- reltol 1e-3: about 0.56 times the time (30 us runs with the skewed
  steering), but runs stop at clock edges (channel note).
- KLU and a 20 ns maximum step: 0.93 times the time (46 us runs with the
  skewed steering).
- A larger ``trtol``: no change; the steps are set by the edges.

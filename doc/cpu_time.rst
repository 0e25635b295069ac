CPU time of the sign-off
========================

The figures below come from one whole ``make test`` on a clean clone with
8 cores, an empty HOME and CI=true, at commit 8c8b44d: 4573 s (76 minutes)
of wall time, exit 0. For its first 19 minutes four channel runs of an
earlier, aborted clean-clone run were still running beside it, so 12
ngspice runs shared the 8 cores in that time; the wall time and the analysis
times of the runs that started then are longer than on an idle machine.

The command benches (``channel``, ``model``) print ``cpu_bench_s``, the CPU
of the bench and every process it started. The plain decks end with
``rusage``, whose "Total analysis time" is given for them; on a loaded
machine it follows elapsed time more than CPU (the channel's transistor run
at tt reads 3968 s while its whole bench, measured as CPU, took 3348 s).

===========  ======  =======  ======  ======  ==========================================
Bench        tt      ss_cold  ss_hot  ff_hot  Note
===========  ======  =======  ======  ======  ==========================================
channel      3348    3356     3115    3309    CPU of the bench: 37.5 us on transistors,
                                              then 159 to 266 s of characterisation and
                                              the model
wake                 1533             1599    20 us, +100 and -100 mV
offset       2707,                            28 us, 0 mV, mismatch samples 1 and 2
             2641
model        228     307      233     211     CPU: characterisation (134 to 230 s), the
                                              Verilator build and ten records
powerdown    177     200      201     227     6 us
noise        31      73       62      31      two .noise sweeps
gm1_loops    154     218      94      98      real bias and DAC, six loop breaks
bias_start   6.8     13.9     11.7    10.5
===========  ======  =======  ======  ======  ==========================================

The planted faults rerun their rows: the model fault runs the ``model``
bench at four corners (234 to 281 s of CPU each, 275 s of wall time for the
faults check), and the bias fault the short ``bias_start`` bench. The DAC
array's sign-off (DRC, LVS, extraction and ten ``dac_units`` DC solves of
0.5 to 1.4 s) took about half a minute, and the unit tests 47 s.

In all the sign-off took about 420 CPU-minutes: 219 for the four channel
runs, 52 for the two wake runs, 89 for the two offset runs, 16 for the model,
17 for the model fault, and about 27 for the short benches. That is twice the
budget of 210 CPU-minutes, and the 76 minutes of wall time are above both the
40 minutes allowed and the 30 minutes that CI aims at (``ci_runtime`` on the
pending list). On a machine with 2 cores it would take over three hours.

Why it is still long
--------------------

Three of the plan's four savings were taken. dac_fast now falls after 112
cycles, not 192, so each long run ends its row's window earlier: the channel
at 37.5 us (was 46), the wake runs at 20 us (was 46) and the offset runs at
28 us (was 38). The unit mismatch is a DC solve (about 1 s a sample, was 40
to 80 s). The model's records run in Verilator, 3 to 12 s each. The fourth,
a looser tolerance for the channel deck, failed: at reltol 1e-3 with the KLU
solver the channel at tt and 40 mV stopped at 17.385 us (channel note), so
the deck stays at 1e-4 and every long run keeps its full cost.

The long runs also cost more per simulated microsecond on this machine than
the last landing's figures: the wake runs at 20 us took about 26 minutes
each, where the previous sign-off's 46 us runs took 36 to 38. Whether the
narrower steering switches of this landing add to that was not measured.
Runs made on different machines are not comparable; the previous landing's
notes already found a factor of two between two sessions' machines.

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

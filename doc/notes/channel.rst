Channel deck
============

The ``channel`` bench runs the whole channel with the loop logic in Icarus
through d_cosim: both supplies ramp from zero in 0.2 us, power-down is
released at 1 us, then come the wake wait, tracking and capture, 37.5 us in
all. The electrode is a DC source on 0.30 V through 10 kOhm on each side, with the
channel's own input noise added as a seeded piecewise-linear source
(``benches/electrode_noise.spice``, written by
``benches/gen_electrode_noise.py``: held samples of 0.16 mV rms, one a clock
period, which is 7.0 uVrms over 300 Hz to 10 kHz, the tt figure of the noise
bench). The noise keeps a noiseless loop from sitting in a pattern locked to
the chopper period, which would bias the 256-cycle mean.

The bench is a command, ``benches/channel_bench.py``. It writes the deck
``benches/channel.sp`` with its includes inlined onto the sign-off's header and
netlist (which hold the leaf cells, the extracted DAC array among them),
starts it, and while it runs makes the model's block runs and runs the model
at the same corner, one ngspice run at a time in folders of their own. It
then takes the settling time and the decoded input from the code waveform
with ``benches/settle.py`` and prints the difference of the two decoded
inputs as ``dc_agree_mv``. It exits non-zero when ngspice reports an error or a stop,
or when a figure is missing.

Each run is as long as its row's window. The loop logic releases dac_fast
112 cycles after pd falls (12.1 us), when the DAC's gate line has settled:
bench ``dac_wake`` (a transient of the bias block and the DAC at code 20 with
the filter bypassed) puts the DAC current within 0.1 % of its final value
9.9 us after pd release at ss_cold, 7.8 us at tt, 7.3 us at ss_hot and 5.6 us
at ff_hot. The channel run ends 256 cycles after the release (37.5 us), which
resolves the decoded input to 0.04 mV. The same deck runs the wake rows at
+100 and -100 mV (bench ``wake``, 20 us, the final code over the last 64
cycles, which start at least 1.5 us after the code has settled) and the
offset row at 0 mV with mismatch (bench ``offset``, 28 us, the last 160
cycles, all after the release). The rows set the input through the
parameter ``vin`` and the length through ``tstop``. Power and the
common-mode figures are averages over the last 12 us.

Design failures
---------------

Runs stopped at clock edges
   At reltol 1e-3 the deck stopped with "Timestep too small" (cause
   unrecorded) in these runs, all outside the 40 mV case it was tuned on:

   ============================================  ==========  ==================
   Run                                           Stopped at  Clock phase
   ============================================  ==========  ==================
   First landing, +95 mV at ff_hot               17.482 us   0.5 ns, rising
   First landing, 0 mV at tt, mismatch sample 1  29.835 us   49.1 ns, falling
   First landing, same, logic clocked from a     32.570 us   49.3 ns, falling
   digital source instead of the clk node
   First landing, +95 mV, rshunt = 1e12          38.137 us   49.4 ns, falling
   New cells with the old DAC steering, 40 mV    7.862 us    49.3 ns, falling
   Previous landing at reltol 1e-4, offset row,  36.183 us   49.2 ns, falling
   0 mV at ss_cold with mismatch sample 2
   dac_fast at 112 cycles, reltol 1e-3 with      17.385 us   1.2 ns, rising
   KLU, 40 mV at tt
   Present cells, reltol 1e-4 with KLU, 0 mV at  7.862 us    49.3 ns, falling
   ss_cold, mismatch sample 1 (``make offset``)
   ============================================  ==========  ==================

   The time step at the stop was 6.25e-21 s, the minimum step (5e-20 s at a
   5 ns maximum step) divided by 8, so the Newton iterations failed at every
   step size down to the minimum. Every stop fell on the step in which the
   clock crossed half of vdd_d. Saving every node up to the stop showed no
   node outside the rails, no logic output in transition and no floating node
   that moved; only the clock, the comparator's clock gate and the stack
   nodes of its output latch were moving. The stop did not move with
   ``itl4 = 50``, it repeated exactly in a second run, and it moved elsewhere
   with any change of the circuit (a slower clock edge at the comparator, a
   different gmin), so it is no floating node but Newton iterations that stop
   converging after a loosely converged point at a sharp edge of the kit's
   MOS models. Neither the simulator's nor the models' source is on this
   machine, so the device is not named. At reltol 1e-4 none of the first five
   runs stopped: +95 mV at ff_hot with the first landing's cells ran its whole
   46 us, 8 and 16 us runs of the new cells (with either DAC steering) ran to
   their ends, and in the sign-off of commit e2f01f7 the channel at all four
   corners and the wake runs at +100 mV (ss_cold) and -100 mV (ff_hot) ran
   their whole 46 us. The deck now runs at reltol 1e-4, which costs about 1.5
   times the CPU time of 1e-3. That is not a cure: of the eight offset runs of
   the previous landing (38 us, 0 mV, two mismatch samples at each corner)
   the one at ss_cold with sample 2 stopped in the same way, 49.2 ns into a
   cycle, on the falling clock edge.

   The deck now sets ``option klu``. Of three copies of that ss_cold run
   (38 us, the cell of the previous landing), the one with the default solver
   stopped at 36.183 us as before, and the one with KLU and the one with a
   1 TOhm shunt on every node (``rshunt = 1e12``) ran to their end; both
   decoded -0.750 mV. A probed
   copy of the offset deck at tt with mismatch sample 1 (0 V sources on the
   DAC outputs and on C1, with the M3 cascodes of the offset note) stopped at
   12.159 us, and ran to its 26 us end with either remedy, the two agreeing
   to four digits. KLU was taken because it changes no element of the
   circuit (the shunt at reltol 1e-3 had not cured the +95 mV run above) and
   it ran the ss_cold copy in 1985 s against 2099 s with the shunt. Neither
   remedy names the cause; the evidence is these four runs and the sign-off
   of commit 3dd457a, in which all fourteen channel, wake and offset runs
   reached their end. The thirteen runs that had reached their end in the
   sign-off of commit f58375d gave the same decoded inputs, mean codes and
   settling times with KLU, and power and common-mode figures that agree to
   the digits the documents give.

Looser tolerance with KLU
   With the KLU solver, a reltol of 1e-3 had run the channel at tt (40 mV)
   and at ff_hot (+95 mV) to their ends with the figures of 1e-4, at 0.63
   times the CPU. With dac_fast released after 112 cycles, the eight long runs
   of the sign-off and two cases beside them (+95 mV at ff_hot, -95 mV at
   ss_cold) were started at both tolerances side by side. At 1e-3 the
   channel at tt and 40 mV stopped with "Timestep too small" at 17.385 us,
   1.2 ns after a rising clock edge. The wake run at +100 mV and ss_cold
   gave the same figures at both tolerances (11.207 us, 111.56 mV); the other
   runs at 1e-3 were stopped unfinished once the tt run had failed, to free
   the machine. The deck stays at 1e-4, so the CPU saving that the plan
   counted on is not taken.

   With the 0.22 um steering switches of commit 8c8b44d the tt run at 40 mV
   was tried again at 1e-3 with KLU, cut to 20 us, beside copies at 5e-4 and
   at 1e-3 with a 1 TOhm shunt on every node: all three passed 17.385 us and
   ran to their end (settling 8.668 us in each). The eight long runs of the
   sign-off and the two cases beside them were then started at 1e-3 with KLU
   (``signoff sim``, commit 688d061 with the deck at 1e-3). Three stopped
   with "Timestep too small" at a step of 6.25e-21 s: the offset run at tt
   with mismatch sample 1 at 12.745 us (49.4 ns into a cycle, on the falling
   clock edge), the channel at ff_hot and 40 mV at 19.973 us ("trouble with
   node inp", 50.7 ns into a cycle), and the case beside at +95 mV and ff_hot
   at 16.114 us (0.5 ns into a cycle, on the rising edge). The two wake runs
   ended with figures within their resolution of the 1e-4 sign-off (+100 mV
   at ss_cold: 11.305 us and 111.56 mV against 11.50 us and 110.94 mV;
   -100 mV at ff_hot: 9.352 us and -77.81 mV, equal). The other runs were
   stopped unfinished. The deck stays at 1e-4.

   Hand copies of the stopped offset run, cut to 13.5 us, ran side by side
   at 1e-3 with KLU. The unchanged copy stopped again at 12.7452 us, and so
   did one with gmin = 1e-10. One with rshunt = 1e12 stopped earlier, at
   8.839 us. Three ran to their end: one without the electrode noise
   source, one with the adc_bridge delays at 0.2 ns instead of 0.1 ns, and
   one with maxord = 1. Any change of the circuit moves the stop, as before,
   so these runs do not show which of the three removes it.

   The 0.2 ns adc_bridge delay was then tried on two more stopped runs. At
   1e-3 the channel at ff_hot and 40 mV stopped earlier with it, at
   12.942 us ("trouble with node inp"), and the case beside at +95 mV and
   ff_hot ran past its stop to 17 us, where it was cut. It is no cure.

Stop at reltol 1e-4
   ``make offset`` with the present cells stopped at ss_cold with mismatch
   sample 1 at 7.862 us, at reltol 1e-4 with KLU, on the falling clock edge
   (offset record). A copy of it stops at the same time. Copies with the
   adc_bridge delays at 0.2 ns, with maxord = 1, or without KLU ran past it
   to 9 us. The deck's stops are therefore not confined to 1e-3. Every run of
   the sign-off of commit 04e7b68 reached its end, so the sign-off's rows
   are not affected, but the cause is still open, and each new case can
   meet it.

Time steps seven times too fine
   Every run of the deck printed "Reducing trtol to 1 for xspice 'A'
   devices": ngspice lowers the truncation-error tolerance of the whole
   circuit from its usual 7 to 1 whenever it holds XSPICE devices (here the
   bridges and the d_cosim logic), and an option line's ``trtol`` does not
   override it, which is why a larger ``trtol`` changed nothing before. The
   shell variable ``xtrtol`` does. Two copies of the channel deck at tt
   and 40 mV, cut to 13 us, took 572 s at trtol 1 and 349 s with
   ``set xtrtol=7`` (19590 against 11697 time points), with the same code
   in 130 of their 132 cycles and the same power to 0.01 uW. The channel
   and powerdown decks now set ``xtrtol=7``.

   The clean-clone ``make test`` of commit 0fde514 ran every long run with
   it. Against the sign-off of commit 04e7b68 (trtol 1), the four channel
   runs gave the same settling times except ss_cold (9.254 against
   9.352 us, one cycle), decoded inputs equal or within 0.08 mV (ss_cold
   45.000 against 44.922, ss_hot 33.203 against 33.125), analog power
   within 0.03 uW, the drivers' vdd_d power within 0.09 uW (4.46 against
   4.38 uW at ff_hot), int1's common mode within 0.03 mV, and agreement with
   the model within 0.08 mV (0.312 against 0.391 at ss_cold, 0.156 against
   0.234 at ss_hot). The powerdown runs gave currents within 1 % of those
   at trtol 1. The wake run into -100 mV
   at ff_hot and the two offset runs gave the same figures to every digit
   printed, and the wake run into +100 mV at ss_cold settled in 11.305
   against 11.500 us and decoded 111.25 against 110.94 mV. Each difference
   is under a quarter of its row's margin. The transistor part of each
   channel run took 1821 to 2064 s of analysis against 2977 to 3104 s, on a
   machine carrying other runs beside the sign-off. The sign-offs of commits
   0da7aac and 1ae5794 gave the same figures as that of 0fde514 to every
   digit printed. Five cases beside them, run at the lowest
   priority with ``signoff sim`` at the same commit, also ran to their end:
   +95 mV at ff_hot (mean code 23.016, decoded 75.16 mV, 0.39 mV from the
   model; a run at trtol 1 of an earlier landing gave 22.977), and 0 mV
   with mismatch at ss_cold (samples 1 and 2: -0.250 and -1.000 mV; sample
   2 gave -1.125 at trtol 1, and sample 1 had stopped there) and at tt
   (samples 10001 and 10002: -0.875 and -1.125 mV, against -1.000 and
   -1.000 at trtol 1).

Input limiting of the bridges
   XSPICE limits how far each analog input of a code model may move from one
   Newton iteration to the next (25 % or 0.1 V, whichever is larger) and
   counts every limited iteration as unconverged. The deck's adc_bridge
   senses clk, rst_n, pd and q, which swing rail to rail at every edge, and
   every stop so far fell on the step in which the clock crossed half of
   vdd_d. ``.options convabsstep=10`` lifts the limit. Copies of three
   stopped runs ran to their end with it, where unchanged copies stop again
   at the same time (run beside them for the two at reltol 1e-3, and in the
   offset record for the third): the ss_cold offset run with sample 1
   at reltol 1e-4 and trtol 1 (past 7.862 us, to 9 us), and at reltol 1e-3
   and trtol 1 the tt offset run with sample 1 (past 12.7452 us, to 13.5 us)
   and the channel at ff_hot and 40 mV (past 19.9733 us, to 20.5 us). It is
   not the whole cause: with the int2 cell of the offset record's attempt 2
   and trtol 7, sample 2 stopped at 26.71 us without it and at 16.65 us with
   it, both on the falling clock edge, and ran to its end at trtol 1 (with
   or without it), at trtol 3, with the logic's clock sensed at its source
   (clk_src, before the 200 Ohm), or with a 1 TOhm shunt on every node.

   With C1 at 12 pF and int2's doubled core, the channel at ss_hot and 40 mV
   stopped at 10.792 us, 49 ns into a cycle on the falling clock edge, and an
   unchanged copy cut to 12 us stopped there again. Copies with
   ``convabsstep=10``, with a 1 TOhm shunt on every node, or without KLU ran
   to 12 us and gave the same code in every cycle. With ``convabsstep=10``
   set, the clean-clone ``make test`` of commit 8ca55c0 stopped in the
   channel at ss_cold and 40 mV at 9.084 us, 2 ns after a rising clock edge,
   and its other seven long runs reached their end. Copies of both stopped
   runs, cut short after the stop, ran on with either remedy added to the
   other, without KLU, with ``abstol=1e-11``, or with trtol 3; each unchanged
   copy stopped again at the same time. The deck now sets both
   ``convabsstep=10`` and ``rshunt=1e12``. The shunt conducts 1 pA per volt,
   against 25 nS at int2's output and nanoamperes everywhere else. Like every
   remedy before, this one moves the stops rather than naming their cause:
   in the clean-clone ``make test`` of commit 265904e the four channel runs
   and both wake runs reached their end, and the offset run at tt with
   mismatch sample 2 stopped at 21.144 us, 49 ns into a cycle on the falling
   clock edge. With ``convabsstep`` alone that run had reached its end. Two
   cases beside the sign-off (``signoff sim`` with both options) ran their
   37.5 us: the channel at ss_hot and 60 mV (decoded 49.77 mV, 0.31 mV from
   the model, settled in 8.96 us) and at tt and -40 mV (decoded -40.08 mV,
   0.16 mV from the model, settled in 7.69 us).

Operating point at ss_cold
   With mismatch sample 1 at ss_cold the operating point failed in every
   method ngspice has, and its transient fallback stopped at the initial time
   point. Both supplies now ramp from zero, so the operating point is the
   unpowered circuit, which converges at once; the channel then powers up
   with pd high, as it does on a chip.

Code divided by a ramping supply
   With the supplies ramped from zero, the deck's code vector, the sum of the
   logic outputs divided by v(vdd_d), divided by zero at time zero, so the
   sign-off of commit e2f01f7 found no code waveform in any of its six
   channel runs and voided them. The code is now divided by the settled
   supply (``vecmax(v(vdd_d))``); a 3 us run at tt wrote codes 0 and 16 at
   every clock edge, as the logic's reset sets them.

CPU time
   In the sign-off of commit 8c8b44d one 37.5 us run with its block runs and
   model took 52 to 56 CPU-minutes (``cpu_bench_s``), more per simulated
   microsecond than the 46 us runs of earlier landings (2099 to 2291 s in the
   sign-offs of commits 963c586 and 3dd457a), on another machine and with
   the narrower steering switches; which of the two adds how much was not
   measured. ``doc/cpu_time.rst`` has where the time goes and what was tried.

Offset with mismatch
====================

The offset row (``offset`` in ``signoff/copdds.toml``, bench ``offset``) runs
the whole channel at 0 mV with the kit's fixed-seed mismatch, two samples at
each corner: the channel deck with ``vin = 0`` and ``tstop = 38 us``. The
decoded offset is (mean code over the last 160 cycles - 15.5) x 10.0 mV, and
the limit is 0.3 mV either way. The window starts 1.6 us after the logic
releases dac_fast (cycle 192 after pd falls, 20.75 us), when the gate line
has settled; a mean of 160 codes resolves 0.0625 mV, 4.8 times finer than the
limit. The electrode carries the channel's own seeded input noise.

`make offset` runs the same eight runs outside the sign-off.

Runs
----

Figures from the sign-off of commit f58375d (``make test`` on a clean clone),
on the schematic with the extracted DAC array; ``make offset`` at commit
963c586 gave the same figures. The int1 figures are averages over the last
12 us of each run.

=========  ======  ============  ==========  ===============  ===========
Corner     Sample  Decoded (mV)  Mean code   int1 CM less     Regulated
                                              vcm1 (mV)        CM (uA)
=========  ======  ============  ==========  ===============  ===========
tt         1       +0.25         15.525      6.9              0.81
tt         2       -0.75         15.425      19.0             0.86
ss_cold    1       0.00          15.500      4.2              0.62
ss_cold    2       no figure     (15.4125)   17.5             0.66
ss_hot     1       0.00          15.500      6.1              0.82
ss_hot     2       -1.00         15.400      19.5             0.86
ff_hot     1       +0.25         15.525      11.4             1.11
ff_hot     2       -0.75         15.425      22.6             1.18
=========  ======  ============  ==========  ===============  ===========

The row is not met: sample 2 decodes 0 mV as -0.75 to -1.0 mV at every corner
where it ran, and sample 1 as 0 to +0.25 mV. The run at ss_cold with sample 2
stopped with "Timestep too small" at 36.18 us, 49.2 ns into a cycle on the
falling clock edge (channel note), so ``signoff`` voided it; its code up to
the stop averaged 15.4125 over its last 160 cycles, in line with the other
corners, but that is not a figure of the row. The row stands on the pending
list with these figures.

The offsets are no artefact of the window. Read from each run's code waveform
(``code.txt``, by hand with NumPy), over every window from 64 to 178
cycles after the gate line settled, each run's mean stays within 0.025 codes
(0.25 mV) of its 160-cycle mean, and in sample 2 the accumulated code error
(sum of code - 15.5) falls steadily, by 13.5 to 18 codes over 159 to 178
cycles. The codes move between 15 and 16 with excursions to 14 and 17 that
come back with the chopper period; sample 2 has 25 to 37 such excursions in
159 to 178 cycles, with more to 14 than to 17, and ss_hot sample 1 has none.

Where the offset comes from
---------------------------

What is established:

- The steering edges of the DAC add a pulse-length error that is the same
  for every mismatch sample. ``dac_edges`` puts it at 0.01 mV (tt), 0.22 mV
  (ss_cold), 0.17 mV (ss_hot) and 0.06 mV (ff_hot) (DAC note). It cannot
  give a 1 mV difference between two samples at tt.
- gm1's own offset is chopped: the M3 mirrors and the common-mode sources sit
  before the output chopper, so their mismatch reaches int1 as a square wave
  at the chopping frequency. The code's excursions come back with the
  chopper period, as that square wave would make them; a square wave of zero
  mean does not shift the mean of a linear loop.
- Between the output chopper and the integrator, the only DC paths into
  int1p and int1n are the DAC, the integrator's reset switch (off), and the
  gates of int2 and of the common-mode sense pair.

One explanation was tested and ruled out. Near mid-code the DWA pointer
moves every one of the 31 units to the other side each cycle, so each unit's
cascode drain x (about 10 fF) is a switched capacitor between int1p and
int1n, about 31 x 10.24 MHz x 10 fF = 3 uS across the integrator. The loop
settles where int2 sees no net input, so int1 holds int2's input offset, and
that leak would turn it into an offset at the input (about 0.05 mV per mV on
int1 with gm1's 67 uS a code). Three runs of the channel deck at tt (26 us,
by hand from the sign-off's decks, not kept) printed the mean of int1's
differential voltage from 22 to 26 us:

==============================  ===============  ============================
Run                             int1p - int1n    Mean code, 55 cycles after
                                (mV)             the gate line settled
==============================  ===============  ============================
Sample 1                        +8.5             15.509
Sample 2                        -11.8            15.364
Sample 2, 10 fF more on each x  -10.5            15.364
==============================  ===============  ============================

int1 does hold a differential voltage of ten millivolts of either sign, as
int2's offset would put there, and its sign follows the offset's. But twice
the capacitance on x left the code sequence of sample 2 all but unchanged
(one cycle differs in 55), where the explanation expects the offset to
double. The switched x capacitance is therefore not the cause.

gm1 alone passes its own offset through the choppers almost untouched. A
copy of ``gm1_chop`` at 0 mV (by hand, not kept), with int1 held at 0.35 V
on both sides and four fixed-seed mismatch samples at tt, gave an unchopped
output offset of 83, 38, -3.7 and 5.8 nA and a chopped residual of 0.48,
-1.06, 1.50 and -0.94 nA, which is at most 0.02 mV at the input. Those
samples are not the channel's (the draws follow the netlist), but a
residual of 50 nA, which the channel's -0.8 mV needs, is out of reach of
gm1 with its output held. So the offset comes from the closed loop: from
what int1's voltage (10 mV differential, 4 to 23 mV off in common mode),
int2, the DAC or the common-mode loop do to the current into int1.

Left to test, in the next part:

- Other DC paths that turn int1's differential voltage into current: the
  charge that the output chopper moves between da and db at each edge, and
  the common-mode loop, whose error is 17 to 23 mV in sample 2 against 4 to
  11 mV in sample 1. A run with int2's offset cancelled by a source in series
  with its input would show whether int1's voltage matters at all.
- gm1 with int1 held at the channel's voltages: ``gm1_chop`` with int1p and
  int1n 10 mV apart and 20 mV off the common mode, which would show whether
  the chopped output leaks with int1's voltage.

Earlier landings
----------------

In the first landing a noiseless run at tt with one mismatch sample averaged
exactly 15.375 over the last 128 and 256 cycles (-1.25 mV), a pattern locked
to the chopper period, which led to the seeded electrode noise. In the
previous landing the eight runs (46 us each) were started at low priority
beside the sign-off and stopped at their 100-minute limit without a figure.

Offset with mismatch
====================

The offset row (``offset`` in ``signoff/copdds.toml``, bench ``offset``) runs
the whole channel at 0 mV with the kit's fixed-seed mismatch, two samples at
tt: the channel deck with ``vin = 0`` and ``tstop = 28 us``. The decoded
offset is (mean code over the last 160 cycles - 15.5) x 10.0 mV, and the
limit is 0.3 mV either way. The window starts when the logic releases
dac_fast (cycle 112 after pd falls, 12.1 us), after the gate line has
settled; a mean of 160 codes resolves 0.0625 mV, 4.8 times finer than the
limit. The electrode carries the channel's own seeded input noise.

`make offset` runs the same two samples at ss_cold, ss_hot and ff_hot
outside the sign-off. Its runs with the present cells and timing are in the
section Present cells below; the table under Runs gives those of the earlier
timing.

Two samples do not bound the spread. In the review of the model plan
(design review, M7), two further fixed-seed draws at tt with the cells of
commit 8294b4c decoded 0 mV as -0.86 and -1.64 mV, so the spread of the
offset with mismatch is not known yet.

With the present timing (dac_fast at cycle 112, 28 us, reltol 1e-4), the
sign-off of commit 8c8b44d (``make test`` on a clean clone) decodes 0 mV as
+0.125 mV (sample 1, mean code 15.5125) and -0.625 mV (sample 2, mean code
15.4375) at tt. The same deck with the 1 um steering switches of the
previous cells, run by ``signoff sim`` before that commit, gave 0.00 and
-0.875 mV. The narrower switches cut the DAC's leak across int1 (from
-0.41 to -0.09 nA/mV at tt in the model's switching run), one of the two
leaks named below, and sample 2 moved by +0.25 mV. The row is still not
met.

Loop filter at 12 pF
--------------------

C1 went from 6 to 12 pF and R_Z1 from 200 to 100 kOhm, with int2's core
doubled (model note). That leaves the leak over gm1's transconductance, which
sets how much of int2's offset reaches the input, as it was, and the larger
mirror cuts int2's offset. The kit's mismatch
draws follow the netlist, so the new cells' samples are not the earlier ones.
In the clean-clone ``make test`` of commit 8ca55c0 (the channel deck with
``convabsstep``) samples 1 and 2 decoded -0.125 and +0.625 mV at tt, with
int1's common mode 6.4 and 19.8 mV above vcm1. In that of commit 265904e
(with the 1 TOhm shunt too) sample 1 decoded -0.125 mV again, and sample 2
stopped with "Timestep too small" at 21.144 us, 49 ns into a cycle on the
falling clock edge (channel note), before its window ended. ``signoff sim``
of the offset bench with the same cells but without ``convabsstep`` gave
0.000 and +0.625 mV. ``make int2_offset`` on the doubled core (40 samples at
tt, ``signoff sim`` at commit 265904e) gives int2's offset a sigma of
19.4 mV, against 33.9 mV for the first cut. The row is still not met.

Present cells
-------------

Runs of the offset deck with the cells of commit 8c8b44d, before the change
above (0.22 um steering
switches, dac_fast at cycle 112, 28 us, reltol 1e-4 with KLU), on the
schematic with the extracted DAC array. Samples 1 and 2 at tt are from the
sign-off of commit 04e7b68; the other corners are ``make offset`` at commit
8dc99c7, and samples 10001 and 10002 are two further draws at tt
(``signoff sim signoff/copdds.toml offset --corner tt --samples 2 --seed 1``)
at the same commit.

=========  ======  ============  ==========  ===============  ===========
Corner     Sample  Decoded (mV)  Mean code   int1 CM less     Regulated
                                              vcm1 (mV)        CM (uA)
=========  ======  ============  ==========  ===============  ===========
tt         1       +0.125        15.5125     6.9              0.81
tt         2       -0.625        15.4375     19.1             0.86
tt         10001   -1.000        15.4000     -1.1             1.01
tt         10002   -1.000        15.4000     -5.6             0.93
ss_cold    1       stopped       (below)
ss_cold    2       -1.125        15.3875     17.4             0.66
ss_hot     1       -0.125        15.4875     6.2              0.82
ss_hot     2       -0.750        15.4250     19.7             0.86
ff_hot     1       +0.250        15.5250     11.4             1.12
ff_hot     2       -0.250        15.4750     22.9             1.18
=========  ======  ============  ==========  ===============  ===========

Of the nine runs that ended, seven decode below -0.1 mV and only two above
+0.1 mV, and the four draws at tt average -0.63 mV. The offset therefore
holds a part common to every draw, about -0.6 mV at tt, beside the part that
differs between draws (the two new draws both read -1.0 mV). The rows of
the sign-off judge every sample, so both parts must come down.

The run at ss_cold with sample 1 stopped with "Timestep too small" at
7.862 us, at reltol 1e-4 with the KLU solver, on the falling clock edge,
about four cycles after the integrators left reset. It repeats exactly in a
copy, and copies with the adc_bridge delays at 0.2 ns, with
``maxord = 1`` or without KLU ran past that point (to 9 us, where they were
cut). The channel note keeps the run with the others of its kind. The
sign-off's own offset runs (tt, samples 1 and 2) end normally.

With the deck at ngspice's usual trtol of 7 (commit 0fde514 on; channel
note) the sign-offs of commits 0fde514, 0da7aac and 1ae5794 decode samples 1 and 2 at
tt as +0.125 and -0.625 mV, as before. ``signoff sim`` at commit 0fde514 ran
the ss_cold draws to their end, -0.250 mV (sample 1) and -1.000 mV
(sample 2, -1.125 at trtol 1), and the two further draws at tt as -0.875
and -1.125 mV (-1.000 each at trtol 1). The tolerance thus moves a draw by
up to 0.125 mV, two steps of the 160-cycle mean. Of the ten draws run so
far (four at tt, two at each other corner; ss_hot and ff_hot only at trtol
1, ss_cold sample 1 only at trtol 7, the rest at both), eight read below
-0.1 mV at every tolerance they ran at.

Runs
----

Figures from the sign-off of commit 3dd457a, with the earlier timing
(dac_fast at cycle 192, 38 us, the last 160 cycles; ``make test`` on a clean
clone, with the KLU solver), on the schematic with the extracted DAC array. The
sign-off of commit f58375d (default solver) and ``make offset`` at commit
963c586 gave the same figures, except that the ss_cold run with sample 2
stopped there. The int1 figures are averages over the last
12 us of each run.

=========  ======  ============  ==========  ===============  ===========
Corner     Sample  Decoded (mV)  Mean code   int1 CM less     Regulated
                                              vcm1 (mV)        CM (uA)
=========  ======  ============  ==========  ===============  ===========
tt         1       +0.25         15.525      6.9              0.81
tt         2       -0.75         15.425      19.0             0.86
ss_cold    1       0.00          15.500      4.2              0.62
ss_cold    2       -0.75         15.425      17.5             0.66
ss_hot     1       0.00          15.500      6.1              0.82
ss_hot     2       -1.00         15.400      19.5             0.86
ff_hot     1       +0.25         15.525      11.4             1.11
ff_hot     2       -0.75         15.425      22.6             1.18
=========  ======  ============  ==========  ===============  ===========

The row is not met: sample 2 decodes 0 mV as -0.75 to -1.0 mV at every
corner, and sample 1 as 0 to +0.25 mV. In the sign-off of commit f58375d the
run at ss_cold with sample 2 stopped with "Timestep too small" at 36.18 us;
with the KLU solver it ran to its end (channel note). The row stands on the
pending list with these figures.

The offsets are no artefact of the window. Read from each run's code waveform
(``code.txt``, read with NumPy outside the sign-off), over every window from 64 to 178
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
copied from the sign-off's decks, not kept) printed the mean of int1's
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
copy of ``gm1_chop`` at 0 mV (not kept), with int1 held at 0.35 V
on both sides and four fixed-seed mismatch samples at tt, gave an unchopped
output offset of 83, 38, -3.7 and 5.8 nA and a chopped residual of 0.48,
-1.06, 1.50 and -0.94 nA, which is at most 0.02 mV at the input. Those
samples are not the channel's (the draws follow the netlist), but a
residual of 50 nA, which the channel's -0.8 mV needs, is out of reach of
gm1 with its output held. So the offset comes from the closed loop: from
what int1's voltage (10 mV differential, 4 to 23 mV off in common mode),
int2, the DAC or the common-mode loop do to the current into int1.

gm1's output conductance turns int1's differential voltage into current, and
that was first taken for the cause. ``gm1_gain`` now holds int1 10 mV apart
either way in both chopper phases at zero input and prints the input offset
that this makes (``int1_leak_uv_per_10mv``): 255, 258, 236 and 214 uV per
10 mV at tt, ss_cold, ss_hot and ff_hot. The current comes from the two M3
drains (gds 1.8 uS each at 6 uA); the DAC held the same way (a copy,
operating points) moved 0.005 nA for 20 mV. With int1 at +8.5 and -11.8 mV
that is +0.2 and -0.3 mV, less than the 1 mV between the two samples.

Attempt 1: a cascode on each M3
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each M3 got a cascode of M2's cascode size on M2's cascode gate line, with
the replica at a 64th of the cascodes' current density, so that the M2 and
M3 drains sat 0.1 to 0.15 V below vcm1. ``gm1_gain`` gave 19 to 36 uV per
10 mV, with the cascode at the knee of its curve at every corner. The eight
offset runs (``make offset``, schematic with the extracted array, 38 us)
then decoded:

=========  =========  =========
Corner     Sample 1   Sample 2
=========  =========  =========
tt         -0.250     -1.250
ss_cold    -0.375     -0.875
ss_hot     -0.500     -2.000
ff_hot     -0.375     -1.625
=========  =========  =========

Both samples moved by about -0.5 mV and the gap between them stayed near
1 mV, so the leak is not what splits the samples. The ss_cold run with
sample 2 reached its end this time. A channel run at ff_hot (``signoff sim``,
40 mV, 46 us) decoded 29.375 mV, below the row's 30 mV (31.25 mV before),
and the noise bench needed a shunt on every node to find its operating point
at ss_cold. The cascodes were taken out; the figures in the table at the top
are those of the cell as it is.

Where the error sits: the DAC's current against its code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two copies of the offset deck at tt (not kept; with the M3 cascodes
of attempt 1, run to 26 us) put 0 V sources on the DAC's two outputs and on
C1's terminal, so the mean DAC current, the mean current into C1 and the mean
code could be read over one window (20 to 26 us). The copy of sample 1
stopped with "Timestep too small" at 12.2 us and was rerun with the shunts of
the channel deck (below) and, separately, with the KLU solver; both gave the
same figures to four digits. Iu is the DAC's total current over 31.

=====================================  ============  ============
Figure, 20 to 26 us                    Sample 1      Sample 2
=====================================  ============  ============
Mean code                              15.4675       15.4120
Iu (nA)                                334.3         331.4
DAC into int1p less int1n, from the    -21.7         -58.3
mean code, Iu x (2c - 31) (nA)
DAC into int1p less int1n, measured    -9.8          +7.8
(nA)
Difference (nA)                        +11.9         +66.1
Same, from each code's settled         +2.2          +14
current (median over the cycles of
that code, weighted by time) (nA)
=====================================  ============  ============

The DAC puts more current into int1p than its code says, by 12 nA in sample
1 and 66 nA in sample 2 (0.2 and 1.0 mV at gm1's 66 uS), and the loop
answers with a code lower by just that much: gm1's own mean output stays
within 5 nA of zero in both (the
negative of the DAC's figure plus twice the mean current into C1). So the split between the samples is in
the DAC's current for a given code, and most of it (about 10 and 52 nA) is not
in the settled current of any code but in the switching between codes.
Sample 2 also spends more time at codes 14 and 17 (21 % against 2 %).
``dac_edges``, which switches one unit with the others at rest and int1
held, gives 6 to 142 ps of pulse-length error without mismatch; 52 nA would
need about 0.16 fC a unit a cycle when all 31 units change side each cycle.
The runs below, on the cell as it is, show that the DAC's error follows
int1's differential voltage, which was -33 mV in sample 2 and -7 mV in
sample 1 over that window.

The same probed deck on the cell as it is (four copies of the sign-off's
offset runs of commit 3dd457a, with KLU, run to 26 us, not kept) splits the
mean code in the same way. Each column adds up: the DAC's current from the
mean code equals twice the mean current into C1, less gm1's mean output, less
the DAC's error. The window is not yet steady, because C1 still carries a few
nanoamperes.

===============================  =========  =========  =========  =========
Figure, 20 to 26 us, nA          tt, 1      tt, 2      ss_hot, 1  ss_hot, 2
===============================  =========  =========  =========  =========
Mean code                        15.4999    15.4443    15.5001    15.3791
int1p less int1n (mV)            +9.4       -9.9       +11.3      -9.7
DAC from the mean code           -0.1       -36.9      +0.1       -84.7
Twice the mean current into C1   -13.1      +7.2       -9.4       -13.1
gm1's mean output                -16.3      +18.2      -15.0      +17.8
DAC less DAC from the code       +3.3       +25.9      +5.5       +53.8
===============================  =========  =========  =========  =========

gm1's mean output follows int1's differential voltage at 1.3 to 1.8 nA per
mV, which is the leak that ``gm1_gain`` prints. The DAC's error also grows as
int1p falls below int1n: 3 to 5 nA at +9 to +11 mV and 26 to 54 nA at
-10 mV, and 12 and 66 nA at -7 and -33 mV with the cascodes. So both
the sample split and most of the offset come from int1's differential
voltage, which is int2's input offset held there by the loop, turned into
current by two leaks. One is gm1's M3 output conductance. The other is in the
DAC's switching, about 1.2 to 2.3 nA per mV from these runs.
The cascodes removed the first, but int1 then held -33 mV in sample 2 over
the window, and the second grew with it. A fix must therefore make int1's
differential voltage small (int2's offset), or remove both leaks; that is a
change of int2 or of the plan, and it gets a design review first.

``dac_edges`` with the kit's mismatch (eight seeds at tt, copies of the
bench, not kept) gave 164, 106, 93, 47, 41, 54, 97 and 137 ps of
pulse-length error for the one unit it switches, all of one sign, against
6 ps without mismatch: 0.06 to 0.26 mV if every unit had it. That is more
than the bench's nominal figure, but one unit switching alone does not reach
the 1 mV between the two channel samples.

Left to test, in the next part:

- ``dac_edges`` with several units switching
  at once against int1 through its R_Z1 halves rather than held, which is
  what the loop does each cycle.
- The DAC's leak: which charge of the steering depends on the side
  voltages (the switches' channel charge, the dip of x), since 10 fF more on
  every x did not change it.
- int2's offset: its split tails and degenerated pair, which set int1's
  differential voltage, and what it costs to cut it fivefold.
- The common-mode loop, whose error is 17 to 23 mV in sample 2 against 4 to
  11 mV in sample 1, with the cascodes too (+18 to +27 mV against -10 to
  +5 mV).

int2's offset, measured alone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench ``int2_offset`` (``make int2_offset``, not part of the sign-off)
sweeps int1's differential voltage about vcm1 with int2's output held at
vref and its own bias block, and prints the voltage at which int2's output
current is zero, which is what the loop holds on int1. Over 40 fixed-seed
mismatch samples (``signoff sim``, samples 1 to 40, schematic, at each
corner, on commit 0fde514 with the bench added as it was committed in
0da7aac) its sigma is 33.9 mV at tt, 39 at ss_cold, 33 at ss_hot and 26.9 at
ff_hot. Hand copies of it at tt (samples 1 to 40, a sweep of only
+-60 mV, not kept) with one group of devices at four times its area and the
same W/L put nearly all of it in the NMOS mirror. In the cell as it is 36 of
the 40 samples found a zero in that sweep, with a sigma of 26.1 mV over
those; with the input pair, the tails or the cascodes enlarged it was again
36 samples and 26.1, 25.2 and 26.1 mV, and with the mirror enlarged all 40
found one, with a sigma of 17.5 mV. The mirror runs in weak inversion (gm/Id 27 at
0.25 uA), so its threshold mismatch of about 3.7 mV becomes a current error
of about 10 %, and the degenerated pair, with a transconductance of only
0.89 uS for its 0.25 uA a side, refers that current back as
3.7 mV x 6.8 uS / 0.89 uS = 28 mV.

What the row needs
~~~~~~~~~~~~~~~~~~

The two samples of the sign-off fit offset = -0.19 mV + 0.037 x (int1p -
int1n) (int1 at +8.5 and -11.8 mV in copies of those runs, offsets +0.125
and -0.625 mV). The slope is the leak across int1 over gm1's
transconductance. The characterisation puts gm1's leak at 1.84 uS and the
DAC's switching slope at 0.09 uS at tt, against about 70 uS, which gives
0.028; the fit through two points holds the rest of the DAC's error in the
loop (1.2 to 2.3 nA per mV in the probed runs above, with the earlier,
wider switches) and the samples' other
differences. With int1 at minus int2's offset, the offset at the input has
a sigma of 0.028 to 0.037 times 34 mV, 1.0 to 1.3 mV, three to four times
the row's 0.3 mV. Meeting the row for most draws needs the product of int2's offset
and the leak cut about tenfold:

- int2's offset by sizing: the mirror's share falls only with the square
  root of its area, so a tenfold cut needs about a hundred times the area,
  and the mirror pole would then set int2's settling.
- gm1's leak: M3's output conductance (1.7 to 2.1 uS a side at 0.15 to
  0.22 V of Vdsat) needs a cascode, which does not fit under int1's common
  mode of 0.32 to 0.37 V (attempt 1, at the knee of its curve at every
  corner).

Attempt 2: int2's mirror at four times the area
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both mirror devices went from 2u/1u to 4u/2u, and the follower's load
(``xms``) from 1.6u/1u to 3.2u/2u, the mirror's length, so that it tracks the
mirror's lower Vgs and keeps the diode-side cascode out of triode at ff_hot
(it went to -20 mV of margin with the mirror alone). Measured on a copy of
commit 0fde514 (schematic, DAC array extracted):

- ``int2_offset``, 40 samples: sigma 17.7, 20.2, 17.1 and 14.0 mV at tt,
  ss_cold, ss_hot and ff_hot, half the figures above.
- ``int2_step`` at the four corners: gm2 within 0.3 % of the cell as it is,
  settling 32, 36, 36 and 29 ns against 48, 58, 53 and 30 ns, and the
  smallest cascode margin at int2 = 0.33 V 14 mV at ff_hot against 23 mV.
- ``model`` at ss_cold and ss_hot: SNDR 56.30 and 55.06 dB against 56.27 and
  55.03 dB.
- The offset deck at tt (``signoff sim``, 28 us, trtol 7): sample 1 decoded
  -0.125 mV (+0.125 with the cell as it is) with int1's common mode 6.9 mV
  above vcm1 as before. Sample 2 stopped with "Timestep too small" at
  26.71 us, and again at 16.65 us with the bridges' input limiting
  switched off (channel note). Copies of it ran to their end with the
  logic's clock sensed at its source, with a 1 TOhm shunt on every node, or
  at trtol 3 (all three with the limiting off): -0.375 mV each, and with the
  trapezoidal method -0.500 mV. At trtol 1, the deck of commit 04e7b68, it
  ran to its end and decoded -0.500 mV, with the limiting on or off. The
  cell as it is decodes -0.625 mV at both tolerances.

Sample 2 moved by +0.125 to +0.25 mV and sample 1 by -0.25 mV, so the
spread between the two samples shrank from 0.75 to 0.25 to 0.375 mV, as the
block figures lead one to expect, but sample 2 is still outside +-0.3 mV.
The change is not kept: the row is not met with it, it narrows the ff_hot
cascode margin, and its sample 2 run stops in the deck as it is. A third attempt has to cut the leak as well as int2's offset, which is
a change of the plan and gets a design review first.

Earlier landings
----------------

In the first landing a noiseless run at tt with one mismatch sample averaged
exactly 15.375 over the last 128 and 256 cycles (-1.25 mV), a pattern locked
to the chopper period, which led to the seeded electrode noise. In the
previous landing the eight runs (46 us each) were started at low priority
beside the sign-off and stopped at their 100-minute limit without a figure.

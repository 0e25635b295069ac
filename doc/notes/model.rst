Channel model
=============

The model is a real-number SystemVerilog description of the channel in
``model/``, one module a block, closed through the real ``rtl/loopctl.sv``
and compiled with Verilator. Its parameters come from block runs of the
transistor cells at the same corner, made by ``model/characterise.py`` in the
bench that runs the model. Nothing is read from another bench or an earlier
run.

Equations
---------

All currents are differential in the DAC's convention: the DAC puts
i_dac = sum of (2 sel[k] - 1) I_k into int1p less int1n, and gm1's current
i_gm(vid) is counted so that the static loop settles where i_dac = i_gm.

=========  ================================================================
Module     Computes
=========  ================================================================
gm1        i_gm = G(vid) (1 - k_chop) + i_os + g_leak v1 + noise, with G the
           static curve over +-110 mV as a 45-point table (linear between
           points)
idac       i_dac + e0 + e1 v1 from the 31 unit currents, switched at the
           falling clock edge
int1       the floating branch R_Z1 + C1 carries (i_dac - i_gm) / 2, so
           v1 = q1 / C1 + R_Z1 i_b, integrated exactly over each half period
int2       i2 = I_max tanh(gm2 (v1 - v1_zero) / I_max) less go2 v2 into
           R_Z2 + C2, with v2 = q2 / C2 + R_Z2 i2 and go2 the OTA's output
           conductance, a first-order pole tau, output held inside its
           measured limits
comp       q = 1 at the rising edge when v2 + noise exceeds the trip level
=========  ================================================================

Each clock period is integrated in two halves, because the decision falls on
the rising edge and the DAC, int_rst and the chopper phase change on the
falling edge. With int_rst high, both integrators are held at zero. The
chopper itself is not modelled: gm1 carries the mean of its two phases less
the chopping loss, and the DAC's gate-line filter is left out.

Noise is generated with fixed seeds. It is an estimate sized from the noise
bench's ``.noise`` run at the corner, because ngspice's devices are silent
in transient: the chopped part is white at the input with its in-band
density, the unchopped part (DAC units, DAC reference) has its own white
level and flicker corner, and the comparator adds twice the sampled kT/C
noise of its hold capacitors at each decision. The unchopped part enters as a
current at int1, so it is turned back into a current through the same static
gain of gm1 that referred it to the input in the noise run (``noise_gain_s``),
not through the chopped gain, which is 4.9 to 5.7 % lower.

Parameters
----------

``model/characterise.py`` runs six decks in ``model/char/`` through the
sign-off's header and netlist, so the DAC unit array is the extracted one.
Every gm1 run is fed by the bias block and loaded by the real DAC at the
case's code, because gm1's gain and chopping loss follow the bias current.
It writes ``params.txt`` and ``params_sources.txt``, which names the deck and
analysis of every parameter.

==========  =====================================================  ==========
Deck        Gives                                                  CPU (s)
==========  =====================================================  ==========
dc          gm1's table in both chopper phases, gm1's leak across  21 to 25
            int1, the unit currents, R_Z1, C1, R_Z2, C2
mismatch    relative unit errors of one fixed-seed draw (seed 1)   2 to 3
chop        chopping loss and chopped offset, one chopper period   29 to 38
            at 0 mV and one at the case input
switching   the DAC's error current and its slope against v1,      38 to 48
            every unit steered in the DWA pattern of the case's
            code into R_Z1 and C1
int2        gm2, its offset, compression, output conductance,      21 to 38
            pole and output limits, and the comparator's trip
            level with the real clock
noise       the chopped and unchopped densities from ``.noise``,   15 to 24
            and gm1's static gain that referred the unchopped
            part to the input
==========  =====================================================  ==========

The unit currents are those of the corner's DC solve without mismatch, scaled
by the relative errors of one draw with the kit's mismatch sections, so the
mean unit matches the transistor channel of the same corner.

Parameters of the sign-off corners, from bench ``model`` in the sign-off of
one clean-clone ``make test`` at commit 265904e (C1 at 12 pF, int2's doubled
core):

===========================  =========  =========  =========  =========
Parameter                    tt         ss_cold    ss_hot     ff_hot
===========================  =========  =========  =========  =========
case code                    20         20         19         19
gm1 chopping loss (%)        4.92       5.15       5.67       4.90
gm1 leak across int1 (uS)    1.84       1.53       1.45       2.13
mean unit current (nA)       334.4      267.9      352.9      459.7
DAC switching error (nA)     2.67       8.40       7.54       3.60
DAC switching slope (nA/mV)  -0.053     -0.058     -0.143     -0.507
R_Z1 (kOhm)                  100        110        111        91
C1 (pF)                      12.00      13.20      13.20      10.81
gm2 (uS)                     1.769      1.374      1.607      2.517
int2 conductance (nS)        24.5       18.7       26.7       36.9
int2 offset on v1 (mV)       -1.21      -2.91      -0.61      +1.12
int2 current limit (nA)      2175       1167       3548       2807
R_Z2 (kOhm)                  858        1141       937        563
C2 (pF)                      1.50       1.65       1.65       1.35
int2 pole (ns)               26.9       29.8       27.7       22.4
int2 output limits (mV)      -263/+260  -280/+295  -269/+225  -232/+200
comparator trip (mV)         +0.06      -0.09      +0.21      +0.08
comparator noise (mVrms)     1.77       1.61       1.85       2.04
chopped noise (nV/rtHz)      57.9       57.6       67.2       61.2
unchopped noise (nV/rtHz)    35.1       34.8       35.0       32.0
its flicker corner (Hz)      1757       1698       1863       2142
gm1's gain for it (uS)       70.2       64.1       62.7       76.4
===========================  =========  =========  =========  =========

Bench ``model`` prints int2's output conductance as ``int2_go_ns``, and the
project's row ``int2_go`` holds it to at most 50 nS at every corner. In the
model at ss_hot, twice the figure (53 nS) costs 0.4 dB of SNDR and three
times 1.0 dB (records with seeds 1 to 3).

Records
-------

Bench ``model`` runs ten records at each corner, each with its own seed:
SNDR (20 mVpp at 1000.98 Hz on 40 mV), THD at 80 mVpp, six levels from
-80 dBFS to full scale for the dynamic range, and two short runs at 0 and
40 mV for the offset before and after capture. An SNDR record is
(8 + 4096) x 512 clock periods; ``model/spectrum.py`` decimates the code
with a third-order CIC by 512, skips eight output samples, and sums every
bin from 300 Hz to 10 kHz except the tone's, each referred to the input
through the CIC's response. Full scale is 120 mVpp on 40 mV, the largest tone
that keeps the input within +-100 mV, and ``dr_db`` is the SNDR at -60 dBFS
plus 60. One record takes 2 to 3 s. In the sign-off of commit 265904e the whole bench
took 124 to 141 CPU seconds a corner, 83 to 99 of them the
characterisation.

The ``channel`` bench runs the same characterisation beside its transistor
run (since commit 0fde514; after it before) and the model from power-down on the transistor deck's timing (rst_n at
0.5 us, pd released at 1 us, 37.5 us), and compares the two decoded inputs
over the last 256 cycles (``dc_agree_mv``). In the sign-off of commit
265904e the model read 0 to 0.31 mV above the transistors (39.84 against
39.61 mV at tt, 45.23 against 44.92 at ss_cold, 33.36 against 33.28 at
ss_hot, 31.56 against 31.56 at ff_hot), against the row's 1 mV.

Planted fault
-------------

``tests/faults/int2_zero_resistor_short.patch`` types the length of int2's
zero resistor two decimal places off, so R_Z2 falls to a few kOhm and the
loop loses its stabilising zero. The characterisation reads R_Z2 from the
cell's own instance. The sign-off plants it in a copy and reruns the
``model`` bench at every corner; in the sign-off of commit 265904e the model
read 11.8 to 30.8 dB with the fault, and the fault was caught.

Design failures
---------------

Trip search through int2
   The comparator's trip level was first found by ramping int2 through its
   own R_Z2 and C2. With the planted fault, R_Z2 of a few kOhm left no ramp
   and the characterisation stopped. int2 is now held in reset while its
   reset level ramps, so the search depends on the comparator alone.

Leaks across int1 at ss_hot
   With the DAC's steering switches 1 um wide, the model missed the SNDR
   row at ss_hot: 52.7 dB, while tt, ss_cold and ff_hot read 57.7, 56.1 and
   57.6 dB. The in-band error was deterministic: with every noise source off
   the record read 52.5 dB, and its spectrum held harmonics of the tone from
   the fifth to the eighth, which more comparator noise broke up (57.0 dB
   with 10 mVrms a decision). Its cause was two leaks across int1. gm1's M3
   output conductance (1.45 uS) and the DAC's switching (a slope of
   -1.17 nA/mV against v1) together put 1.31 uS across the floating branch,
   against 1/R_Z1 = 4.5 uS, so the first integrator was lossy below about
   30 kHz and the loop shaped its own quantisation error weakly in band.
   ss_hot was worst because its loop coefficients are the smallest (alpha =
   0.067 and beta = 0.063, against 0.099 and 0.129 at ff_hot, where the leaks
   were larger). Records of the model at ss_hot with one change each:

   ==========================================  =========
   Change at ss_hot                            SNDR (dB)
   ==========================================  =========
   none                                        52.7
   gm1's leak set to zero                      55.6
   DAC switching slope set to zero             55.0
   both set to zero                            57.6
   both doubled                                49.7
   int2 and C2 of ff_hot                       56.9
   equal DAC units                             52.7
   no int2 compression                         52.7
   ==========================================  =========

   Probes on every unit in the switching deck at ss_hot showed that 93 % of
   the DAC's slope is charge moved at the steering edges, through the switch
   that turns on while both conduct (DAC note). The switches are now 0.22 um
   wide, which cut the slope to -0.20 nA/mV at ss_hot and -0.58 nA/mV at
   ff_hot, and the model read 55.03 dB at ss_hot (``signoff sim`` of bench
   ``model``), 0.03 dB over the row.

int2's output conductance and the DAC-side noise gain
   The model gave int2 no output conductance, so its DC gain was unbounded,
   while the cell has 10 to 19 nS against gm2 of 0.7 to 1.3 uS. It also turned
   the unchopped noise back into a current through gm1's chopped gain, 5.7 %
   below the static gain that referred it to the input at ss_hot. With both
   in the model, ss_hot read 54.87 dB with the sign-off's seed and 54.86 to
   55.11 dB over seeds 1 to 3. The characterisation now measures int2's
   output conductance and the noise run's own gain. In the cells, C1 went from
   6 to 12 pF and R_Z1 from 200 to 100 kOhm, with int2's core doubled to keep
   the loop (gm1 and int2 notes), so gm1's leak costs half as much in band. The
   model then reads 58.64, 57.94, 56.21 and 58.78 dB at tt, ss_cold, ss_hot and
   ff_hot, and 56.19 to 56.45 dB at ss_hot over seeds 1 to 9 (``signoff sim``
   of bench ``model``, and records of the same parameter file).

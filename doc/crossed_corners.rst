Crossed corners
===============

The four sign-off corners pair slow devices with worst-case passives and fast
devices with best-case passives. The specification's ranges allow other
crossings too, and ``make crossed`` runs each block's shortest bench at four
of them, outside CI, through ``benches/crossed_corners.toml``:

==============  =======  ======  =====  =================
Corner          Process  Supply  Temp   R, C, HBT
==============  =======  ======  =====  =================
ff_hot_low      ff       1.08 V  85 C   best case
ff_cold         ff       1.32 V  0 C    best case
ss_cold_fastrc  ss       1.08 V  0 C    best case
ff_hot_slowrc   ff       1.32 V  85 C   worst case
==============  =======  ======  =====  =================

Slow and cold at low supply is the sign-off corner ss_cold. Every figure
below is from the schematic, one ``signoff sim`` run of the named bench at
each corner with two mismatch samples (``make crossed``). The int2 figures
are those of sample 1, with int2's doubled core.

Results
-------

==========================================  ==========  =========  ==============  =============
Figure                                      ff_hot_low  ff_cold    ss_cold_fastrc  ff_hot_slowrc
==========================================  ==========  =========  ==============  =============
bias: start-up after pd (us)                1.06        2.08       1.71            0.95
bias: start-up after ramp (us)              0           0          0               0
bias: vcm1 (V)                              0.321       0.288      0.277           0.381
bias: vref (V)                              0.413       0.371      0.357           0.490
gm1: follower margin (deg)                  75.8        71.2       71.1            74.2
gm1: common-mode margin (deg)               97.7        95.1       97.7            96.9
int2: gm2 (uS)                              2.52        2.22       2.16            1.66
int2: step per code (mV)                    44.0        47.2       46.1            48.2
int2: linear input range (mV)               314         294        102             422
int2: output range (V)                      0.19-0.59   0.13-0.64  0.14-0.68       0.18-0.66
int2: smallest saturation margin (mV)       11          32         43              16
comp: decision time (ns)                    0.98        0.60       2.00            0.64
DAC: unit mismatch (%)                      0.24/0.21   0.30/0.25  0.31/0.26       0.26/0.22
DAC: master cascode margin (mV)             91          85         132             62
DAC: unit-to-master ratio                   0.996       0.998      0.999           0.997
DAC: rise of x at a sel edge (mV) 20 to 23  14 to 17    10         22
==========================================  ==========  =========  ==============  =============

Every bias, gm1 and comp figure holds the sign-off limits where one applies
(start-up at most 5 us, margins at least 60 degrees). One crossing misses an
aim of the plan: at slow devices with best-case resistors and 0 C, int2's
linear input range falls to 102 mV (116 mV with the second sample) against at
least 150 mV, because the degeneration resistor (rhigh) is at its low end
while the slow pair needs more overdrive. The step per code, which sets the
loop, holds at 46.1 mV,
so the loop keeps its gain near lock; the narrower range only compresses the
proportional path during a wake into a large input. This case is listed in
the pending list. The DAC figures are from ``dac_units`` with two mismatch samples at each
crossing (both samples given for the mismatch), on the extracted array; the
smallest master cascode margin, 62 mV, is at fast devices with worst-case
resistors.

The DAC figures were taken with the steering switches 1 um wide and with the
earlier transient ``dac_units``, which also gave the rise of x. The switches
are now 0.22 um wide (DAC note) and ``dac_units`` is a DC solve; the crossings
have not been run again since.

copdds datasheet
================

copdds converts one electrode of a neural probe with a DC-coupled
delta-delta-sigma loop. The feedback code c (0 to 31) follows the electrode
voltage at one step per 10.24 MHz cycle, and the decoded input is
(mean code − 15.5) × 10.0 mV. Every figure here comes from a simulation of
the schematic (kit devices, estimated wire loads) in which the DAC unit array
is the netlist extracted from its layout. The channel, wake, noise,
power-down, bias, loop and DAC figures are from one whole ``make test`` on a
clean clone (``signoff run`` of both configurations); the block figures that
no row judges (gm1 transconductance, int2, comp) are from ``signoff sim`` of
their benches, one corner at a time, and the offset figures from
``make offset``. Nothing here is from the model, which is not built yet.

Corners
-------

=========  =======  =========  =====================
Corner     Supply   Temp       Process, R, C
=========  =======  =========  =====================
tt         1.20 V   27 C       typical
ss_cold    1.08 V   0 C        slow, worst-case R, C
ss_hot     1.08 V   85 C       slow, worst-case R, C
ff_hot     1.32 V   85 C       fast, best-case R, C
=========  =======  =========  =====================

Pins
----

============  =====  ======================================================
Pin           Dir    Function
============  =====  ======================================================
vdd           power  analog supply, 1.08 to 1.32 V
vdd_d         power  logic supply (loop logic, chopper and switch drivers)
vss           power  ground
inp, inn      in     electrode and reference electrode, inn at 0.30 V
clk           in     10.24 MHz sampling clock
rst_n         in     power-on reset, active low
pd            in     power-down, active high, acts on the bias at once
code[4:0]     out    feedback code
captured      out    offset captured since the last wake-up
ovr           out    a decision pushed the code past an end
============  =====  ======================================================

Scaling
-------

================================  =====================================
Clock, band, OSR                  10.24 MHz, 300 Hz to 10 kHz, 512
DAC                               31 units, 334 nA each at tt
One code at the input             10.0 mV at 27 C, follows absolute temperature
gm1                               R1 = 28.1 kOhm, 70.1 uS static at tt
Chopper                           640 kHz (fs/16)
Loop                              C1 = 6 pF, R_Z1 = 200 kOhm; C2 = 1.5 pF, R_Z2 = 820 kOhm
================================  =====================================

The step follows absolute temperature because the DAC unit current comes from
a weak-inversion beta multiplier through a resistor of the same kind as R1. A
40 mV input therefore decodes as about 44 mV at 0 C and 33 mV at 85 C. R1 is
set so that one code is 10.0 mV at the input of the chopped transconductor at
tt, where the chopper costs 4.9 % of its charge (``gm1_chop``).

Channel
-------

Bench ``channel``: both supplies ramp from zero in 0.2 us, power-down is
released at 1 us, 40 mV through 10 kOhm with the channel's own input noise,
46 us.

========================================  ======  =======  ======  ======
Figure                                    tt      ss_cold  ss_hot  ff_hot
========================================  ======  =======  ======  ======
Decoded input (mV)                        no figure (see below)
Mean code over the last 256 cycles        no figure (see below)
Settling after pd release (us)            no figure (see below)
Analog supply power (uW)                  45.9    32.9     43.3    69.7
int1 common mode less vcm1 (mV)           -1.3    -3.3     -2.5    2.3
Regulated common-mode current (uA)        0.88    0.67     0.88    1.22
========================================  ======  =======  ======  ======

The channel runs of this landing's sign-off reached their ends at every
corner, but the deck divided the code by the logic supply, which ramps from
zero, so no code waveform was written and ``signoff`` voided the runs. The
power and common-mode figures above were printed by those runs and are not
judged. The deck now scales the code by the settled supply; the decoded input
and settling come with the next sign-off run.

Settling is the time from pd release until the code, averaged over one chopper
period (16 cycles), stays within one step of the mean of the last 256 cycles.
The loop logic holds the integrators in reset for 64 cycles (6.25 us) after pd
falls.

Wake at the ends of the span
----------------------------

Bench ``wake`` runs the channel deck at +100 mV at ss_cold and at -100 mV at
ff_hot. These signs wake slowest at those corners in the loop study (40 and 52
cycles after the wait, against 36 and 39 for the other signs), so the other
signs are not run. Because the step follows absolute temperature, an input
vin decodes as vin × 300.15 K / T. The rows accept that value within 10 %,
which covers the spread of the resistor ratio and of the chopping loss: 98.9
to 120.9 mV for +100 mV at 0 C, and -92.2 to -75.4 mV for -100 mV at 85 C.

========================  ========  =============  ============  ==============
Run                       Corner    Settling (us)  Decoded (mV)  Band (mV)
========================  ========  =============  ============  ==============
+100 mV                   ss_cold   no figure      no figure     98.9 to 120.9
-100 mV                   ff_hot    no figure      no figure     -92.2 to -75.4
========================  ========  =============  ============  ==============

Both wake runs reached their ends (46 us); their figures were lost in the
same way as the channel's.

Offset
------

The offset rows run the channel at 0 mV with the kit's fixed-seed mismatch,
two samples at each corner, outside CI (``make offset``, ``doc/offset.rst``).

The eight runs take about 70 CPU-minutes each; they were started in this
landing at low priority beside the sign-off and stopped at their 100-minute
limit, so no offset figure is given yet.

Noise and power-down
--------------------

The noise is an estimate from ``.noise`` at the conversion point (bench
``noise``): int_rst high, DAC at code 20, bias included. Devices between the
choppers are integrated from 640.3 to 650 kHz and the rest from 300 Hz to
10 kHz; int2 is referred through the gain to int1, and the comparator through
both integrators with an assumed 2 mVrms a decision.

========================================  =====  =======  ======  ======
Figure                                    tt     ss_cold  ss_hot  ff_hot
========================================  =====  =======  ======  ======
Input noise, total (uVrms)                7.21   7.21     8.38    7.67
Between the choppers (uVrms)              5.70   5.67     6.61    6.03
Outside the choppers (uVrms)              4.33   4.27     5.00    4.71
int2 (uVrms)                              0.83   1.24     1.22    0.53
Comparator (uVrms)                        0.04   0.07     0.06    0.02
Power-down current, vdd (uA)              0.013  0.005    0.034   0.239
Power-down current, vdd_d (uA)            0.003  0.000    0.002   0.115
========================================  =====  =======  ======  ======

Blocks
------

========================================  =====  =======  ======  ======
Figure                                    tt     ss_cold  ss_hot  ff_hot
========================================  =====  =======  ======  ======
bias: start-up after pd release (us)      1.84   1.42     1.60    1.56
bias: start-up after supply ramp (us)     0      0        0       0
bias: vcm1 (V)                            0.324  0.327    0.368   0.330
bias: vref (V)                            0.417  0.420    0.473   0.425
bias: supply current (uA)                 7.30   5.86     7.68    10.03
gm1: follower loop phase margin (deg)     72.1   69.9     74.2    75.4
gm1: common-mode loop phase margin (deg)  98.1   98.2     99.6    94.3
gm1: common-mode range, source/sink (uA)  0.62    0.51    0.52    0.69
                                          /0.54   /0.42   /0.45   /0.71
gm1: M2 drain less int1 (mV)              1.9    3.5      1.1     -0.8
gm1: chopped transconductance (uS)        66.8   61.6     59.0    71.0
gm1: chopping loss (%)                    4.92   4.18     5.99    6.66
int2: gm2 (uS)                            0.892  0.691    0.809   1.272
int2: proportional step per code (mV)     48.1   48.8     47.4    44.9
comp: decision time at 1 mV (ns)          0.98   2.00     1.78    0.64
========================================  =====  =======  ======  ======

The follower margin is the worst of six cases (both sides, at 0 and +-110 mV)
from a loop-break probe on the line from Y to M2's gate, and the common-mode
margin is taken with the real DAC and bias at the 40 mV code. The gm1, int2
and comp figures that no row judges are from ``signoff sim`` of ``gm1_chop``,
``int2_step`` and ``comp_speed``.

DAC
---

The DAC has 31 cascoded PMOS unit sources of 2.1/17 um and a master of six
such units, drawn as the cell ``idac_array`` from the kit's PCells, and a
schematic cell ``idac_steer`` with the cascodes, their bias, the gate line
and the make-before-break steering. The array is 98.0 by 77.9 um (7634 um2)
and holds the 37 sources in a common-centroid letter map of 5 rows by 15,
with a ring of dummies and the master placed point-symmetric about the
centre. It is clean in DRC and matches its schematic in LVS
(``signoff run signoff/idac_array.toml``, SIGNOFF PASS).

========================================  =========================================
Figure                                    Value
========================================  =========================================
Unit mismatch, ss_cold, extracted array   0.37 % (mean of 10 samples, limit 1.0 %)
Unit current, ss_cold                     268 nA
Unit-to-master ratio                      0.9967 to 1.0013 over corners and samples
Master cascode Vds less Vdsat             71 to 145 mV over corners
Rise of a unit's cascode drain at a       6 to 24 mV
sel edge
========================================  =========================================

.. image:: plots/idac_array.png
   :alt: Layout of the DAC unit array

The layout plot is made by ``doc/plots/plot_idac_array.py`` from the GDS that
``make layout`` writes.

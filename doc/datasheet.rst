copdds datasheet
================

copdds converts one electrode of a neural probe with a DC-coupled
delta-delta-sigma loop. The feedback code c (0 to 31) follows the electrode
voltage at one step per 10.24 MHz cycle, and the decoded input is
(mean code − 15.5) × 10.0 mV. Every figure here comes from the schematic
(kit devices, estimated wire loads, no layout). The channel, noise,
power-down, bias and loop figures are from one whole ``signoff run`` on a clean
clone; the block figures that no row judges (gm1 transconductance and current,
int2, comp, vcm1, vref) are from ``signoff sim`` of their benches, one corner at
a time. Nothing here is from an extracted layout or from the
model, which are not built yet.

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

Bench ``channel``: power-down released at 1 us, 40 mV through 10 kOhm, 46 us.

========================================  =====  =======  ======  ======
Figure                                    tt     ss_cold  ss_hot  ff_hot
========================================  =====  =======  ======  ======
Decoded input (mV)                        40.0   44.9     33.1    31.8
Mean code over the last 256 cycles        19.50  19.99    18.81   18.68
Settling after pd release (us)            8.6    9.3      8.8     7.3
Analog supply power (uW)                  45.5   32.4     42.8    69.2
========================================  =====  =======  ======  ======

Settling is the time from pd release until the code, averaged over one chopper
period (16 cycles), stays within one step of the mean of the last 256 cycles.
The loop logic holds the integrators in reset for 64 cycles (6.25 us) after pd
falls, so the loop itself settles in about 2.3 us.

Noise and power-down
--------------------

The noise is an estimate from ``.noise`` at the conversion point (bench
``noise``): int_rst high, DAC at code 20, bias included. The part from devices
inside the choppers is integrated from 640.3 to 650 kHz and the rest from
300 Hz to 10 kHz.

========================================  =====  =======  ======  ======
Figure                                    tt     ss_cold  ss_hot  ff_hot
========================================  =====  =======  ======  ======
Input noise, total (uVrms)                7.03   6.97     8.18    7.51
Chopped part (uVrms)                      5.66   5.64     6.56    5.98
Unchopped part (uVrms)                    4.17   4.10     4.88    4.54
Power-down current, vdd (uA)              0.012  0.001    0.043   0.279
Power-down current, vdd_d (uA)            0.002  0.001    0.002   0.110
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
gm1: follower loop phase margin (deg)     79.9   76.3     81.4    85.4
gm1: common-mode loop phase margin (deg)  66.2   64.5     68.6    67.8
gm1: static transconductance (uS)         70.1   63.3     62.2    77.3
gm1: supply current (uA)                  20.5   20.3     20.4    20.6
int2: gm2 (uS)                            0.927  0.748    0.867   1.254
int2: proportional step per code (mV)     48.1   49.7     48.6    42.9
int2: output range (V)                    0.14   0.14     0.18    0.16
                                          to     to       to      to
                                          0.71   0.75     0.69    0.64
comp: decision time at 1 mV (ns)          0.98   2.00     1.78    0.64
comp: average current at 10.24 MHz (uA)   0.37   0.28     0.30    0.57
========================================  =====  =======  ======  ======

The int2 output range misses its 0.15 to 0.65 V aim at ss_hot (floor 0.18 V)
and ff_hot (ceiling 0.64 V); the loop stays well inside it at 40 mV.

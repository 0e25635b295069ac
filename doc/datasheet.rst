copdds datasheet
================

copdds is one recording channel of an implantable neural probe, built as a
hard macro on IHP SG13G2 with sg13_lv devices. It converts the voltage
between an electrode and the reference electrode, DC-coupled, with a
delta-delta-sigma loop: a 5-bit current DAC driven by a feedback accumulator
follows the electrode offset and the slow field potential, and a
second-order modulator around it resolves the rest. The accumulated code is
the output, at 10.24 MHz, for a band of 300 Hz to 10 kHz (oversampling ratio
512). The loop follows "A 77-dB DR 16-Ch 2nd-order Delta-Delta-Sigma Neural
Recording Chip with 0.0077 mm2/Ch" (section "Proposed Neural Recording Chip
Architecture").

At typical conditions the channel draws 46 uW from its analog supply, reaches
58.0 dB SNDR for a 20 mVpp 1 kHz tone on a 40 mV electrode offset, and wakes
from power-down in under 10 us.

::

  inp --[chop]-- gm1 --[chop]--+-- R_Z1, C1 --+-- int2 -- R_Z2, C2 --+-- comp -- q --> loopctl --+-- sel[30:0] --> idac
  inn --/                      |              |                      |   (StrongARM)  (FB-ACC,  +-- chop, int_rst,
                               +----<---------+------ idac <---------+                 DWA,      |   dac_fast, cmp_en
            bias (beta multiplier, start-up, pd) --> every block               vref    wake,     +-- code[4:0], out_acc,
                                                                                       capture)      offset_code, captured, ovr

Where the figures come from
---------------------------

Every figure below names its source. Transistor figures come from ngspice
simulations of the schematic (hand-written SPICE on the kit's devices with
estimated wire loads) in which the DAC unit array is the netlist extracted
from its drawn layout. Model figures come from the real-number model of the
channel, whose parameters come from block runs of the same cells at the same
corner. The logic figures come from Verilator and Icarus runs of the
SystemVerilog, and from the OpenROAD flow. Unless a table says otherwise, the
figures are from one whole ``make test`` on a clean clone (``signoff run`` of
both configurations) at commit 265904e, with C1 at 12 pF, R_Z1 at 100 kOhm
and int2's doubled core.

=========  =======  =========  =====================
Corner     Supply   Temp       Process, R, C
=========  =======  =========  =====================
tt         1.20 V   27 C       typical
ss_cold    1.08 V   0 C        slow, worst-case R, C
ss_hot     1.08 V   85 C       slow, worst-case R, C
ff_hot     1.32 V   85 C       fast, best-case R, C
=========  =======  =========  =====================

Pins and supplies
-----------------

============  =====  ======================================================
Pin           Dir    Function
============  =====  ======================================================
vdd           power  analog supply, 1.08 to 1.32 V
vdd_d         power  logic supply (loop logic, chopper and switch drivers),
                     same range as vdd
vss           power  ground
inp           in     electrode, within +-100 mV of inn
inn           in     reference electrode, 0.30 V
clk           in     10.24 MHz sampling clock
rst_n         in     power-on reset, active low, asynchronous
pd            in     power-down, active high; stops the bias at once and
                     resets the logic through a two-stage synchroniser on
                     clk, so clk must run for at least two cycles while pd
                     is high
code[4:0]     out    feedback code (FB-ACC), 0 to 31
out_acc[7:0]  out    output accumulator (OUT-ACC), reset to 128 at capture
offset_code   out    code captured at the end of the wake-up (5 bits)
captured      out    the offset has been captured since the last wake-up
ovr           out    the last decision pushed the code past an end
============  =====  ======================================================

The logic outputs change on the falling clock edge and are stable from 10 ns
after it to the next falling edge (flow constraint). In the transistor top
netlist ``cells/channel.spice`` the logic runs in Icarus through d_cosim,
and only code, captured and ovr are brought out to analog nodes; out_acc and
offset_code stay on the logic's digital nodes there.

The analog supply carries gm1, the DAC, int2, the comparator and the bias.
vdd_d carries the loop logic, the chopper phase generator and the DAC's
steering drivers; the transistor run gives only the drivers' share, because
the logic itself is simulated in Icarus.

Operation
---------

Conversion
   On each rising clock edge the comparator decides, and on the falling edge
   the logic steps the code by one towards the input, rotates the DAC units
   (data-weighted averaging), and toggles the chopper every eighth cycle
   (640 kHz). The decoded input is (mean code - 15.5) x 10.0 mV at 27 C.
   The step follows absolute temperature, because the DAC unit current comes
   from a weak-inversion beta multiplier through a resistor of the same kind
   as gm1's, so an input vin decodes as about vin x 300.15 K / T: 40 mV reads
   as about 44 mV at 0 C and 33 mV at 85 C. The output rate after the
   product's third-order CIC decimator (outside the macro) is 20 kS/s.

Power-down and wake-up
   While rst_n is low, or once pd has been high for two clock cycles, every
   register holds its reset value (code 16, sel 0, chop 0, int_rst 1,
   dac_fast 1, cmp_en 0, out_acc 128, offset_code 0, captured 0, ovr 0) and
   the bias is off. With clk stopped, a high pd stops the bias but the
   registers keep their conversion values, and no wait or capture follows
   the release unless rst_n is pulsed. When pd falls, the
   logic waits 64 cycles (6.25 us) with the integrators in reset while the
   bias starts, then releases int_rst and enables the comparator, and the
   code tracks the input at one step a cycle. The DAC's gate-line bypass
   (dac_fast) falls 112 cycles after pd (about 11 us). A 40 mV input settles
   8.5 us after pd falls at tt and within 9.4 us at every corner.

Offset capture
   The logic takes 16-cycle means of the code. Once the first mean and four
   more have stayed within a 2-code window, it captures at the first cycle in
   which the code equals the last mean rounded: offset_code takes the code,
   OUT-ACC is reset to 128 and captured rises. If the window never holds,
   capture happens 512 tracking cycles after the wait. From then on OUT-ACC
   steps with the code, so OUT-ACC - 128 is the signal after the electrode
   offset is taken out, and offset_code x 10.0 mV (less 15.5 steps) is the
   offset before capture.

Over-range
   ovr is high after a decision that would push the code below 0 or above 31.
   After four such decisions in a row the logic pulses int_rst for two cycles,
   so that the integrators cannot wind up, and restarts the capture window.
   OUT-ACC holds while the code is held at an end, and the code and OUT-ACC
   return within one step of their earlier values within about 4 us after the
   input comes back (logic bench, model).

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 34 12 9 9 9 9 18

   * - Figure
     - Source
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Specification
   * - SNDR, 20 mVpp 1 kHz on 40 mV (dB)
     - model
     - 58.64
     - 57.94
     - 56.21
     - 58.78
     - at least 55
   * - Dynamic range (dB)
     - model
     - 74.51
     - 74.75
     - 73.86
     - 74.59
     - at least 68 (stretch)
   * - THD, 80 mVpp 1 kHz on 40 mV (%)
     - model
     - 0.030
     - 0.030
     - 0.019
     - 0.009
     - at most 1 (stretch)
   * - int2's output conductance (nS)
     - model's block run
     - 24.5
     - 18.7
     - 26.7
     - 36.9
     - at most 50 (project)
   * - Decoded 40 mV, model less transistors (mV)
     - model, schematic
     - 0.235
     - 0.312
     - 0.078
     - 0.000
     - at most 1
   * - Wake settling after pd release, 40 mV (us)
     - schematic
     - 8.47
     - 9.35
     - 8.57
     - 7.30
     - at most 20
   * - Analog supply power in conversion (uW)
     - schematic
     - 46.7
     - 33.5
     - 44.0
     - 70.8
     - at most 48 at tt
   * - Input noise, 300 Hz to 10 kHz (uVrms, estimate from .noise)
     - schematic
     - 7.3
     - 7.3
     - 8.5
     - 7.7
     - at most 9
   * - Power-down current, vdd (uA), mean from 3 to 6 us after the
       supplies ramp from zero, before the leakage has settled; the settled
       current is higher at ff_hot
     - schematic
     - 0.013
     - 0.006
     - 0.035
     - 0.24
     - at most 1
   * - DAC unit mismatch sigma (%)
     - extracted array
     -
     - 0.37
     -
     -
     - at most 1.0 at ss_cold

The noise is an estimate from ``.noise`` integrated around the chopping
frequency, because ngspice has no periodic noise analysis; the model's noise
is sized from it. The mismatch is the mean of ten fixed-seed DC solves of the
extracted array (``signoff run signoff/idac_array.toml``). The offset with
mismatch, the specification's remaining row of the project, is in the section
Offset below and is not met.

.. image:: plots/model_spectrum_tt.png
   :alt: Output spectrum of the model's SNDR record at tt

The spectrum of the SNDR record at tt, each bin referred to the input through
the CIC's response, in dB against full scale (120 mVpp). The shaped
quantisation noise rises towards 10 kHz.

.. image:: plots/model_sndr_level.png
   :alt: Model SNDR against input level on 40 mV

SNDR against tone level on 40 mV. The dynamic range is the SNDR at -60 dBFS
plus 60 dB. Full scale is 120 mVpp, the largest tone on 40 mV that keeps the
input within +-100 mV; above -6 dBFS the tone reaches the ends of gm1's
characterised curve.

.. image:: plots/wake_tt.png
   :alt: Feedback code after power-down release at 40 mV, tt, schematic

The feedback code of the transistor channel at tt after pd is released at
1 us, with its 16-cycle mean (bench ``channel``).

Channel
-------

Bench ``channel``: both supplies ramp from zero in 0.2 us, power-down is
released at 1 us, 40 mV through 10 kOhm with the channel's own input noise,
37.5 us. The logic releases dac_fast 112 cycles after pd falls (12.1 us), and
the final code is the mean of the 256 cycles after that. Power and the int1
figures are averages over the last 12 us. The vdd_d figure holds the DAC's
steering drivers and the chopper phase generator; the loop logic runs in
Icarus and draws nothing in the run. The same bench then runs the model
at its corner from power-down with the same timing.

========================================  ======  =======  ======  ======
Figure                                    tt      ss_cold  ss_hot  ff_hot
========================================  ======  =======  ======  ======
Decoded input (mV)                        39.61   44.92    33.28   31.56
Mean code over the last 256 cycles        19.461  19.992   18.828  18.656
Settling after pd release (us)            8.47    9.35     8.57    7.30
Analog supply power (uW)                  46.7    33.5     44.0    70.8
Steering and chopper drivers, vdd_d (uW)  2.61    1.88     2.10    4.47
int1 common mode less vcm1 (mV)           -1.2    -3.3     -2.4    2.1
Regulated common-mode current (uA)        0.88    0.67     0.89    1.22
Model's decoded input (mV)                39.84   45.23    33.36   31.56
Model less transistors (mV)               0.235   0.312    0.078   0.000
========================================  ======  =======  ======  ======

Settling is the time from pd release until the code, averaged over one chopper
period (16 cycles), stays within one step of the mean of the last 256 cycles.
The loop logic holds the integrators in reset for 64 cycles (6.25 us) after pd
falls. The decoded input follows the step's temperature dependence: 40 mV
reads as about 45 mV at 0 C and 33 mV at 85 C.

Wake at the ends of the span
----------------------------

Bench ``wake`` runs the channel deck at +100 mV at ss_cold and at -100 mV at
ff_hot. These signs wake slowest at those corners in the loop study (40 and 52
cycles after the wait, against 36 and 39 for the other signs), so the other
signs are not run. Because the step follows absolute temperature, an input
vin decodes as vin x 300.15 K / T. The rows accept that value within 10 %,
which covers the spread of the resistor ratio and of the chopping loss: 98.9
to 120.9 mV for +100 mV at 0 C, and -92.2 to -75.4 mV for -100 mV at 85 C.

========================  ========  =============  ============  ==============
Run                       Corner    Settling (us)  Decoded (mV)  Band (mV)
========================  ========  =============  ============  ==============
+100 mV                   ss_cold   11.70          110.31        98.9 to 120.9
-100 mV                   ff_hot    9.45           -77.50        -92.2 to -75.4
========================  ========  =============  ============  ==============

Each run lasts 20 us, and its final code is the mean of the last 64 cycles
(resolution 0.16 mV). At -100 mV and ff_hot the decoded input is 2.1 mV
inside the band: the PTAT step (11.9 mV at 85 C) and the larger chopping
loss at ff_hot both shrink it.

Offset
------

Row ``offset`` runs the channel at 0 mV with the kit's fixed-seed mismatch,
two samples at tt, for 28 us; the final code is the mean of the 160 cycles
after dac_fast falls (``doc/offset.rst``). The row is not met. Sample 1
decodes -0.125 mV. The run of sample 2 stopped with "Timestep too small" at
21.1 of its 28 us and gave no figure; with the deck's ``convabsstep`` alone
(clean-clone ``make test`` of commit 8ca55c0) it decoded +0.625 mV. The
kit's mismatch draws follow the netlist, so these samples are not the draws
of the earlier cells, whose two samples read +0.125 and -0.625 mV and whose
further draws gave -1.125 to +0.25 mV (offset record). Two samples do not
bound the spread.

The offset record traces it: the loop holds int2's input offset on int1,
and gm1's output conductance (1.84 uS against gm1's 70 uS at tt) and the
DAC's switching turn that voltage into an input offset, about 0.03 to 0.04
mV per mV on int1. int2's offset alone has a sigma of 19.4 mV at tt over
40 samples (bench ``int2_offset``, 33.9 mV with the first-cut int2), most of
it from its NMOS mirror in weak inversion.
Two fixes were tried and not kept: a cascode on gm1's M3 (attempt 1), which
does not fit under int1's common mode, and int2's mirror at four times its
area (attempt 2), which halved int2's offset; its sample 2 stopped with
"Timestep too small" in the channel deck, and altered copies of that run
decoded -0.375 to -0.500 mV, still outside +-0.3 mV.

Model
-----

The SNDR, dynamic range and THD come from the channel model
(``doc/notes/model.rst``), a real-number SystemVerilog description whose
parameters come from block runs of the transistor cells at each corner, made
by the bench that runs it (bench ``model``). The model's noise is an estimate sized from
the noise bench's ``.noise`` run at the corner. SNDR is taken over 300 Hz to
10 kHz after a third-order CIC decimating by 512, with every in-band bin
referred to the input through the CIC's response. Full scale is 120 mVpp on
40 mV, the largest tone that keeps the input within +-100 mV.

==============================================  ======  =======  ======  ======
Figure (model)                                  tt      ss_cold  ss_hot  ff_hot
==============================================  ======  =======  ======  ======
SNDR, 20 mVpp 1 kHz on 40 mV (dB)               58.64   57.94    56.21   58.78
Dynamic range (dB)                              74.51   74.75    73.86   74.59
THD, 80 mVpp 1 kHz on 40 mV (%)                 0.030   0.030    0.019   0.009
SNDR at -80 dBFS (dB)                           -5.6    -5.3     -6.2    -5.5
SNDR at -60 dBFS (dB)                           14.5    14.8     13.9    14.6
SNDR at -40 dBFS (dB)                           34.7    34.6     34.1    34.8
SNDR at -20 dBFS (dB)                           54.2    53.5     52.9    54.6
SNDR at -6 dBFS (dB)                            67.6    67.6     67.1    68.5
SNDR at full scale (dB)                         64.7    64.5     68.2    71.1
Offset before capture, 0 mV input (mV)          +5      +5       +5      +5
Offset after capture, 0 mV input (mV)           -5.06   -5.23    -5.11   -5.00
Offset before capture, 40 mV input (mV)         35      45       35      35
Offset after capture, 40 mV input (mV)          +4.89   +0.24    -1.60   -3.38
int2's output conductance (nS)                  24.5    18.7     26.7    36.9
==============================================  ======  =======  ======  ======

The dynamic range is the SNDR at -60 dBFS plus 60 dB, the level at which the
low-level SNDR would reach 0 dB. The SNDR at ss_hot meets the specification's
55 dB by 1.2 dB, and by 1.19 to 1.45 dB over noise seeds 1 to 9 (records
of the same parameters outside the sign-off). The model note gives what
limits it, gm1's output conductance across int1, and what was changed: the
DAC's steering switches, and C1 at 12 pF with R_Z1 at 100 kOhm and gm2
doubled. The model carries int2's output conductance, which the project's
row ``int2_go`` holds to at most 50 nS.

Before capture, the offset is the captured code decoded, (offset_code -
15.5) x 10.0 mV, so it moves in whole steps. After capture, OUT-ACC is reset
to mid-range (128) at the captured code, and the residual offset is OUT-ACC's
mean afterwards less 128, times 10.0 mV. The two add up to the decoded input:
the capture takes the rounded 16-cycle mean, which is one of the two codes
that the loop dithers between, so the residual is up to half a step either
way.

The model's parameters at each corner, each from the deck and analysis that
``params_sources.txt`` of the run names:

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

The decoded input of the model agrees with the transistor channel within the
figures of the channel table above (``dc_agree_mv``).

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
Input noise, total (uVrms)                7.25   7.31     8.46    7.69
Between the choppers (uVrms)              5.70   5.67     6.61    6.03
Outside the choppers (uVrms)              4.33   4.28     5.00    4.72
int2 (uVrms)                              1.15   1.72     1.70    0.73
Comparator (uVrms)                        0.04   0.07     0.06    0.02
Power-down current, vdd (uA)              0.013  0.006    0.035   0.244
Power-down current, vdd_d (uA)            0.003  0.000    0.002   0.114
========================================  =====  =======  ======  ======

The power-down currents are the mean from 3 to 6 us after the supplies ramp
from zero with pd high (bench ``powerdown``), before the leakage has settled;
the settled current is higher at ff_hot.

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
gm1: follower loop phase margin (deg)     72.3   70.0     74.4    75.8
gm1: common-mode loop phase margin (deg)  98.2   98.3     98.8    96.9
gm1: common-mode range, source/sink (uA)  0.62    0.51    0.52    0.69
                                          /0.54   /0.42   /0.45   /0.71
gm1: M2 drain less int1 (mV)              1.9    3.4      1.0     -0.8
gm1: chopped transconductance (uS)        66.8   61.6     59.0    71.0
gm1: chopping loss (%)                    4.92   4.18     5.99    6.66
int2: gm2 (uS)                            1.770  1.375    1.607   2.518
int2: proportional step per code (mV)     47.0   48.0     46.4    43.7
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
and the make-before-break steering, whose switches are 0.22 by 0.3 um. The
array is 98.0 by 77.9 um (7634 um2)
and holds the 37 sources in a common-centroid letter map of 5 rows by 15,
with a ring of dummies and the master placed point-symmetric about the
centre. It is clean in DRC and matches its schematic in LVS
(``signoff run signoff/idac_array.toml``, SIGNOFF PASS).

========================================  =========================================
Figure                                    Value
========================================  =========================================
Unit mismatch, ss_cold, extracted array   0.37 % (mean of 10 DC solves, limit 1.0 %)
Unit current, ss_cold                     268 nA
Unit-to-master ratio                      0.9967 to 1.0013 over corners and samples
Cascode Vds less Vdsat, the smaller of    112 (tt), 81 (ss_cold), 73 (ss_hot),
master and unit                           71 mV (ff_hot)
DAC error current against v1 in the       -0.05 (tt), -0.06 (ss_cold), -0.14 (ss_hot),
switching pattern (model run)             -0.51 nA/mV (ff_hot)
Pulse lengthening by a unit's two edges   101.9 ps (ss_hot); with the 1 um switches
(``dac_edges``)                           6.0 (tt), 141.6 (ss_cold), 105.5 (ss_hot),
                                          39.7 ps (ff_hot)
========================================  =========================================

.. image:: plots/idac_array.png
   :alt: Layout of the DAC unit array

The layout plot is made by ``doc/plots/plot_idac_array.py`` from the GDS that
``make layout`` writes.

Loop logic
----------

``rtl/loopctl.sv`` is synthesisable SystemVerilog with every register on
the falling clock edge. Bench ``logic`` closes it around the channel model
with hand-made typical parameters (``tests/cases/params_tt.txt``) in
Verilator and checks the wake-up, the capture, the over-range pulse, a
power-down in the middle of a conversion and the DWA rotation; its reset
test runs loopctl alone in Icarus from power-up with every register
unknown. Bench ``flow`` runs the kit's stock OpenROAD flow on it at
10.24 MHz with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
corners and a 5 % derate (flow note, ``doc/notes/flow.rst``). The logic note (``doc/notes/loopctl.rst``) lists
every check.

========================================  ==============================
Figure (sign-off of commit 265904e)       Value
========================================  ==============================
Failed checks of the logic bench          0 of 27
Output bits unknown after reset           0
Capture after the wait, 40 mV             81 cycles, offset_code 20
Widest spread of DWA unit use             1
Worst setup slack, slow and fast          8.39 ns (slow)
Worst hold slack, slow and fast           0.109 ns (fast)
Detailed-route violations                 0
Cells, area                               1298 (without fill), 17834 um2
                                          at 40 % utilisation
========================================  ==============================

CPU time
--------

The sign-off of commit 265904e took 172 CPU-minutes and 29 minutes on 8
cores, against the 210 CPU-minutes and 40 minutes that the project allows
itself, but its offset run with sample 2 stopped at 21.1 of its 28 us. The
CPU time record gives the time bench by bench. ``make`` alone (the model at
tt) takes 2 to 3 CPU-minutes.

Open items
----------

``signoff/pending`` lists what is not met, and CI prints it. The offset with
mismatch is not met (sample 1 decodes 0 mV as -0.125 mV at tt, and sample 2
gave +0.625 mV in the run that reached its end, against +-0.3 mV; two
attempts recorded), the sign-off's time has not been measured with every
long run complete, and int2's linear range falls short of the plan at one
crossed corner. The channel deck can stop with "Timestep too small" at a
clock edge, in the sign-off's own runs too (channel note).

Noise bench
===========

The bench ``benches/noise.sp`` estimates the channel's input-referred noise from 300 Hz
to 10 kHz with ``.noise`` at the conversion point. It holds int_rst high, so int1 is
shorted and int2 sits at vref, and it sets the DAC code for a 40 mV input (sel0 to sel19
high). The chopper is held in one phase. A 0 V source across int1p and int1n carries the
output current, which a current-controlled voltage source reads as 1 V per uA. The
differential input source drives both electrodes in antiphase through their 10 kOhm
resistors, which are made noiseless (``noisy=0``).

The output noise is split by device. The gm1 devices between the choppers are white at
640 kHz after chopping, so their part is integrated from 640.3 kHz to 650 kHz. Every other
device (bias, DAC, int2, comp, and the gm1 integrator branch after the output chopper) is
integrated from 300 Hz to 10 kHz. Each part is referred to the input by the transfer at its
own frequencies, and ``vn_ap_uvrms`` is the root sum of squares of the two parts. The gm1
reset switch is left out, because it is off in conversion. The deck prints the operating
voltages of int1p, int1n and int2 beside the figures, so you can check that the point is
the conversion point.

Results
-------

Schematic simulations through ``signoff sim signoff/copdds.toml noise``:

=========  ========  ========  ========  ================  ==================  ===========
Corner     v_int1p   v_int2    vref      vn_chopped_uvrms  vn_unchopped_uvrms  vn_ap_uvrms
=========  ========  ========  ========  ================  ==================  ===========
tt         0.339     0.428     0.428     7.13              8.94                11.43
ss_cold    0.353     0.432     0.432     7.23              8.84                11.42
ss_hot     0.373     0.467     0.467     8.33              10.30               13.25
ff_hot     0.324     0.417     0.417     7.39              9.46                12.00
=========  ========  ========  ========  ================  ==================  ===========

The limit is 9 uVrms, so every corner misses it. The transfer from the differential input
to the short is 32.9 uA/V at tt (half of 2/R1, as expected). One run takes 6 to 11 CPU
seconds.

Contributors at tt, as a share of the total noise power:

=====================================================  ========  =======
Contributors                                           uVrms     Share
=====================================================  ========  =======
bias core (xm1, xm2, xm3, xm4, xrb), through ib_dac    7.28      40.5 %
gm1 followers M1 (chopped)                             3.89      11.6 %
gm1 follower sinks at Y (chopped)                      3.42      9.0 %
DAC units, their own noise                             3.36      8.6 %
gm1 I1 sources (chopped)                               2.88      6.3 %
gm1 M2 and M3 (chopped)                                2.86      6.3 %
DAC master                                             2.76      5.8 %
gm1 R1 (chopped)                                       2.19      3.7 %
bias ib_dac sink xo2                                   2.02      3.1 %
DAC gate-line resistor xrf                             1.81      2.5 %
=====================================================  ========  =======

The bias block's noise reaches the input through the DAC reference. The ib_gm1 sink
(xo1) gives only 0.24 uVrms against 2.02 uVrms for the ib_dac sink of the same size. The
DAC gate-line filter has its corner at 128 kHz at tt (200 kOhm into the unit gates), so it
removes nothing in band. With dac_fast held high the unchopped part falls only from 8.94 to
8.81 uVrms, by the noise of the filter resistor itself.

The poly resistors make noise in ``.noise``. R1 (rppd, 29.8 kOhm) gives 2.19 uVrms at the
input over 9.7 kHz, which equals the thermal noise of 29.8 kOhm at 27 C. The bias resistor
(rppd) and the DAC gate-line resistor (rhigh) also show up in the table above.

Failures met
------------

Reset switch noise through the short
   The 0 V source across int1p and int1n does not remove the thermal noise of the int_rst
   switch. The switch's noise current circulates through the short, so it added 7.2 uVrms
   at tt. The deck now subtracts the switch's own contribution by device.

Integrated totals of kit devices
   In the integrated plot of ``.noise`` (noise2), the per-device totals of the OSDI devices
   (PSP MOS, rppd and rhigh) are wrong, some larger than the whole output noise. The
   densities in the spectral plot (noise1) add up exactly to the total. The deck therefore
   integrates the noise1 densities itself with ``integ``. Note also that the PSP model
   names two of its generators ``flicker``, so a generator cannot be taken by name.

Corners of one bench run at once
   Two corners of the same bench started together stop with "another run is using". Give
   each run its own ``--out`` folder when you run corners in parallel.

Attempts on the chopped part
----------------------------

The chopped part comes from gm1 alone. The attempts below change only ``cells/gm1.spice``
and add its new devices to the chopped list of ``benches/noise.sp``. Any gm1 device that is
missing from that list is counted as unchopped, so keep the list in step with the cell.

Standalone noise runs of single devices at 640 kHz give the drain noise as an equivalent
conductance G (noise current 4kTG). For the NMOS devices G is 0.7 to 0.8 times gm. For the
PMOS devices it is 1.3 to 1.5 times gm, so the PMOS current sources are the noisier ones.
A resistor of drop V at current I gives G = I/V, and a weak-inversion device gives about
I/(2 kT/q), so a degeneration drop of about 50 mV only matches the device it degenerates.

=====================================================================  ========  ========
Change (each row on top of the rows above)                             tt        ss_hot
=====================================================================  ========  ========
Start                                                                  7.13      8.33
M1 at 2.0 uA (24 um, 4 um fingers), sinks 2.0 uA with 60 mV of rhigh   6.30
I1 degenerated by 60 mV of rppd, same drop in every ``ib`` mirror      5.94
Sink reference on its own 0.1 uA leg (cascode bias restored)           5.99      7.00
M1 and sinks at 2.2 uA, input chopper switches 1 um wide               5.85      6.78
=====================================================================  ========  ========

Figures are ``vn_chopped_uvrms`` in uVrms. With the last row the gm1 current is 20.46 uA at
tt (reference included), 2.4 uA more than at the start. The other corners give 5.83 uVrms
at ss_cold and 6.19 uVrms at ff_hot.

Contributors to the chopped part at tt after the last row:

===================================================  ========
Contributors                                         uVrms
===================================================  ========
M1 followers                                         2.81
M2 and M3                                            2.82
follower sinks with their resistors                  2.64
R1                                                   2.19
I1 sources with their resistors                      2.22
input chopper switches                               0.71
the rest (CMFB, cascodes, output chopper)            1.10
===================================================  ========

The sink resistors halve the sink noise power. Without them the two sinks give 3.66 uVrms at tt
instead of 2.64 uVrms. A larger drop does not fit, because only 14 mV over Vdsat is left at
Y at ff_hot and vid = +110 mV. A wider sink resistor (2 um against 0.5 um) changed nothing,
so the rhigh flicker noise is negligible at 640 kHz.

M2 and M3 were not changed. A lower gm/Id raises Y, and X - Y at ff_hot (114 mV) has only
14 mV of margin against its 100 mV limit. Degeneration that fits the M3 drain at 0.35 V
(about 10 kOhm, 100 mV at 9.9 uA) removes less than 20 % of their noise power.

The target of 5.0 uVrms at tt is not met. The next steps, in order of yield:

- Lower the common-mode source from 1.0 to 0.6 uA per side and spend the 1.6 uA on M1
  (3.0 uA per side). The estimate is 5.5 uVrms at tt, but M2 then falls to 2.05 uA at
  vid = 110 mV, below the plan's 2.5 uA.
- Shift the M2 and M3 gates up from Y with a PMOS source follower, so that M2 and M3 can run
  at a low gm/Id. The follower's own noise is common to M2 and M3 and cancels, but it adds a
  pole to the follower loop.

Attempts on the unchopped part
------------------------------

The unchopped part comes from the DAC reference: at the 40 mV code the DAC carries a net
2.7 uA, so a relative noise of the unit current appears at the input as 40 mV times that
noise. The attempts below change only ``cells/bias.spice`` and ``cells/gen_idac.py``. They
were run with gm1 and ``benches/noise.sp`` as committed, so the rows compare the bias and DAC
alone. The last row is also given with the gm1 of the chopped attempts.

=============================================================================  ======  ======
Change (each row on top of the rows above)                                     tt      ss_hot
=============================================================================  ======  ======
Start                                                                          8.94    10.30
Core at 1.5 uA, degenerated legs, six-unit master, larger units, xrf 20 kOhm   4.52    5.35
K = 16 by halving the core diode                                               4.46
Step trimmed to 10.0 mV, vref replica, power-down switch                       4.44    5.19
Same, with the gm1 and noise bench of the chopped attempts                     4.43    5.18
=============================================================================  ======  ======

Figures are ``vn_unchopped_uvrms`` in uVrms. The second row runs the core at 1.5 uA a
branch with K = 8 and a 480 um2 diode, degenerates every NMOS mirror leg by 0.2 V of rhigh,
doubles ib_dac into a master of six units, doubles the unit area at the same W/L and cuts
xrf from 200 to 20 kOhm. With the last row the unchopped part is
4.35 uVrms at ss_cold and 4.82 uVrms at ff_hot, and ``vn_ap_uvrms`` is 7.34 (tt), 7.27
(ss_cold), 8.53 (ss_hot) and 7.84 (ff_hot). The bias draws 7.30 uA at tt (3.85 uA at the
start) and the DAC overhead is 0.44 uA (0.43 uA), so bias and DAC together draw 3.46 uA more.

Contributors to the unchopped part at tt after the last row:

===================================================  ========
Contributors                                         uVrms
===================================================  ========
bias core (xm1 1.70, xrb 1.50, xr3 1.16, xm2 0.97)   2.85
DAC units, their own noise (mostly flicker)          2.73
DAC master (six units)                               1.60
bias ib_dac sink with its resistor                   0.76
DAC gate-line resistor xrf                           0.56
===================================================  ========

Further gains cost current or settling time. Units of four times the area would cut their
part to about 2.45 uVrms but double the gate-line settling time. A master of nine units
would cut its part to about 1.3 uVrms for 1 uA more. The core's own part falls as the square
root of its current above the flicker floor of its 240 um2 diode (1.3 uVrms).

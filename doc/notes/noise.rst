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

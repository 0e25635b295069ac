Noise bench
===========

The bench ``benches/noise.sp`` estimates the channel's input-referred noise from 300 Hz
to 10 kHz with ``.noise`` at the conversion point. It is an estimate: ngspice has no
periodic noise analysis, so the choppers are held in one phase and the chopping is applied
by integrating each device over the band that chopping moves it to.

The bench holds int_rst high, so int1 is shorted and int2 sits at vref, and it sets the DAC
code for a 40 mV input (sel0 to sel19 high). It contains the bias block, gm1, the DAC, int2
and the comparator, connected as in the channel. A 0 V source across int1p and int1n carries
the output current, which a current-controlled voltage source reads as 1 V per uA. The
differential input source drives both electrodes in antiphase through their 10 kOhm
resistors, which are made noiseless (``noisy=0``). The deck prints the operating voltages of
int1p, int1n and int2 beside the figures, so you can check that the point is the conversion
point.

Noise classes
-------------

Every gm1 device is put in a class by where it sits. The lists stand at the top of the
deck's control section and name each device of ``cells/gm1.spice``.

=========  ===================================================================  ================
Class      gm1 devices                                                          Integrated over
=========  ===================================================================  ================
inside     input chopper, I1 sources and their resistors, followers M1,         640.3 to 650 kHz
           follower sinks and their resistors, cascodes, M2, R1, M3,
           common-mode sources, output chopper
outside    reference mirror and bias legs, chopper drivers, common-mode         300 Hz to 10 kHz
           amplifier, the two halves of R_Z1, reset drivers
left out   the int_rst switch, off in conversion                                not counted
capacitor  C1 (its 55 mOhm series resistor falls in the outside class)          300 Hz to 10 kHz
=========  ===================================================================  ================

The inside class is summed by name. The outside class is the whole output noise less the
inside class and the reset switch, so it also holds the bias block, the DAC and int2 and the
comparator as connected here. Both are referred to the input by the transfer at their own
frequencies. Note that the bias legs and the common-mode amplifier drive devices between the
choppers, so in the channel part of their noise is chopped as well. Counting all of it in
baseband overstates it, by at most their own 1.1 uVrms at tt.

A name in a list that is not a gm1 device stops ngspice, which voids the run. The reverse
case, a new gm1 device in no class, is caught by ``benches/noise_classes.py``: it reads the
simulated netlist and the deck and fails when a gm1 device is in no class or in two. The
unit tests run it on the project's own ``cells/gm1.spice`` and ``benches/noise.sp``, so
``make unit`` fails as soon as gm1 gains a device that the deck does not list. When you
change gm1, update the lists in the same change.

int2 and the comparator
-----------------------

With int1 shorted, int2 and the comparator add nothing to the output current, so the bench
refers them separately. A copy of int2 on its own sits in the deck, its input at the int1
level and its output held at vref, with an ideal PTAT reference of 0.25 uA at 27 C. A
1 TOhm shunt on every node (``rshunt``) lets that held copy find its operating point at
ss_cold, where gmin and source stepping fail without it; at tt it moves no printed figure
beyond the fifth digit. Its
input-referred noise is divided by the gain from the channel input to int1, which is the
transfer to the short times the impedance of R_Z1 in series with C1. The deck reads R_Z1 and
C1 from the simulated devices. At tt this gain is 1550 at 300 Hz and 49 at 10 kHz.

The comparator's noise per decision cannot come from ``.noise``. The deck takes 2 mVrms per
decision, about twice the sampled kT/C noise of the two 10 fF hold capacitors (0.91 mVrms),
spreads it white up to half the clock frequency, and divides it by the gain from the channel
input to int2 (the gain to int1 times gm2 times the impedance of R_Z2 in series with C2).

``vn_ap_uvrms`` is the root sum of squares of the inside class, the outside class, int2 and
the comparator.

Results
-------

Schematic simulations through ``signoff sim signoff/copdds.toml noise``, figures in uVrms:

=========  ========  ========  ================  ==================  =============  =============  ===========
Corner     v_int1p   v_int2    vn_chopped_uvrms  vn_unchopped_uvrms  vn_int2_uvrms  vn_comp_uvrms  vn_ap_uvrms
=========  ========  ========  ================  ==================  =============  =============  ===========
tt         0.322     0.417     5.70              4.33                1.15           0.04           7.25
ss_cold    0.326     0.424     5.67              4.28                1.72           0.07           7.31
ss_hot     0.363     0.472     6.61              5.00                1.70           0.06           8.46
ff_hot     0.325     0.417     6.03              4.72                0.73           0.02           7.69
=========  ========  ========  ================  ==================  =============  =============  ===========

The limit is 9 uVrms at every corner. ss_hot leaves 0.62 uVrms. The transfer from the
differential input to the short is 35.1 uA/V at tt, half of 2/R1. The reset switch that is
left out would add 6.9 uVrms at tt. One run takes 22 to 27 seconds.

The figures are with C1 at 12 pF, R_Z1 at 100 kOhm and int2's doubled core. The gain to
int1 is half of what it was, and int2's own noise falls by about the square root of two, so
int2's part grew by about that root: with C1 at 6 pF and the first-cut int2 it was 0.83,
1.24, 1.22 and 0.53 uVrms, and the total 7.21, 7.21, 8.38 and 7.67 uVrms. With the gm1
before the non-overlapping chopper phases and the cascode replica on vcm1, the same bench gave 7.12, 7.11, 8.28 and 7.55 uVrms,
and with the earlier classes as well (the common-mode amplifier and the bias legs counted as
chopped, no int2 or comparator) 7.03, 6.97, 8.18 and 7.51 uVrms. On that gm1 the new classes
changed the chopped part by less than 0.02 uVrms and raised the unchopped part by 0.03 to
0.08 uVrms, and int2 added the rest. With the int2 cell from before its load was reworked,
int2's part is 0.80, 1.18, 1.13 and 0.51 uVrms.

Contributors at tt and ss_hot, each group integrated over its own band and referred to the
input:

=============================================  ========  ========
Group                                          tt        ss_hot
=============================================  ========  ========
inside: followers M1                           2.80      3.26
inside: M2 and M3                              2.66      3.01
inside: follower sinks with their resistors    2.55      2.96
inside: R1                                     2.13      2.45
inside: I1 sources with their resistors        2.09      2.41
inside: common-mode sources                    1.29      1.47
inside: choppers and cascodes                  0.71      1.13
outside: bias core                             2.76      3.17
outside: bias ib_dac sink                      0.74      0.88
outside: gm1 bias legs                         0.52      0.50
outside: gm1 common-mode amplifier             0.96      0.72
outside: DAC and the rest, by difference       3.1       3.7
=============================================  ========  ========

int2's own noise comes mostly from its mirror devices, whose current noise is referred
through the low gm2 of the degenerated pair. The gain to int1 divides it by 1550 at 300 Hz
and 49 at 10 kHz at tt.

The poly resistors make noise in ``.noise``: R1 (rppd, 28.1 kOhm) gives 2.13 uVrms at the
input over 9.7 kHz at tt, which is its thermal noise.

What lowered the noise so far
-----------------------------

Standalone noise runs of single devices at 640 kHz give the drain noise as an equivalent
conductance G (noise current 4kTG). For the NMOS devices G is 0.7 to 0.8 times gm. For the
PMOS devices it is 1.3 to 1.5 times gm, so the PMOS current sources are the noisier ones.
A resistor of drop V at current I gives G = I/V, and a weak-inversion device gives about
I/(2 kT/q), so a degeneration drop of about 50 mV only matches the device it degenerates.
gm1 therefore runs its followers at 2.2 uA and degenerates its follower sinks and I1 sources
by 60 mV. The unchopped part comes from the DAC reference: at the 40 mV code the DAC carries
a net 2.8 uA, so a relative noise of the unit current appears at the input as 40 mV times
that noise. The bias core runs at 1.5 uA a branch with degenerated mirror legs, and the DAC
master is six units, for that reason.

Failures met
------------

Reset switch noise through the short
   The 0 V source across int1p and int1n does not remove the thermal noise of the int_rst
   switch. The switch's noise current circulates through the short and would add 6.9 uVrms
   at tt. The deck subtracts the switch's own contribution by device.

Integrated totals of kit devices
   In the integrated plot of ``.noise`` (noise2), the per-device totals of the OSDI devices
   (PSP MOS, rppd and rhigh) are wrong, some larger than the whole output noise. The
   densities in the spectral plot (noise1) add up exactly to the total. The deck therefore
   integrates the noise1 densities itself with ``integ``. Note also that the PSP model
   names two of its generators ``flicker``, so a generator cannot be taken by name.

A chopped list written out
   The first deck named its chopped devices in one list, which also held the common-mode
   amplifier and gm1's bias legs although they sit outside the choppers, and a gm1 device
   missing from it fell silently into the unchopped part. The classes now follow where each
   device sits, every gm1 device must be in exactly one, and a check fails otherwise.

int2 and the comparator left out
   With int1 shorted, the output current does not see int2 or the comparator, so the
   estimate left them out. They are now referred through the gains before them.

The DAC is no longer one listed cell
   The DAC cell now instantiates its unit array and its steering cell, and only those are
   listed cells, so the deck stopped with "unknown subckt" for ``idac``. It includes
   ``cells/idac.spice``.

Corners of one bench run at once
   Two corners of the same bench started together stop with "another run is using". Give
   each run its own ``--out`` folder when you run corners in parallel.

gm1 design notes
================

The transconductor is a pair of flipped voltage followers joined by R1 (30 kOhm rppd),
so a differential input vid moves vid/R1 between the two NMOS feedback devices M2.
Each M3 copies its M2 into the output chopper, and C1 with the two halves of R_Z1 integrates
the difference between that current and the DAC current. Every current comes from the
1.0 uA reference at `ib`. The testbenches are `benches/gm1_gain.sp` (DC transfer, current
and headroom) and `benches/gm1_loops.sp` (phase margin of the follower loop and of the
common-mode loop).

Loop measurements
-----------------

A leaf cell has no loop-break port, so `gm1_loops` uses the Blackman relation. It drives
an AC current into the follower source X (or a common-mode current into int1p and int1n)
and reads the impedance twice, once with the loop closed and once with the loop's control
node held for AC by a 1 F capacitor (Y to vss, or the CMFB gate line to vdd). The DC point
is the same in both runs, and the loop gain is the ratio of the two impedances less one.
The deck prints 0 when the loop gain never falls through 0 dB.

Design failures met
-------------------

Wide single-finger PMOS mirror
   I1 drawn as one 28.8 um finger carried 4.3 uA instead of 7.2 uA, because the kit's
   current per micron falls steeply above about 10 um of finger width. Every mirror is now
   built of 0.8 um fingers (`ng`), the same as the reference diode.

Mirror error from drain voltage
   M3 sits at int1 (0.35 V) while M2 sat at X (about 0.65 V). At L = 5 um that made M3
   copy 0.91 of M2, a 9 % gain error. An NMOS cascode now holds the M2 drain near 0.35 V.
   Its gate is one diode above the follower-sink diode, so the level tracks the corner.

Follower headroom at ff_hot
   With M2 at 6 um by 5 um, Y rose to within 64 mV of X at ff_hot, vid = -110 mV. M2 and M3
   were widened to 8 um, which leaves X - Y at 114 mV or more at every corner.

Common-mode loop phase margin
   With 5 um long regulated sources, the CMFB gate line made a pole near 1.6 MHz and the
   phase margin fell to 52 degrees. Shorter regulated sources (L = 2 um) give 64 degrees or
   more at every corner.

Common-mode loop gain
   With only 0.25 uA per side under regulation the CMFB loop gain was 5 dB. The regulated
   share is now 0.4 uA of the 1.0 uA, which gives about 11 dB.

Open items
----------

The static transconductance is 1.5 % to 3 % below 2/R1 over corners. The finite follower
loop gain (34 to 38 dB) and the M1 output conductance account for most of it. The CMFB loop
gain of 11 dB leaves int1 about 10 mV above vcm1 at tt and lets a DAC imbalance move the
common mode. Neither the chopped transient gain nor the input noise has been simulated yet.

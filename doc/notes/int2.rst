int2 second integrator
======================

Design
------

``int2`` is a five-transistor OTA with a PMOS input pair. It drives the zero
resistor R_Z2 (820 kOhm rhigh) and the integrating capacitor C2 (1.5 pF
cap_cmim) that sit inside the cell. The pair (4 by 2 um, wells at vdd) carries
0.5 uA per side from two 2:1 copies of the ``ib`` diode, and a 0.72 MOhm rhigh
between the two sources sets gm2 to 1.77 uS at tt. A 24 fF cap_cmim across that
resistor puts a zero near 9 MHz into gm2, which cancels most of the output
node's pole through R_Z2. Because both R_Z2 and the
degeneration resistor are rhigh, the proportional step at int2 follows their
ratio and moves less over corners than gm2 itself. While ``int_rst`` is high a
transmission gate ties int2 to vref.

The load is an NMOS mirror (4 by 1 um) with cascodes (8 by 2 um), all in weak
inversion. Two parts of the cell keep every one of these devices saturated:

* The cascode gate ``vcg`` comes from a self-cascode pair on 50 nA. The long
  device ``xmcx`` takes a nearly PTAT drop, and ``xmcr`` runs at the current
  density of the cascodes, so both mirror drains follow that drop: 0.12 to
  0.14 V at 0 and 27 C, 0.17 to 0.18 V at 85 C. The model's own Vdsat of these
  weak-inversion devices also grows with temperature (about 4 kT/q).
* A source follower ``xmf`` drives the mirror gate from the diode-side cascode
  drain, with a 0.4 uA mirror copy ``xms`` as its load. It holds that drain
  0.22 V (ff_hot) to 0.37 V (ss_cold) above the mirror gate, so the diode-side
  cascode keeps its own Vds although the mirror's Vgs is only 0.14 V at ff_hot.

The cell draws 1.64 uA from vdd at tt, including the 0.25 uA of the ``ib``
diode (1.33 to 2.22 uA over corners).

The core runs at twice the current and width of the first cut because the
first integrator's impedance was halved (C1 12 pF, R_Z1 100 kOhm, gm1 note),
so that the conductance across int1 costs half as much in band. Doubling gm2
keeps the loop's proportional step, alpha and beta where they were. Every node
of the core sits at nearly the same voltage as in the first cut, and its input
offset in volts falls by about the square root of two, because the mirror has
twice the area.

The swing that the loop uses
----------------------------

A run of the loop study that also records int2 keeps int2 within 54 to 81 mV of
vref in lock, at all four corners and for inputs from -100 to +100 mV with the
20 mVpp tone. With vref from the bias block (0.417 to 0.473 V) that is 0.34 to
0.56 V. ``int2_step`` therefore holds a copy of the cell at 0.33 V and at
0.57 V (vref -0.12 and +0.12 V) and prints Vds minus the model's Vdsat for the
two mirror devices and the two cascodes, the smaller of each pair. During the
wake wait and in overload int2 can go to the ends of its output range (0.15 to
0.65 V), where the mirror and the output cascode leave saturation and only the
output current is asked for.

Results
-------

``benches/int2_step.sp`` drives the cell from a bias block of its own, so ``ib``
and the input common mode (vcm1, which gm1 holds at int1) are those of the
channel at each corner. Schematic simulations through ``signoff sim``:

=======================  ======  =======  ======  ======
Figure                   tt      ss_cold  ss_hot  ff_hot
=======================  ======  =======  ======  ======
gm2_us                   1.770   1.375    1.607   2.518
step_mv                  47.0    48.0     46.4    43.7
lin_range_mv             326     220      398     326
int2_max_v               0.68    0.72     0.70    0.625
int2_min_v               0.155   0.14     0.20    0.19
gout_ns                  23.7    17.5     25.0    38.6
t_settle_ns              45      47       43      35
i_vdd_ua                 1.642   1.329    1.719   2.221
mirror_margin_lo_mv      38      34       52      54
cascode_margin_lo_mv     69      94       16      9.5
mirror_margin_hi_mv      43      41       58      55
cascode_margin_hi_mv     237     328      191     23
=======================  ======  =======  ======  ======

The output limits are where the output current at 100 mV of input falls 10 %
below its value at 0.45 V. ``t_settle_ns`` is the time the jump across R_Z2
takes to reach 90 % after the input step of one code (33.3 mV through the
50 kOhm halves of R_Z1), with the comparator input as load. The margins are in
mV at 0.33 V (lo) and 0.57 V (hi). The crossed corners are in the
crossed-corner record.

Design failures
---------------

Low DC gain with a plain mirror
  The kit's NMOS shows an Early voltage of about 4 V at every length from 0.5
  to 20 um, so a simple mirror gave an output conductance of 60 nS and an
  integrator DC gain of about 15. A cascoded mirror brought the output
  conductance to 10 to 17 nS.

Cascoded mirror in triode at ff_hot
  The first cascodes were biased by a 0.3 MOhm rhigh in the diode branch, so the
  diode-side cascode drain sat at the mirror gate. At ff_hot the mirror's Vgs is
  0.13 V, which had to hold both the mirror drain and that cascode: the mirror
  sat 51 mV below its Vdsat and the diode-side cascode 77 mV below. Any load in
  which the diode-side cascode drain is the mirror gate has this limit, so the
  drain is now lifted by the follower, and the drains are set by the
  self-cascode pair instead of a resistor (rhigh spreads by 25 % each way).

Diode side too high at ss_cold
  A wide follower with a series resistor lifted the diode-side node to 0.71 V at
  ss_cold. The input device on that side then left saturation as the input
  swung, and the linear range fell to 116 mV. A single long narrow follower
  (0.5 by 3 um) gives a shift that spreads less over corners, and the range is
  174 mV at ss_cold. A 2 um follower gives 192 mV but lets the follower loop
  overshoot by 21 % instead of 11 % at ff_hot.

Step spread over corners
  The faster load raised the step at ss_cold (50.9 mV) more than at ff_hot
  (43.5 mV, both with an ideal ``ib``), beyond the 43 to 50 mV that the loop
  study is tuned to. Part of
  gm2 comes from the pair's own 1/gm, which does not follow rhigh. The pair was
  shortened from 4 to 2 um, which raises its gm, so that R_Z2 over the
  degeneration resistor sets more of the step, and the resistor was lengthened
  from 432 to 483 um.

Output ceiling at ff_hot
  With each well tied to its source, the pair's sources sat only about 0.35 V above
  int1 at ff_hot and the output stopped at 0.57 V. Tying the wells to vdd adds
  body effect where the supply is high and the thresholds low, and little at
  ss_cold, which restored 0.64 V at ff_hot (with int1 at 0.35 V) without
  starving the tails at ss_cold. A weak-inversion pair (10 by 2 um) had the same problem at tt and
  was replaced by a narrower pair.

Slow mirror pole
  Mirror devices of 8 by 5 um put about 0.4 pF on the mirror gate, and the
  step read 43 mV instead of 50 mV because half of the signal current arrived
  70 ns late. The mirror devices are now 2 by 1 um.

Slower step with the doubled core
  The first doubled core, with no capacitor across the degeneration resistor,
  took 76 ns at tt and 89 ns at ss_cold to reach 90 % of the step, against 47
  and 58 ns before, and the model read 55.68 dB at ss_cold, against 57.94 dB
  with the capacitor below (``signoff sim`` of bench ``model``). In the first cut the
  sources' own capacitance across the 1.43 MOhm resistor gave gm2 a phase lead
  of 13 degrees at 5 MHz, which hid most of the output node's pole. The halved
  resistor and the doubled tails moved that lead out of reach. The 24 fF
  ``xcdeg`` now sets the zero on purpose, and the step takes 35 to 47 ns.

Open points
  At the ends of the swing in lock the mirrors sit 34 to 58 mV and the cascodes
  9.5 mV or more above the model's Vdsat, the least at ff_hot with int2 at
  0.33 V, 40 mV below the lowest level that the loop study reaches in lock.
  That Vdsat is near 4 kT/q here, so the devices are saturated, but not by
  much. The linear range at ss_cold (220 mV) is set by the diode-side input
  device, and falls with the int1 common mode. The output range misses its
  0.15 to 0.65 V aim: the floor is 0.20 V at ss_hot and the ceiling 0.625 V at
  ff_hot, with int1 at vcm1 (0.33 V there). Most of the remaining settling time
  comes from the distributed capacitance of the rhigh R_Z2 and from the
  comparator's input capacitance.

Current DAC
===========

The DAC holds 31 cascoded PMOS unit sources of 334 nA at 27 C, each a separate
instance. A master of six units with its own cascodes takes the 2 uA reference at
ib, so the unit gate line copies it at a ratio of 1 to 6 with the drain voltages
matched. Six master units rather than three halve the master's share of the DAC
noise. Each unit is steered to int1p (sel high) or int1n by a PMOS switch pair in
its own well, driven from vdd_d.

The DAC is split in two leaf cells under the parent ``idac``. The unit and master
sources form the drawn cell ``idac_array``, which is simulated from its extracted
netlist. The cascodes, their bias, the gate-line filter and the steering stay in
the schematic cell ``idac_steer``. The cascodes are left out of the array, because a
cascode's mismatch reaches its unit current only through the source's output
resistance. ``cells/gen_idac.py`` writes all
three netlists, and you edit the sizes there. A deck that uses the DAC includes
``cells/idac.spice``, which includes both leaves. Only the leaves are listed as
library cells, so the extracted array takes the place of the schematic one in every
sign-off run.

Ports
-----

============  ==============================================================
Cell          Ports
============  ==============================================================
idac          vdd vdd_d vss sel0 ... sel30 int1p int1n ib dac_fast
idac_array    vdd ib gate am a0 ... a30
idac_steer    vdd vdd_d vss sel0 ... sel30 int1p int1n ib gate dac_fast
              am a0 ... a30
============  ==============================================================

In ``idac_array``, ``ib`` is the master gate, ``gate`` the filtered unit gate line,
``am`` the joined master drains and ``a0`` to ``a30`` the unit drains, which
``idac_steer`` takes to the cascodes.

Sizes
-----

================  ============  =============================================
Device            W/L (um)      Reason
================  ============  =============================================
unit source       2.1 / 17      flicker noise, 0.37 % sigma at ss_cold
cascode           8 / 1         low Vdsat, keeps the unit drain fixed
switch            0.22 / 0.3    narrow, so its edges leak little across int1
cascode follower  NMOS 12 / 2   weak inversion, Vgs 0.11 to 0.20 V
gate filter       rhigh 20 k    thermal noise below the master's
================  ============  =============================================

Cascode bias
------------

The cascode gate is the source of an NMOS follower whose gate is the master gate
ib. It is pulled down by twice a small copy of the master current (0.24 to
0.45 uA over the corners). The cascode gate therefore moves with the sources' Vsg,
and every source keeps 0.37 V across it at every corner. The master cascode sees
the sources' Vsg less that 0.37 V. Bench ``dac_units`` prints both at code 0 with
int1 at 0.35 V (extracted array):

=========  =============  =============  ==============
Corner     source_vds_mv  master_vds_mv  casc_margin_mv
=========  =============  =============  ==============
tt         369            220            112
ss_cold    373            241            144
ss_hot     378            259            132
ff_hot     374            200            71
=========  =============  =============  ==============

``casc_margin_mv`` is the smaller of the master and unit cascode Vds less Vdsat,
which is the master's at every corner.

Steering
--------

Each unit has an inverter and a cross-coupled pair of NOR gates on vdd_d. The NOR
that drives the int1p switch gate takes sel and the int1n switch gate, and the
other takes the inverted sel and the int1p switch gate. A switch gate can rise only
after the other switch gate has fallen, so both switches conduct for one gate delay
at each edge and the cascode drain x is never left open. The ``dac_units`` bench
turns unit 0 on at 1 us and off at 32.2 us and prints the rise of x above its
resting level (``x_float_mv``) and the dip below it (``x_dip_mv``). The dip is the
feedthrough of the two switch gates falling together.

Array layout
------------

``layout/idac_array.py`` places the kit's ``sg13_lv_pmos`` PCell from a letter map
(M master, U unit, D dummy). Units are numbered in reading order from the top row.

::

    D D D D D
    D U U U D
    D U U U D
    D M U M D
    D U U U D
    D U M U D
    D U U U D
    D D U D D
    D U U U D
    D U M U D
    D U U U D
    D M U M D
    D U U U D
    D U U U D
    D D D D D

The six master devices are placed in point symmetry about the array centre, so
the master and the sum of the units share one centroid. A ring of dummies and two
inner dummies fill the rest. Every dummy has its gate, source and drain on the vdd
rail. Every device is drawn with the same wiring. Its source goes down to a Metal1
vdd rail, its gate up through a poly contact to one of two Metal2 lines (gate for
units, ib for the master), and its drain through a Metal2 stub of the same length
to its own Metal3 track above the column. The tracks and the vdd, gate and ib
spines end at the top edge, where the ports are labelled on Metal3. A Metal2 bar
above the array joins the three master tracks. An ntap1 under every device ties the
well within the latch-up distance.

The cell is 98.0 um by 77.9 um (7634 um2) with 1046 fF of extracted wiring
capacitance. Run ``make layout`` to write ``build/gds/idac_array.gds``, and run
``doc/plots/plot_idac_array.py`` in KLayout to draw the picture below.

.. image:: ../plots/idac_array.png

Results
-------

``signoff run signoff/idac_array.toml`` passes DRC, LVS (37 devices and 35 ports)
and the mismatch row. ``dac_units`` is now a DC solve: every unit is steered to
int1p, both int1 nodes are held at 0.35 V, and each unit's current is read from its
cascode, about 1 s a sample. In the sign-off of commit 8c8b44d its ten fixed-seed
samples at ss_cold on the extracted array gave a mean of 0.367 % against the
specification's 1.0 %. The transient version that it replaced, which stepped one
unit a microsecond, gave 0.275 to 0.447 %, also a mean of 0.367 %, at 40 to 80 s a
sample.

Bench ``dac_units`` as a transient, before the DC solve and with the 1 um
switches, without mismatch on the extracted array (``x_float_mv`` and ``x_dip_mv``
are now given by ``dac_edges`` alone):

=========  ======  ==========  =======  ==========  ========
Corner     iu_na   unit_ratio  step_mv  x_float_mv  x_dip_mv
=========  ======  ==========  =======  ==========  ========
tt         334.4   0.9986      9.39     12.9        128.5
ss_cold    267.9   0.9993      8.24     6.5         112.1
ss_hot     353.0   0.9992      11.02    13.5        97.4
ff_hot     459.9   0.9967      11.75    24.0        145.6
=========  ======  ==========  =======  ==========  ========

The ss_hot row comes from ``signoff/copdds.toml``, whose corners include ss_hot
and which also simulates the extracted array. ``unit_ratio`` is the mean unit
current over a sixth of the master current. ``step_mv`` is the unit current times
a copy of R1, before the chopping loss of gm1.

Each unit now has 13 devices in ``idac_steer`` instead of 7, and the time spent
evaluating devices grows with them. An 8 us cut of the ``dac_units`` deck at tt took
24 s with the NOR pairs and 13 s with the two inverters, with the same number of
time points. In the sign-off a whole ``dac_units`` run took 120 to 140 CPU seconds,
against 26 to 30 before. A 12 us cut of the ``channel`` deck at tt took 379 s with
the NOR pairs and 272 s with the two inverters, and 399 s with the NOR pairs and the
schematic array in place of the extracted one.

The whole ``channel`` deck at tt with this DAC and the extracted array gave
settle_us = 8.67, decoded_mv = 39.53 and p_analog_uw = 45.8. It took 2488 CPU
seconds, so ``signoff sim`` stopped it at its 30-minute limit and the figures come
from the same deck run by ngspice without a limit.

The unit gate line settles with the master's gm and the gate capacitance of 37
units. After pd falls at ss_cold with dac_fast high, the DAC current was within
1 % of its final value after 6.8 us and within 0.1 % after 8.9 us (a transient of
bias and DAC alone). That run was made before the cascode bias and steering were
changed and has not been repeated. Most of the first 2 us is the bias start-up.
Neither is well inside the 6.25 us wake wait, so the loop starts tracking on a DAC
that is still about 1 % from its final value.

Design failures
---------------

Gate-line filter defeated by gate leakage
   The unit gate line was first filtered by a subthreshold PMOS (about
   70 MOhm at ss_cold) and a MIM capacitor. The thin-oxide units leak 30 pA
   each through their gates at tt and 250 pA at ff_hot, and that current
   crosses the filter resistor. The gate line sat 55 mV (tt) to 112 mV
   (ss_cold) above the master, and the unit current fell by 37 %. The leakage
   drop times the corner frequency is fixed by the leakage over the
   capacitance, about 70 V Hz with the unit gates alone, so no passive filter
   below 200 Hz can hold the drop under a millivolt. The filter resistor is
   now a 200 kOhm rhigh, which keeps the drop under 0.4 mV at every corner
   but puts the corner near 100 kHz. A low-pass below 200 Hz needs an active
   gate-line driver or a leakage-free capacitor, and is not met in this cut.

Master and units dominated by flicker noise
   In the noise bench the master (three 18 um2 units) and the units gave mostly
   flicker noise (0.50 of 0.63 uVrms for one unit at tt). The units and the
   master now have twice the area at the same W/L, and the master has six units.
   The 31 units give 2.73 uVrms and the master 1.60 uVrms at tt (3.36 and
   2.76 before). Four times the area would cut the units to about 2.45 uVrms but
   double the gate-line settling time again.

Gate-line resistor noise
   The 200 kOhm rhigh gave 1.8 uVrms at the input, and its corner near 100 kHz
   removed nothing in band. With a slow filter ruled out by the gate leakage, it
   is now 20 kOhm (0.56 uVrms), which still keeps switching feedthrough off the
   gate line together with the master's own impedance. dac_fast still bypasses
   it.

Master cascode in triode at ff_hot
   The cascode gate was a long PMOS diode (0.5 by 20 um) fed with 0.3 uA. Its
   Vsg rose at ff_hot (0.90 V) while the sources' Vsg fell (0.57 V), so the
   sources took 0.48 V and left the master cascode 90 mV against a Vdsat of
   156 mV. The cascode gate now follows the master gate through an NMOS
   follower, and the cascodes are 8 um wide for a lower Vdsat. The margin is
   now 71 mV at ff_hot and more at the other corners.

Cascode drain open at the falling sel edge
   Two inverters in series drove the two switches, so at the rising sel edge the
   int1p switch closed before the int1n switch opened, and at the falling edge
   both were open for one inverter delay. The unit then charged x, which rose
   155 mV at tt and 131 mV at ff_hot (a short transient of the old cell). The
   cross-coupled NOR pair makes both edges close before they open, and the rise
   is now 13 mV at tt and 24 mV at ff_hot.

Well ties too far from the devices
   The first layout tied the well only at the right end of each rail, and the
   kit's latch-up rule (LU.a, P+ diffusion at most 20 um from a well tie) failed
   at 60 places. An ntap1 now sits under the rail of every device.

Charge of the steering edges
   Bench ``dac_edges`` steers one unit to int1p for 1 us and gives the
   differential charge that its two edges add or lose as a lengthening of the
   pulse. Near mid-code about 15.5 units start a pulse each cycle, so the
   offset it makes is about 15.5 x dpulse / 97.66 ns codes. ``signoff sim``
   of ``dac_edges`` on the schematic gave 6.0 ps (tt), 141.6 ps (ss_cold),
   105.5 ps (ss_hot) and 39.7 ps (ff_hot), which is 0.01, 0.22, 0.17 and
   0.06 mV. The sel inverter that feeds the second NOR is the cause: the
   int1n switch sees one inverter delay more than the int1p switch on both
   edges, and that delay is longest at the slow corners. Copies of the deck
   with the steering cell changed (not kept in the project) gave -77,
   -26, -64 and -4 ps with that inverter three times as wide, and -35, 2, -18
   and 12 ps with the first NOR fed through an always-on pass gate, which
   matches the inverter's delay. Neither is built yet: any
   change of the steering cell moves the points at which the channel deck's
   Newton iterations stop (channel note), and the measured offset (offset
   record) is four times larger than this term.

Steering edges leak across int1
   With 1 um wide switches, the DAC's mean current into int1p less int1n fell
   with int1's differential voltage v1 by 0.41 uS (tt), 0.12 uS (ss_cold),
   1.17 uS (ss_hot) and 2.18 uS (ff_hot) in the model's switching run, which
   made int1 a lossy integrator and held the model at 52.7 dB SNDR at ss_hot.
   Probes on every unit at ss_hot showed that the off switch, the junctions
   and the cascode output conductance give less than 0.09 uS of it in the
   settled half of each cycle. The rest is charge moved at the steering edges,
   about 5 fC per volt of v1 for each unit that changes side (10 fC/V at
   ff_hot), nearly all of it through the switch that turns on while both
   switches conduct. It grows with the switch's width and conductance, so it
   rises steeply at the hot and fast corners. The switches are now 0.22 um
   wide, which cut the slope to 0.20 uS at ss_hot and 0.58 uS at ff_hot.

Cheaper steering tried for CPU time
   The NOR pairs are 310 of the channel's 630 MOS devices, and the time of a
   channel run goes with the device count (87 % of it is device evaluation).
   Two skewed inverters a unit (fast fall, slow rise, so each switch closes
   before the other opens) cut a 20 us channel run at tt from 720 s to 467 s
   with the same number of time points. In a copy of ``dac_edges`` they
   lengthened the pulse by 233 ps at tt (0.37 mV), and with a weaker skew by
   29 to 262 ps over the corners, so they were not taken. These runs were made
   on hand-edited copies of the cell and are not kept in the project.

OpenROAD flow of the loop logic
===============================

``flow/config.mk`` points the installed OpenROAD-flow-scripts (``$FLOW_HOME``)
at ``rtl/loopctl.sv`` for ihp-sg13g2 at 10.24 MHz (``CLOCK_PERIOD`` in ns).
It repairs at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
corners with a hold margin of 0.1 ns. ``flow/constraint.sdc`` applies a 5 %
derate and times every register on the falling edge, as the RTL has it.
Inputs arrive 0.5 to 5 ns after the rising edge, where the comparator
decides. Outputs must be stable 10 ns after the falling edge, so that the
switch drivers settle before the next decision. ``flow/flow_bench.py`` runs
the flow on one thread in ``$SIGNOFF_DIR/orfs`` (or ``build/flow``), then
``flow/corner_slack.tcl`` on the routed database with its SPEF. It prints
the worst setup and hold slack over both corners, the derate that the
flow's final SDC holds, and the detailed-route violations.

In the sign-off of commit 04e7b68 the routed logic has 1298 cells (fill
excluded) on 17834 um2 at 40 % utilisation. The worst setup slack is
8.39 ns (slow corner, bound by the output budget), the worst hold slack is
0.109 ns (fast corner), and the route has no violations. The flow took
696 CPU seconds. No DRC or LVS runs on the flow's GDS, because the flow's
``make lvs`` fails as installed.

Design failures
---------------

No slack per corner
   ``report_worst_slack`` takes no corner here and stops with STA-0562,
   and the flow's own report gives only the worst over both corners. The
   corner script calls ``sta::worst_slack -max/-min -corner NAME`` after
   reading the routed SPEF.

Two revisions of the Liberty
   The kit's Liberty and the flow platform's copy differ in revision and in
   some cell footprint names. ``LIB_FILES`` points at the kit's typical file
   as well, so synthesis and repair read one revision.

Clock period for synthesis
   With the period taken from a variable in the SDC, the platform's own
   lookup of the clock period for ABC read a wrong value. ``config.mk`` sets
   ``ABC_CLOCK_PERIOD_IN_PS`` from ``CLOCK_PERIOD``.

Work inside the installed flow
   The flow's default work folder is its own tree, which is writable here.
   ``config.mk`` sets ``WORK_HOME`` outside it, and the bench always
   overrides it.

Falling-edge registers
   The kit has no negative-edge flip-flop, so Yosys maps each register to a
   positive-edge one behind its own clock inverter, and the clock tree step
   clones 136 of those inverters. Timed as it is, the result is clean.

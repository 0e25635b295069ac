Loop logic
==========

``rtl/loopctl.sv`` holds the feedback accumulator, the DWA pointer, the
chopper divider, the wake sequence with the anti-windup pulse, and OUT-ACC
with the offset capture. Every register is clocked on the falling edge and
reset while rst_n is low or the synchronised pd is high.
``tests/loopctl_tb.sv`` checks it in Icarus.

Design failures
---------------

Capture before the steady window could fill
   The first capture rule counted the first 16-cycle block mean as one of the
   four that must stay in the 2-code window, so capture came at cycle 132
   after pd fell. The plan asks for the mean to stay in the window for 64
   cycles after the first mean exists, which is cycle 144 at the earliest.
   The window now needs the first block mean and four more.

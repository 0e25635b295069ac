Co-simulation of the loop logic
===============================

The loop logic runs in Icarus inside ngspice through d_cosim. The wrapper
``rtl/loopctl_cosim.sv`` has one input vector and two output vectors, and
``cells/channel.spice`` reads the clock, rst_n, pd and q through adc_bridge
and drives the blocks' logic inputs through dac_bridge with 0.5 ns edges at
vdd_d levels.

Design failures
---------------

Wide output vector stalls the run
   With all 55 outputs in one vector, ngspice stopped advancing as soon as a
   bit above 31 changed (the first chopper edge). Bits above 31 were also never
   driven. The outputs are now split into a 31-bit and a 24-bit vector.

Bit order of a vector
   d_cosim assigns a vector's bits from its left index, so a descending
   ``[3:0]`` port put the first ngspice node on bit 3. The wrapper declares
   ascending ranges, so node k is bit k.

Two logic edges for one clock edge
   The first channel run stepped the code by two every cycle and left the
   wake wait after 38 cycles instead of 64. The adc_bridge had an unknown band
   between 0.3 and 0.7 of vdd_d, and the clock edge, slowed by its source
   resistance and the comparator's load, spent long enough there for Icarus to
   see 1 to x and x to 0 as two falling edges. The bridges now switch at half
   of vdd_d with no unknown band.

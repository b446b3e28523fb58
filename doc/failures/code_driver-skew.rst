=================================
code_driver-skew  bit-to-bit skew
=================================

1 Failure
=========

With the input inverter scaled by the square root of each bit's load, the
bit-to-bit skew was 83 ps at tt, with delay growing from bit 0 to bit 5.
Scaling the input inverter in proportion to the load moved the slowest bit
to bit 3 and gave 91 ps at slow, close to the 100 ps limit. Runs
code_driver_skew at tt and slow, schematic.

2 Cause
=======

The input inverters of the low bits sit at the minimum width, so their
fanout differs from the high bits.

3 Fix
=====

The bit-5 input inverter is 2/4 um and the others scale with load down to
0.5/1 um. The skew is 72 ps at slow and 50 ps at tt. Runs code_driver_skew
at slow and tt, schematic.

4 Revision
==========

The driver was cut to two inverters per bit to save devices (see
frontend-simulation-speed). With the complement stage at a third of the true
stage, the skew of the Gm instance grew to 158 ps at slow, because the pmos
switches of the low bits load the complement stage as much as the true stage
does. The complement stages of bits 0 to 3 now match the true stage. Run
code_driver_skew at slow, schematic, gave 74 ps.

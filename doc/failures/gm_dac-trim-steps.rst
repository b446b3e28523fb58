===========================================
gm_dac-trim-steps  trim steps not geometric
===========================================

1 Failure
=========

The trim switches three binary-weighted segments of every bit cell (0.15,
0.19 and 0.46 of the cell beside a 0.20 base). Their sums cannot be
geometric. At tt the steps between codes are 1.54, 1.11, 1.28, 1.17, 1.16,
1.04 and 1.12, against about 1.17 for geometric steps over the same span.
Run gm_dac_gm at tt, schematic.

2 Cause
=======

Any sum of three fixed parts repeats its increments (code 3 minus code 2
equals code 1 minus code 0), while geometric steps need growing increments.

3 Status
========

Open. Exact geometric steps need seven segments per bit (every product of
trim bits) or a thermometer decoder with seven segments, which roughly
doubles the cell's transistor count.

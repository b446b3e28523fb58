===========================================
gm_dac-trim-steps  trim steps not geometric
===========================================

1 Failure
=========

The trim steps between adjacent codes are not equal ratios. At tt they run
from 1.12 to 1.26, against 1.18 for geometric steps over the same span. Run
gm_dac_gm at tt, schematic.

2 Cause
=======

Trim bits 1 and 0 short two segments of the reference resistor string, and
trim bit 2 removes a segment of the reference diode. The string gives sums of
fixed parts, whose increments repeat, so the steps are binary-weighted and
only near-geometric. Exact geometric steps need one string tap and switch per
code, which the cell's transistor budget does not hold.

3 Status
========

Open. The trim covers the corners with interior codes, as the following table
shows for the code nearest 24 mS on a log scale. Runs gm_dac_gm at each
corner, schematic.

======  ============================  ==========
Corner  Gm, trim 0 to 7 (mS)          Best code
======  ============================  ==========
tt      13.0 to 42.3                  3
slow    8.9 to 31.6                   6
fast    17.7 to 53.2                  2
======  ============================  ==========

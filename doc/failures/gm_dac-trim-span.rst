====================================================
gm_dac-trim-span  first trim segments span too little
====================================================

1 Failure
=========

In the self-biased gm_dac the first trim segments were 0.30, 0.69 and 1.59
of the base cell, with steps of at most 1.3. The full-code Gm ran from 9.3 to
26.0 mS over the trim at tt, a span of 2.8, while the trim 3 figure moved
from 9.3 mS at slow to 21.1 mS at fast, a spread of 2.28. No target lay on an
interior code at both slow and fast. Runs gm_dac_gm at tt, slow and fast,
schematic.

2 Cause
=======

Sums of fixed segments give steps that repeat, so equal step ratios are out
of reach and the top steps are small (1.07 to 1.10). The span shrank further
as more segments were on, through the shared source switches and the larger
gate capacitance against the input capacitor.

3 Fix
=====

The segments are now 0.40, 0.96 and 2.30 of the base, with steps of at most
1.4, and the source and trim switches are twice as wide. The span at tt was
9.3 to 34.8 mS (3.7) at that size, and is 7.1 to 25.3 mS (3.6) with the final
cells at 0.8 of that width. The steps between adjacent codes stay unequal
(1.07 to 1.35), so the trim stays only near-geometric. Runs gm_dac_gm at tt,
schematic.

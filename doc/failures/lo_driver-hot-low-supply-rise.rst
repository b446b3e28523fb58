===================================================================
lo_driver-hot-low-supply-rise  rising edge at ss, 1.08 V, 85 C
===================================================================

1 Failure
=========

The signal LO driver rose in 61.2 ps at the crossed corner ss_hot_low (ss,
1.08 V and 85 C) against its 60 ps budget at slow, in the crossed-corner
runs recorded in the README. On the current schematic core the same bench
gave 59.6 ps rising and 57.1 ps falling, and the NC driver 60.0 ps rising,
so both edges stood within 0.4 ps of the budget. Run lo_driver_edge at
ss_hot_low, signoff sim of tools/crossed_corners.toml, schematic.

2 Cause
=======

The final pmos turns on as the NAND pulls its gate down through two nmos in
series, the LO device MNA and the bank select device MNB, which were equal.
At ss and 85 C that stack is slow.

3 Fix
=====

MNB is twice MNA in both cells, 48 um in lo_driver and 24 um in
lo_driver_nc. Its gate follows the bank select and does not toggle at the
LO rate, so it adds no LO power. The bank select lines each carry 0.2 pF
more across their eight drivers. The results are listed in the following
table.

================  ===========  ===========  ===========  ===========
Corner            Signal rise  Signal fall  NC rise      NC fall
                  ps           ps           ps           ps
================  ===========  ===========  ===========  ===========
slow              54.9         54.2         55.0         54.6
ss_hot_low        57.7         57.1         57.8         57.3
================  ===========  ===========  ===========  ===========

Figures are from the schematic. The slow row is from signoff sim of the
lo_driver_edge bench (run fin_lo_driver_edge_slow), the ss_hot_low row from
the crossed-corner run fin_lo_driver_edge_ss_hot_low.

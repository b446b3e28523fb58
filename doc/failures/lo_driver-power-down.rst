==============================================================
lo_driver-power-down  leakage of the final stage in power-down
==============================================================

1 Failure
=========

With the bank select low the output sits low, and the 68 um final pmos is
the only off device between VDD and VSS. The cell leaks 280 nA at fast, of
which 234 nA flow through that pmos. Sixteen drivers leak about 4.5 uA,
above the 2.5 uA power-down budget of all analog blocks. Runs of a scratch
deck at fast with a separate supply per device, schematic.

2 Attempt
=========

A pmos header gated by the inverted bank select was added in series with the
final stage. At twice the final pmos width the slow rising edge grew to
76 ps. At four times (384 um, final pmos 96 um) it was 61.4 ps at slow, the
power rose to 429 uW at tt, and the cell still leaked 238 nA at fast. The
header was removed.

3 Status
========

Open. The cell has no enable port, so the two-off-device rule for the final
stage needs either a port change or a slower, wider stage.

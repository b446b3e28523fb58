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

3 Attempt
=========

The cell got an enable port. EN joined the NAND as a third series device,
and a header gated by the inverted EN fed the final stage. The three-device
stack slowed the fall of the final gate, and the rising edge grew from
55 ps to 69 ps at slow. Scratch deck with plain ngspice at slow, schematic.

4 Fix
=====

EN acts on the rail alone. A header gated by the inverted EN feeds the NAND
and the final stage, a 21.6 pF reservoir behind it supplies the edge
current, and a 0.5 um nmos driven by the inverted EN holds the output low
while the rail floats. The EN inverter has two stacked pull-down devices.
Every path from VDD to VSS now crosses the header and one more off device
(the final pmos, or the NAND stack with the bank select low). The first
header, 100 um at L 0.13 um, leaked more than the final pmos, so the rail
stayed at 1.19 V and the cell drew 118 nA at fast. At 60 um and L 0.3 um
the rail sinks to 0.43 V and the cell draws 17 nA. Scratch deck at fast
with plain ngspice, schematic.

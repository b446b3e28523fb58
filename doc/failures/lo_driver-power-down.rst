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

5 Revision
==========

The other analog blocks leave about 150 nA of the 3 uA analog share for all
18 drivers, so the header became a thick-oxide pmos, 240 um at L 0.45 um
(180 um in lo_driver_nc). The signal cell now draws 3.7 nA and the NC cell
2.6 nA at fast (scratch deck with plain ngspice). The rail drops 33 mV at
slow, and the edges are 58.2 ps rising and 55.8 ps falling there. The rail
reaches 95 % of VDD 29 ns after EN rises at slow (scratch deck). Runs
lo_driver_edge at slow and powerdown at fast, schematic: the front end draws
4.63 uA in power-down, 2.99 uA in the analog blocks and 1.65 uA in the
sequencer.

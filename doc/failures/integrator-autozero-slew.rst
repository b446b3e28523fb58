====================================================================
integrator-autozero-slew  auto-zero residue from a weak output stage
====================================================================

1 Failure
=========

After a 300 mV held output, the next auto-zero left 9 to 29 percent of it
on OUT, against a budget of 0.3 percent. The output stage slewed the bank
at about 0.5 mA, since the feedforward stage sees only OUT on its gate in
auto-zero, and the bank then charged through a 200 ohm reset path with a
60 ns time constant.
Figures are from the schematic, a residue deck run with plain ngspice.

2 Fix
=====

The third stage is eight units at L 0.2 um, whose gate swings rail to rail
and gives a high peak to idle current ratio, and the bank resets through
MRST and RB with a 22 ns time constant. The residue after a 300 mV held
output is now 0.02 percent at typical, 0.23 percent at slow and 0.003
percent at fast.
Figures are from the schematic, a residue deck run with plain ngspice. That
deck is not yet one of the project's benches.

3 Revision
==========

The power revision kept seven third-stage units at L 0.2 um. With four
units the residue at slow was 3.3 percent, since the stage slewed the bank at
0.5 mA. RB is now 30 ohm, so the bank resets with a 13 ns time constant.
After a held output of about 270 mV the residue is 0.13 percent at slow,
0.002 percent at typical and 0.0001 percent at fast, and 0.07 percent at
slow for a held output of the other sign.
Figures are from the schematic, the same residue deck run with plain
ngspice.

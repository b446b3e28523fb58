================================================================
integrator-bank-load-autozero  the bank loads the auto-zero loop
================================================================

1 Failure
=========

In auto-zero the amplifier runs at unity gain and drives the 250 pF bank,
whose other plate the reset switch holds at VSS. Below the zero of the
bank with its series resistance, the integrating main path and the bank
make a double integrator. The first cut, with CM 3 pF and the bank straight
on OUT, had 20 to 44 degrees in the auto-zero phase at slow and typical.
Figures are from the schematic, stability deck run with plain ngspice.

2 Fix
=====

RB, 51 ohm of rppd, sits in series with the bank and puts the zero below
the crossover. RB and the reset switch MRST (23 ohm at slow) also set the
bank's reset time constant, about 22 ns, which the residue needs, so MRST is
no wider: at 40 um and RB 30 ohm the slow margin fell to 41 degrees. The
auto-zero phase now has 76 degrees or more at slow, 98 at typical and 86 at
fast.
Figures are from the schematic, signoff sim of the stability bench.

3 Revision
==========

In the power revision RB is 30 ohm. On an intermediate design a larger RB
lowered the integrate-phase margin at code 0 at fast, from 55 degrees at
38 ohm to 47 at 68 ohm. With
MRST at 30 um the auto-zero phase has 71 degrees or more at slow, 85 at
typical and 77 at fast.
Figures are from the schematic, signoff sim of the stability bench. The RB
trend is from the same deck run with plain ngspice.

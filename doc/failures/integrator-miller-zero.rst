=================================================================
integrator-miller-zero  right-half-plane zero of the second stage
=================================================================

1 Failure
=========

With the Miller capacitor CM straight from N1 to N2 and an eight-unit third
stage, the integrate-phase loop at code 0 had a negative phase margin, -10 to
-40 degrees at typical and slow. The zero of the second stage sits at
gm2/CM, about 13 MHz with 4 pF, below the loop crossover, and the main path
then turns against the feedforward path. A resistor below 1/gm2 at slow
brings the zero back: 3.5 kohm with a one-unit second stage gave 6 degrees
at slow.
Figures are from the schematic, stability deck run with plain ngspice.

2 Fix
=====

RZ, a 6 kohm rppd resistor, sits in series with CM, and the second stage is
two units, so that 1/gm2 stays below RZ at slow. The integrate-phase margin
at code 0 is now 61 degrees at typical, 58 at slow and 54 at fast.
Figures are from the schematic, signoff sim of the stability bench.

3 Revision
==========

The power revision removed the feedforward stage, so the zero carries the
code-0 loop alone. RZ is 16 kohm with a 0.26 pF CM and a two-unit second
stage, and COUT, 15 pF on the output, lowers the crossover at fast. Each
kohm of RZ adds about 3 degrees at slow and takes about 1.5 degrees at fast,
so RZ balances the two corners. The integrate-phase margin at code 0 is now
62 degrees at typical, 55 at slow and 56 at fast.
Figures are from the schematic, signoff sim of the stability bench. The
trend per kohm is from the same deck run with plain ngspice.

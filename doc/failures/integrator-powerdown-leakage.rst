==============================================================
integrator-powerdown-leakage  wide power switches leak at fast
==============================================================

1 Failure
=========

The header (400 um) and footer (200 um) at L 0.13 um leak 1.9 and 2.3 nA
per um at fast, 1.32 V and 85 C. The amplifier between them conducts, so
each switch sees half the supply and the two in series give almost no stack
effect. One integrator drew 0.55 uA in power-down, and 16 of them would use
8.9 uA against 2.5 uA for all analog blocks.
Figures are from the schematic, a power-down run with plain ngspice at fast.

2 Fix
=====

The header is 800 um at L 0.3 um, which leaks five times less per um at
the same 6.5 ohm at slow. One integrator now draws 0.33 uA at fast.

3 Revision
==========

With the lower amplifier current of the power revision, the header is 320 um
at L 0.3 um, 16 ohm at slow. One integrator now draws 0.13 uA at fast and 16
of them 2.1 uA, which leaves 0.4 uA of the analog share for the other
blocks. The amplifier between the switches still conducts in power-down, so
the gain comes from the narrower header alone.
Figures are from the schematic, an operating-point deck at fast run with
plain ngspice.

=======================================================================
integrator-vground-lo-harmonics  virtual ground high at the LO harmonics
=======================================================================

1 Failure
=========

The input match reached -7.7 dB at slow and -8.0 dB at tt. Above the loop's
crossover the virtual ground is only the passive network at the integrator
input, and the double-balanced mixer passes about 0.6 of each integrator's
current at 2 fLO and above. The first circuit's virtual ground was 34.7 ohm
at 807 MHz and 34.2 ohm at worst from 0.8 to 3.2 GHz. Run stability at slow,
schematic, with the sweep extended to 4 GHz.

2 Cause
=======

The 30 ohm rppd in series with the bank, which keeps the auto-zero loop
stable, and the 15 pF output load sat between the virtual ground and the
rails, about 30 - j14 ohm at 807 MHz. That resistor was also 0.3 um long,
below the kit's shortest rppd.

3 Fix
=====

A shunt capacitor CVG from the virtual ground to VSS holds the impedance low
at the LO harmonics, and the bank's resistor moved into the reset path
(virtual ground, RB, reset switch), where it still puts its zero in series
with the bank in auto-zero but is out of the integrate loop. RB is now
6.7 x 0.5 um. The shunt loads the output through the bank, which cost the
integrate loop at code 0 about 20 degrees at slow. A larger Miller-zero
resistor RZ recovers it, but slows the auto-zero tail, so the residue of
the startup bench sets the other side of the trade. The output load COUT
went, since CVG lowers the code-0 crossover at fast in its place. The
attempts are listed in the following table, all from signoff sim of the
stability and startup benches, schematic.

=========================  =========  ============  ============  ===========
Circuit                    PM slow    PM ss_bcs     residue slow  Zvg hf fast
=========================  =========  ============  ============  ===========
CVG 50 pF, RB in bank arm  33 deg     not run       not run       not run
CVG 50 pF, RB reset path   38 deg     not run       0.40 %        3.4 ohm
and RZ 33 kohm             64 deg     not run       0.39 %        4.1 ohm
RZ 25 kohm, no COUT, 60 pF 55 deg     46 deg        0.12 %        4.0 ohm
RZ 33 kohm, no COUT, 80 pF 62 deg     53 deg        0.03 %        3.1 ohm
=========================  =========  ============  ============  ===========

The last row is the circuit. The code-0 integrate margin at the crossed
corner ss_bcs (slow transistors, bcs passives) decided between the last two.
At ss_hot_low (ss, 1.08 V, 85 C) the residue reads 0.31 %, because the third
stage slews the bank for about 75 ns there. That corner is outside the
locked three and is listed in signoff/pending.

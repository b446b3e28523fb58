=======================================
gm_dac-power  supply power above budget
=======================================

1 Failure
=========

At full code and mid trim one Gm DAC draws 3.79 mW at tt, 0.49 mW at slow
and 11.7 mW at fast (8.15 mW at trim 1, the fast corner's code). The budget
for both DACs is 1.2 mW averaged over a window. Run gm_dac_gm at each
corner, schematic.

2 Cause
=======

A self-biased inverter at its trip point gives about 19 mS per mA at tt, so
50 mS needs at least 2.6 mA before the source switches and trim segments
take their share.

3 Status
========

Open. The mean over a window follows the Gm column, about half of full code.

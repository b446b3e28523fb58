=======================================
gm_dac-power  supply power above budget
=======================================

1 Failure
=========

At full code and mid trim the first cut drew 3.79 mW at tt, 0.49 mW at slow
and 11.7 mW at fast. The budget for both Gm DACs is 1.2 mW averaged over a
window. Run gm_dac_gm at each corner, schematic of the first cut.

2 Cause
=======

A self-biased inverter at its trip point gives about 19 mS per mA at tt, so
50 mS needed at least 2.6 mA before the source switches and trim segments
took their share.

3 Fix
=====

The full-code Gm target fell to about 24 mS, and the trim now sets the cell
current through the nmos gate bias, so power follows the trimmed Gm. The
following table gives the supply power at full code. Runs gm_dac_gm at each
corner, and a copy at trim 2 for fast, schematic.

======  ====  ===========
Corner  Trim  Power (mW)
======  ====  ===========
tt      3     0.88
slow    3     0.46
fast    3     1.58
fast    2     1.14
======  ====  ===========

The mean over a window has not been run. It follows the Gm column, which is
near half of full code, so one DAC is estimated near 0.45 mW at tt.

4 Self-biased cells
===================

The self-biased cells give about 10 mS per mW at tt, against about 25 mS per
mW for the first cut, whose current the reference set. The following table
gives the supply power of one Gm DAC at full code at the trim that the
cancellation bench chose. Runs gm_dac_gm and cancellation at each corner,
schematic.

======  ====  =========  ===========
Corner  Trim  Gm (mS)    Power (mW)
======  ====  =========  ===========
tt      2     12.7       1.31
slow    5     12.5       0.67
fast    1     12.4       2.13
======  ====  =========  ===========

The mean of the Gm column over a window is 0.394 of full code, which puts one
DAC near 0.52 mW and both near 1.03 mW at tt, against 0.9 mW in the budget.
The window mean has not been run. The frontend and rejection benches run at
trim 4, where one DAC draws 2.13 mW at full code at tt.

===========================================
lo_driver-nc-power  power into the NC mixer
===========================================

1 Failure
=========

The same driver into two NC mixer switches (60 um each) draws 287 uW per
toggling driver at tt, so the four that toggle draw 1.15 mW against a
0.3 mW budget. Run lo_driver_edge at tt, schematic.

2 Cause
=======

The chain is sized for the signal mixer, and its own stages draw most of
the power. The NC switches are wide because a 10 ohm switch keeps the Gm DAC
delivered fraction above 0.9.

3 Status
========

Open. A smaller variant of the driver for the NC mixer would need its own
cell.

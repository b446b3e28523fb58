===========================================================
lo_driver-slow-rise  slow rising edge into the signal mixer
===========================================================

1 Failure
=========

The first sizing, a 48 um final pmos after a 6/12 um stage, gave a 64.6 ps
rising edge (20 to 80 %) at slow into the signal mixer, above the 60 ps
budget. Run lo_driver_edge at slow, schematic.

2 Cause
=======

The rising edge is set by the pmos, which carries about 45 % of the nmos
current per um at slow.

3 Fix
=====

The final stage grew to 68/28 um and the taper to 16/7 and 4/2 um. The
rising edge is now 54.8 ps at slow and the power 380 uW per toggling driver
at tt. Run lo_driver_edge at slow and tt, schematic.

4 Revision
==========

The taper was later removed to cut the device count (see
frontend-simulation-speed). The NAND2 now drives the 68/28 um final stage
directly, with 22 um pull-ups and 12 um stacked pull-downs so that the rising
and falling delays match. Run lo_driver_edge, schematic, gave 54.9 ps rising
and 45.5 ps falling at slow, delays of 126 and 121 ps, and 361 uW per toggling
driver at tt.

5 Revision 2
============

Since the drawn core is extracted, lo_driver_edge drives it in place of the
schematic core. Each LO net of the drawn core carries 40.5 fF of wiring
(Magic's capacitance in the reduced extraction, LOA0), and the signal
driver now rises in 61.3 ps and falls in 60.3 ps at slow, above the 60 ps
budget. Run lo_driver_edge at slow, signoff sim on 3dbb1db, extracted core.
A larger final stage would add to the driver's power, which already misses
its budget (lo_driver-power), so the budget stays open in signoff/pending.

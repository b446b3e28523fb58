=============================================
rf_core-layout-drc  first rule errors of the drawn core
=============================================

1 Failure
=========

The first GDS of the core gave 880 errors in the kit's KLayout deck:
Metal1, Metal3 and Metal5 space and notch, Metal2 minimum area at the gate
contacts, latch-up distance (LU.b) at every switch, and later the slit rule
of TopMetal1 and TopMetal2 over plates wider than 30 um. Runs of signoff run
signoff/rf_core.toml --only drc,lvs.

2 Cause
=======

Without its bottom gate contacts the kit's Magic generator centres each
switch on its bounding box, 0.095 um above the channel, so the gate strap
missed the lower edge of the gate pads. Each gate pad carries a metal2
landing of 0.058 um2 against 0.144 um2. No substrate tie lay within 20 um of
the switches. Via stacks drawn 0.1 um wider than a track left 0.1 um notches
where they met it. The RIN plates and the mixer input plate grew past 30 um
when the units widened.

3 Fix
=====

The script places each switch 0.095 um lower, joins the gate landings on
one metal2 strap, draws a substrate tie under every switch, draws tracks and
straps as wide as their via stacks, and splits each RIN plate in two. The
mixer input plate over the bit switches is 28 um wide. DRC is clean.

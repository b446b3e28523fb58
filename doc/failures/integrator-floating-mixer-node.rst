=========================================================================
integrator-floating-mixer-node  charge sharing with a floating mixer node
=========================================================================

1 Failure
=========

In the first start-up deck the mixer switch was off during auto-zero and
turned on when AZ fell. The mixer node, open at code 0, floated at its
operating-point value and shared charge with VG, which read -189 mV at slow.
Figures are from the schematic, startup deck run with plain ngspice.

2 Fix
=====

In operation the mixer node sits at the virtual ground of the integrators
that are integrating, so the deck keeps the mixer switch on throughout and
the reset switch holds the node at VSS during auto-zero. The offset is now
below 1 mV at every corner.

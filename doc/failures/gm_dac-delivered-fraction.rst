==========================================================================
gm_dac-delivered-fraction  output conductance through the gate capacitance
==========================================================================

1 Failure
=========

With a 5 pF input capacitor the output conductance at full code and mid trim
was 7.46 mS at tt, and the delivered fraction 1/(1 + Z gds) with Z the 30 pF
coupling capacitor plus 15 ohm was 0.896, below 0.9. Run gm_dac_gm at tt,
schematic.

2 Cause
=======

The gate node is driven only through the input capacitor. Current through
the cells' gate-drain capacitance moves the gate, and the cells turn that
into an output current, which acts as a conductance of about
gm Cgd / (Cin + Cgates).

3 Fix
=====

The input capacitor grew to 12 pF and the unit cell shrank from 5.5 to
5.0 um of nmos to keep the VX capacitance below 1 pF. The output conductance
is 5.05 mS and the delivered fraction 0.928 at tt. At fast it is 0.877 at mid
trim and 0.907 at trim 1, the code the fast corner needs. Runs gm_dac_gm at tt and fast, and a copy at
trim 1, schematic.

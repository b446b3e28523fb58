==========================================================================
gm_dac-delivered-fraction  output conductance through the gate capacitance
==========================================================================

1 Failure
=========

With a 5 pF input capacitor the output conductance at full code and mid trim
was 7.46 mS at tt, and the delivered fraction 1/(1 + Z gds) with Z the 30 pF
coupling capacitor plus 15 ohm was 0.896, below 0.9. Run gm_dac_gm at tt,
schematic of the first cut.

2 Cause
=======

Current through the cells' gate-drain capacitance moves the gate nodes, and
the cells turn that into an output current, which acts as a conductance of
about gm Cgd / (Cin + Cgates). The cell's own drain conductance adds to it.

3 Fix
=====

The cells now run at about a quarter of the first cut's current for half the
Gm, and the input capacitors are 9.6 pF on the pmos gates and 3 pF on the
nmos gates. The following table gives the output conductance and the
delivered fraction at full code and trim 3. Runs gm_dac_gm at each corner,
schematic.

======  =========  ==================
Corner  gds (mS)   Delivered fraction
======  =========  ==================
tt      1.93       0.971
slow    1.25       0.981
fast    2.85       0.958
======  =========  ==================

==============================================
gm_dac-slow-gm  transconductance short at slow
==============================================

1 Failure
=========

In the first cut every cell was a self-biased inverter with one common gate.
At slow the full-code Gm reached only 28.6 mS at the top trim code, and the
spread between slow and fast was more than five to one. Run gm_dac_gm at
slow, schematic of the first cut.

2 Cause
=======

A self-biased inverter sets its own current from the supply less both
thresholds. At ss, 1.08 V and -20 C that leaves almost no overdrive, so the
gm per gate capacitance falls to about 39 Grad/s against 130 Grad/s at tt.

3 Fix
=====

The nmos and pmos gates are now separate nodes, each with its own input
capacitor. The nmos gates take a DC bias from a reference diode fed by a
trimmed resistor string, and reset shorts the pmos gates to the common drain
so that the pmos carries the same current. Both devices keep overdrive at
slow, and the cell current follows the reference instead of the supply.

The following table gives the full-code Gm at the top trim code and the
ratio of the trim 3 figure to that of tt. Runs gm_dac_gm at each corner,
schematic.

======  ===================  ===================
Corner  Gm at trim 7 (mS)    Gm at trim 3 / tt
======  ===================  ===================
tt      42.3                 1.00
slow    31.6                 0.73
fast    53.2                 1.32
======  ===================  ===================

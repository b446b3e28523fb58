==============================================
gm_dac-slow-gm  transconductance short at slow
==============================================

1 Failure
=========

At slow the full-code Gm reaches 28.6 mS at the top trim code, while the
R DAC at slow (10.86 ohm) asks for about 45.7 mS to keep the Gm R product of
tt (50.2 mS at 9.88 ohm). Run gm_dac_gm at slow, schematic.

2 Cause
=======

With the input capacitor in series, the Gm seen from VX is bounded by the
cells' gm per gate capacitance times the VX capacitance. A self-biased
minimum-length inverter has 130 Grad/s at tt and 39 Grad/s at slow (scratch
runs of one self-biased inverter with the kit models), so 1 pF
at VX gives at most 39 mS at slow before source-switch losses. Longer
channels lower the spread but also the tt figure below 50 mS.

3 Status
========

Open. The trim search will pick the end code at slow. Meeting the slow
corner needs more VX capacitance or a cell whose bias does not follow the
supply and temperature.

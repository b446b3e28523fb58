=====================================================
rf_core-layout-extblock  unit resistors not seen by LVS
=====================================================

1 Failure
=========

The first drawn core failed LVS with no rppd in the layout against 12
resistor groups in the schematic. The kit's decks found no device at any
unit. Run signoff run signoff/rf_core.toml --only drc,lvs on the first
drawn core.

2 Cause
=======

Magic writes rppd without EXTBlock (111/0), which the kit's decks need to
recognise the resistor. A first repair grew EXTBlock from GatPoly under
SalBlock, and LVS still found no resistor, because Magic writes the body of
the resistor on PolyRes (128/0) and only the two heads on GatPoly, so the
block covered the heads and not the body.

3 Fix
=====

tools/gds_extblock.py adds EXTBlock over each PolyRes body joined with the
poly heads that touch it, grown by 0.18 um as the kit's PCell draws it. The
build writes Magic's GDS apart and the finished GDS from it, so a failed
pass leaves no finished GDS. The script fails when it finds no body. LVS
then matched all 126 units and 22 switches.

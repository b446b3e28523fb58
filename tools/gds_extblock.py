# ==============================================================================
# gds_extblock.py  EXTBlock over the poly resistors of a Magic GDS
# ==============================================================================

import sys

import klayout.db as db

# Magic writes rppd without EXTBlock (111/0), so the kit's decks see no
# resistor. The block covers each resistor, its PolyRes body (128/0) and the
# poly heads that touch it, grown by 0.18 um. Usage: gds_extblock.py IN.gds OUT.gds
if len(sys.argv) != 3:
    sys.exit("usage: gds_extblock.py IN.gds OUT.gds")

layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()

poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0))).merged()
body = db.Region(top.begin_shapes_rec(layout.layer(128, 0))).merged()
if body.is_empty():
    sys.exit("gds_extblock: no PolyRes body, so no resistor was found")
heads = poly.interacting(body.sized(1))
resistor_poly = (body + heads).merged()

extblock = resistor_poly.sized(180).sized(155).sized(-155)
top.shapes(layout.layer(111, 0)).insert(extblock)
layout.write(sys.argv[2])
print(f"gds_extblock: {resistor_poly.count()} resistors, EXTBlock added")

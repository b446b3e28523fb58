# ==============================================================================
# extblock_test.py  known answers of tools/gds_extblock.py
# ==============================================================================

import os
import subprocess
import sys
import tempfile

from checks import check, finish

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOOL = os.path.join(ROOT, "tools", "gds_extblock.py")


def write_gds(path, with_body):
    """One 2 x 4 um resistor body between two 2 x 0.5 um poly heads, in nm."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("resistor")
    poly = layout.layer(5, 0)
    top.shapes(poly).insert(db.Box(0, 0, 2000, 500))
    top.shapes(poly).insert(db.Box(0, 4500, 2000, 5000))
    if with_body:
        top.shapes(layout.layer(128, 0)).insert(db.Box(0, 500, 2000, 4500))
    layout.write(path)


def run(source, target):
    return subprocess.run([sys.executable, TOOL, source, target],
                          capture_output=True, text=True)


with tempfile.TemporaryDirectory() as folder:
    # Body and heads grown by 0.18 um: 2.36 x 5.36 um
    source = os.path.join(folder, "body.gds")
    target = os.path.join(folder, "body_out.gds")
    write_gds(source, True)
    result = run(source, target)
    check("resistor found", result.returncode == 0, result.stderr.strip())
    if result.returncode == 0:
        layout = db.Layout()
        layout.read(target)
        region = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(111, 0)))
        box = region.bbox()
        check("EXTBlock box", (box.left, box.bottom, box.right, box.top) == (-180, -180, 2180, 5180),
              str(box))
        check("EXTBlock area", abs(region.area() - 2360 * 5360) == 0, str(region.area()))

    # No PolyRes body: no resistor, which must fail
    source = os.path.join(folder, "heads.gds")
    write_gds(source, False)
    result = run(source, os.path.join(folder, "heads_out.gds"))
    check("no body fails", result.returncode != 0)

    # Garbled input
    source = os.path.join(folder, "garbled.gds")
    with open(source, "wb") as handle:
        handle.write(b"not a layout")
    result = run(source, os.path.join(folder, "garbled_out.gds"))
    check("garbled input fails", result.returncode != 0)

finish("extblock")

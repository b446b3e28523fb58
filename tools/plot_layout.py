# ==============================================================================
# plot_layout.py  PNG of a GDS layout, rendered by KLayout
# ==============================================================================

import sys

import klayout.db as db
import klayout.lay as lay

# Usage: plot_layout.py LAYOUT.gds OUT.png [WIDTH_PX]
if len(sys.argv) < 3:
    sys.exit("usage: plot_layout.py LAYOUT.gds OUT.png [WIDTH_PX]")
gds_path, png_path = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1000

# Layers drawn, bottom first: GDS layer, datatype, colour, name
LAYERS = [
    (1,   0, 0x40a040, "Activ"),
    (5,   0, 0xd04040, "GatPoly"),
    (28,  0, 0x8080ff, "SalBlock"),
    (8,   0, 0x4060ff, "Metal1"),
    (10,  0, 0xe0a000, "Metal2"),
    (30,  0, 0x00b0b0, "Metal3"),
    (50,  0, 0xb000b0, "Metal4"),
    (67,  0, 0x808000, "Metal5"),
    (126, 0, 0x606060, "TopMetal1"),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds_path, True)
view.clear_layers()
for layer, datatype, colour, name in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5 if layer == 126 else 2
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()

box = view.box()
height = max(1, int(width * box.height() / box.width()))
view.save_image(png_path, width, height)
print(f"wrote {png_path} ({width} x {height})")

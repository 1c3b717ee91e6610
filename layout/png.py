# ==============================================================================
# png.py: one drawn leaf as a small PNG (KLayout in batch)
# ==============================================================================
# usage: $PYTHON_EXE layout/png.py build/layout/bitcell.gds doc/img/bitcell.png [W H]
import sys

import klayout.db as db
import klayout.lay as lay

# drawn layers shown, bottom to top: (layer, datatype, colour, stipple index)
LAYERS = [
    (64, 20, 0xc8c8ff, 1, "nwell"),
    (65, 20, 0x2ca02c, 0, "diff"),
    (66, 20, 0xd62728, 0, "poly"),
    (66, 44, 0x000000, 0, "licon"),
    (67, 20, 0xb07aff, 5, "li1"),
    (68, 20, 0x1f77b4, 5, "met1"),
    (69, 20, 0xff7f0e, 9, "met2"),
    (70, 20, 0x17becf, 9, "met3"),
    (89, 44, 0x8c564b, 1, "capm"),
    (71, 20, 0x7f7f7f, 5, "met4"),
]

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.clear_layers()
for layer, dtype, colour, stipple, name in LAYERS:
    p = lay.LayerProperties()
    p.source = f"{layer}/{dtype}@1"
    p.fill_color = colour
    p.frame_color = colour
    p.dither_pattern = stipple
    p.transparent = True
    p.name = name
    view.insert_layer(view.end_layers(), p)
view.max_hier()
view.zoom_fit()
w, h = (int(sys.argv[3]), int(sys.argv[4])) if len(sys.argv) > 4 else (600, 640)
view.save_image(png, w, h)

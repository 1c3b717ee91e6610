#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# layout_png.py: a small PNG of a drawn cell for the datasheet (KLayout, batch)
# ----------------------------------------------------------------------------------------------
# $PYTHON_EXE scripts/layout_png.py build/layout/column_core.gds doc/img/column_core.png [WIDTH]
import sys

import klayout.db as db
import klayout.lay as lay

# sky130 drawing layers shown, bottom to top: (layer, datatype, colour)
LAYERS = [(64, 20, 0x9ad0f5), (65, 20, 0x2e8b57), (66, 20, 0xd2691e), (67, 20, 0xb0b0b0),
          (68, 20, 0x4169e1), (69, 20, 0xda70d6), (70, 20, 0x20b2aa), (71, 20, 0xffa500),
          (89, 44, 0x8b0000)]


def main(gds, png, width=900):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.clear_layers()
    for layer, dtype, colour in LAYERS:
        p = lay.LayerPropertiesNode()
        p.source = f"{layer}/{dtype}"
        p.fill_color = colour
        p.frame_color = colour
        p.dither_pattern = 5
        view.insert_layer(view.end_layers(), p)
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / box.width())
    view.save_image(png, int(width), max(height, 100))


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 400)

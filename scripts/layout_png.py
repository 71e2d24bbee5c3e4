#!/usr/bin/env python3
# =============================================================================
# layout_png.py  Writes a generated picture of the core layout
# =============================================================================
"""Render a GDS layout to a PNG with the KLayout module.

Usage: layout_png.py LAYOUT.gds PICTURE.png [WIDTH]

Only the drawing layers that show the structure are kept, each in a fixed
colour, so the picture stays small and reads the same from run to run.
"""

import sys

import klayout.db as db
import klayout.lay as lay

# (layer, datatype): (name, fill colour, dither pattern)
LAYERS = {
    (64, 20): ("nwell", 0x4D8F4D, 1),
    (65, 20): ("diff", 0x3FAF3F, 0),
    (66, 20): ("poly", 0xD03030, 0),
    (67, 20): ("li1", 0x8A5AC8, 1),
    (68, 20): ("met1", 0x3060E0, 1),
    (69, 20): ("met2", 0xE08A20, 1),
    (70, 20): ("met3", 0x20A0A0, 1),
    (71, 20): ("met4", 0xC040C0, 1),
    (72, 20): ("met5", 0x909030, 1),
    (89, 44): ("capm", 0xF0D020, 2),
}
BACKGROUND = 0xFFFFFF


def render(layout_path, picture_path, width):
    view = lay.LayoutView()
    index = view.load_layout(layout_path, False)
    view.clear_layers()
    layout = view.cellview(index).layout()
    for (layer, datatype), (name, colour, dither) in LAYERS.items():
        if layout.find_layer(layer, datatype) is None:
            continue
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = dither
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", f"#{BACKGROUND:06x}")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(picture_path, width, height)


def main(arguments):
    if len(arguments) not in (2, 3):
        print(__doc__.splitlines()[2], file=sys.stderr)
        return 2
    width = int(arguments[2]) if len(arguments) == 3 else 1400
    render(arguments[0], arguments[1], width)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

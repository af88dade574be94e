#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot.py  picture of a drawn layout
# ---------------------------------------------------------------------------
"""Writes a PNG of a GDS cell with its diffusion, poly, metals and MIM.

    python3 layout/plot.py GDS PNG [WIDTH [X0 Y0 X1 Y1]]
"""

import sys

import klayout.db as db
import klayout.lay as lay

# ---------------------------------------------------------------- layers
# layer, datatype, colour, stipple
STYLE = [
    (64, 20, 0x806000, 1),
    (65, 20, 0x00a000, 0),
    (66, 20, 0xd00000, 0),
    (67, 20, 0xa080ff, 1),
    (68, 20, 0x3060ff, 0),
    (69, 20, 0xff40ff, 0),
    (70, 20, 0x00c0c0, 0),
    (71, 20, 0xff9000, 0),
    (89, 44, 0xffff60, 2),
]


def main():
    source, target = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200
    view = lay.LayoutView()
    view.load_layout(source, False)
    view.clear_layers()
    for layer, datatype, colour, stipple in STYLE:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = node.frame_color = colour
        node.dither_pattern = stipple
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    if len(sys.argv) > 7:
        box = db.DBox(*map(float, sys.argv[4:8]))
    else:
        box = view.active_cellview().cell.dbbox().enlarged(2, 2)
    height = max(100, round(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(target, width, height)


if __name__ == "__main__":
    main()

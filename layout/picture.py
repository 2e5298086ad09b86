#!/usr/bin/env python3
# Pictures of drawn cells for the documents: python3 layout/picture.py GDS [GDS ...] PNG [WIDTH HEIGHT]

import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
GAP_UM = 10.0


def side_by_side(paths, target):
    """One GDS holding the top cells of several, left to right and bottom aligned."""
    combined = db.Layout()
    combined.dbu = 0.001
    top = combined.create_cell("cells")
    x = 0
    for path in paths:
        source = db.Layout()
        source.read(path)
        cell = combined.create_cell(source.top_cell().name)
        cell.copy_tree(source.top_cell())
        box = cell.bbox()
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, -box.bottom)))
        x += box.width() + int(GAP_UM / combined.dbu)
    combined.write(target)


def main(gds, png, width, height):
    if not os.path.exists(LAYER_PROPERTIES):
        sys.exit("no layer properties at %s" % LAYER_PROPERTIES)
    with tempfile.TemporaryDirectory() as folder:
        if len(gds) > 1:
            path = os.path.join(folder, "cells.gds")
            side_by_side(gds, path)
        else:
            path = gds[0]
        view = lay.LayoutView()
        view.load_layout(path, True)
        view.load_layer_props(LAYER_PROPERTIES)
        view.max_hier()
        view.zoom_fit()
        view.save_image(png, width, height)


if __name__ == "__main__":
    args = sys.argv[1:]
    size = (700, 1600)
    if len(args) >= 4 and args[-1].isdigit() and args[-2].isdigit():
        size = (int(args[-2]), int(args[-1]))
        args = args[:-2]
    if len(args) < 2 or not args[-1].endswith(".png"):
        sys.exit("usage: python3 layout/picture.py GDS [GDS ...] PNG [WIDTH HEIGHT]")
    main(args[:-1], args[-1], *size)

#!/usr/bin/env python3
# Picture of the drawn core for the documents: python3 layout/picture.py GDS PNG

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")


def main(gds, png, width=700, height=1600):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if not os.path.exists(LAYER_PROPERTIES):
        sys.exit("no layer properties at %s" % LAYER_PROPERTIES)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 layout/picture.py GDS PNG")
    main(sys.argv[1], sys.argv[2])

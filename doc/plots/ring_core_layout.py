#!/usr/bin/env python3
"""ring_core's drawn layout as a PNG, in the kit's KLayout colours; run with the machine's Python that has klayout
(make plots does, after make gds)."""

import os
import sys

import klayout.lay as lay

PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main(gds, png, size=800):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, size, size)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: ring_core_layout.py LAYOUT.gds OUT.png")
    main(*sys.argv[1:])

#!/usr/bin/env python3
"""Renders a GDS with the kit's layer colours into a PNG (klayout's Python module).

    python3 layout/render.py build/gds/int1.gds docs/plots/int1_layout.png [WIDTH HEIGHT]

docs/plots/int1_layout.png is made by `make layout-png` from build/gds/int1.gds."""
import os
import sys

import klayout.lay as lay


def main():
    if len(sys.argv) not in (3, 5):
        sys.exit(__doc__)
    gds, png = sys.argv[1], sys.argv[2]
    w, h = (int(sys.argv[3]), int(sys.argv[4])) if len(sys.argv) == 5 else (1400, 520)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not os.path.exists(gds):
        sys.exit("render.py: PDK_ROOT is not set or the GDS is missing")
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(os.path.join(pdk, "ihp-sg13g2", "libs.tech", "klayout", "tech",
                                       "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, w, h)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Draw a layout as a small PNG with the kit's layer colours (klayout module, no display).

Usage: python3 layout/plot.py IN.gds OUT.png [WIDTH_PX]
Used for doc/sspd-layout.png from build/layout/sspd.gds (Makefile target plots).
"""
import os
import sys

import klayout.lay as lay

if not os.environ.get("PDK_ROOT"):
    sys.exit("layout/plot.py: PDK_ROOT is not set (the folder that holds ihp-sg13g2)")
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech")


def main(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(KIT, "sg13g2.lyp"))
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
    height = max(200, round(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)
    print(f"wrote {png}: {width} x {height} px, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 900)

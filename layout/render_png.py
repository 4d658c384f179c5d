"""Render a block's GDS to a small PNG with KLayout's LayoutView in batch (kit layer colours).

Run: $PYTHON_EXE layout/render_png.py build/gds/CELL.gds doc/CELL.png
"""
import os
import sys

import klayout.lay as lay

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def render(gds, png, width=900):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if os.path.exists(LYP):
        view.load_layer_props(LYP)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    bb = view.box()
    height = max(200, int(width * bb.height() / max(bb.width(), 1e-3)))
    view.save_image(png, width, min(height, 1600))


if __name__ == "__main__":
    render(sys.argv[1], sys.argv[2])

"""Renders build/gds/CELL.gds into doc/layout_CELL.png (a small picture for the docs) with the kit's layer colours.
Usage: $PYTHON_EXE layout/plot.py CELL [CELL ...]  (make plots)"""
import os
import sys

import klayout.lay as lay

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def render(cell, width=500):
    gds = f"build/gds/{cell}.gds"
    if not os.path.exists(gds):
        sys.exit(f"plot: no {gds}; run make layout first")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if os.path.exists(LYP):
        view.load_layer_props(LYP)
    view.max_hier()
    box = view.cellview(0).cell.dbbox()
    height = max(200, int(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_fit()
    out = f"doc/layout_{cell}.png"
    view.save_image(out, width, height)
    print(f"plot: {out} ({width} x {height})")


if __name__ == "__main__":
    for name in sys.argv[1:]:
        render(name)

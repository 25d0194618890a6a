#!/usr/bin/env python3
# ------------------------------------------------------------------------------
#  layout_png.py   small PNG of a drawn cell
# ------------------------------------------------------------------------------
"""layout_png.py GDS CELL PNG: the cell's layers as the kit's KLayout colours,
at most 800 pixels on the long side. Needs the klayout module ($PYTHON_EXE)."""

import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay


def main(arguments):
    if len(arguments) != 3:
        print("usage: layout_png.py GDS CELL PNG", file=sys.stderr)
        return 2
    gds, cell, png = arguments
    layers = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not pathlib.Path(gds).is_file() or not layers.is_file():
        print(f"layout_png.py: missing {gds if not pathlib.Path(gds).is_file() else layers}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(str(layers))
    layout = view.cellview(0).layout()
    top = layout.cell(cell)
    if top is None:
        print(f"layout_png.py: {gds} has no cell {cell}", file=sys.stderr)
        return 1
    view.cellview(0).cell = top
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()

    box = top.dbbox()
    scale = 800 / max(box.width(), box.height())
    width, height = max(1, int(box.width() * scale)), max(1, int(box.height() * scale))
    pathlib.Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(png, width, height)
    print(f"layout_png.py: {cell} is {box.width():.1f} x {box.height():.1f} um, written to {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

#!/usr/bin/env python3
"""Renders the drawn core cells from build/layout into doc/CELL.png (it generated doc/slate_*.png)."""
import os
import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
CELLS = ["slate_mixer_cell", "slate_trim_bank"]

# drawing layers only; markers and the PCells' own text would hide the wiring
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0),
         (66, 0), (67, 0), (36, 0), (125, 0), (126, 0), (128, 0), (8, 25), (10, 25), (30, 25), (126, 25)}


def render(cell, size=560):
    view = pya.LayoutView()
    view.load_layout(str(ROOT / "build" / "layout" / (cell + ".gds")), str(PROPERTIES), True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "3")
    view.set_config("default-text-size", "1.5")
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    box = view.cellview(0).cell.dbbox().enlarged(1.0, 1.0)
    height = int(size * box.height() / box.width())
    path = ROOT / "doc" / (cell + ".png")
    view.save_image_with_options(str(path), size, height, 0, 0, 0, box, False)
    print("%s: %s" % (cell, path))


def main():
    for cell in sys.argv[1:] or CELLS:
        render(cell)
    return 0


if __name__ == "__main__":
    sys.exit(main())

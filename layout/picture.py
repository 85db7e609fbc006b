#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# picture.py  small picture of a drawn layout, KLayout's LayoutView headless
# ---------------------------------------------------------------------------
# Run with $PYTHON_EXE: python layout/picture.py GDS PNG [WIDTH]

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def picture(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    if LAYERS.is_file():
        view.load_layer_props(str(LAYERS))
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = int(width * box.height() / box.width()) if box.width() > 0 else width
    view.resize(width, height)
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    view.save_image_with_options(str(png), width, height, 0, 0, 0, box.enlarged(box.width() * 0.01, box.height() * 0.01), False)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: picture.py GDS PNG [WIDTH]")
    picture(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 900)

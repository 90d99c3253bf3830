"""Draw a block's GDS as a small PNG for the documents, with the kit's KLayout layer colours."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def draw(gds, png, width=900):
    gds, png = Path(gds), Path(png)
    if not gds.is_file():
        raise SystemExit(f"{gds} is missing: run make layout")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = view.active_cellview().layout().top_cell().dbbox()
    box = box.enlarged(0.02 * box.width(), 0.02 * box.width())
    height = max(60, round(width * box.height() / box.width()))
    view.save_image_with_options(str(png), width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot.py BLOCK.gds OUT.png")
    draw(sys.argv[1], sys.argv[2])

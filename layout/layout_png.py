# ----------------------------------------------------------------------------
# layout_png.py  pictures of the drawn blocks for the datasheet
# ----------------------------------------------------------------------------

# Generates doc/CELL_layout.png from build/gds/CELL.gds with the kit's layer
# colours. The pictures are committed; run `make layout-png` to renew them.

import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 1200
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# drawing layers only, so that pins, labels and markers do not hide the devices
SHOWN = {"64/20", "65/20", "65/44", "66/20", "66/13", "67/20", "68/20", "69/20", "70/20", "86/20"}


def picture(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    for layer in view.each_layer():
        layer.visible = f"{layer.source_layer}/{layer.source_datatype}" in SHOWN
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.save_image_with_options(str(png), WIDTH, height, 0, 0, 0, box, False)


def main(argv):
    if len(argv) < 3:
        print("usage: layout_png.py GDS_DIR PNG_DIR CELL ...", file=sys.stderr)
        return 2
    gds_dir, png_dir = Path(argv[1]), Path(argv[2])
    for cell in argv[3:]:
        gds = gds_dir / f"{cell}.gds"
        if not gds.is_file():
            print(f"layout_png.py: {gds} is missing", file=sys.stderr)
            return 1
        picture(gds, png_dir / f"{cell}_layout.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""Draw a block's GDS (from `make layout`) as a PNG for the README and the datasheet, with the kit's KLayout
layer colours. docs/img/layout_gm_in.png and docs/img/layout_servo.png are this script's output:

    $PYTHON_EXE tools/layout_png.py build/layout/gm_in.gds docs/img/layout_gm_in.png 1600
    $PYTHON_EXE tools/layout_png.py build/layout/servo.gds docs/img/layout_servo.png 900

(`make layout-png` runs both.) The image is width pixels wide, its height follows the cell's aspect.
"""

import os
import sys

import klayout.lay as lay


def main(gds, png, width):
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(gds):
        raise SystemExit(f"{gds}: no such layout (make layout)")
    if not os.path.isfile(lyp):
        raise SystemExit(f"{lyp}: the kit's layer properties are missing")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"{png}: {width} x {height} pixels of {os.path.basename(gds)}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: layout_png.py GDS PNG WIDTH")
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]))

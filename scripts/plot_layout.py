#!/usr/bin/env python3
"""Column layout picture"""

import argparse
import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    parser = argparse.ArgumentParser(description="Draw a PNG of a cell from its GDS.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("cell")
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=1400, help="picture width in pixels")
    arguments = parser.parse_args()

    # Refuse a missing file or cell
    if not arguments.gds.is_file():
        sys.exit(f"plot_layout: {arguments.gds} is missing")
    if not LAYER_PROPERTIES.is_file():
        sys.exit(f"plot_layout: {LAYER_PROPERTIES} is missing")
    layout = db.Layout()
    layout.read(str(arguments.gds))
    cell = layout.cell(arguments.cell)
    if cell is None:
        sys.exit(f"plot_layout: {arguments.gds} has no cell {arguments.cell}")

    # Lay the column on its side, so the picture reads left to right from the array
    cell.flatten(True)
    cell.transform(db.Trans(db.Trans.R90))
    box = cell.dbbox()
    height = max(1, int(arguments.width * box.height() / box.width()))
    with tempfile.TemporaryDirectory() as folder:
        turned = Path(folder) / "turned.gds"
        options = db.SaveLayoutOptions()
        options.select_this_cell(cell.cell_index())
        layout.write(str(turned), options)

        # Draw it with the kit's layer colours
        view = lay.LayoutView()
        view.load_layout(str(turned), True)
        view.load_layer_props(str(LAYER_PROPERTIES))
        view.max_hier()
        view.zoom_box(box.enlarged(0.3, 0.3))
        arguments.png.parent.mkdir(parents=True, exist_ok=True)
        view.save_image(str(arguments.png), arguments.width, height)
    print(f"plot_layout: wrote {arguments.png}, {box.width():.2f} x {box.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())

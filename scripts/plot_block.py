#!/usr/bin/env python3
"""Drawn block picture"""

import sys
from pathlib import Path

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plot_layout import kit_view, open_cell, render  # noqa: E402

# Pixels a micrometre: a 0.13 um gate is about five pixels wide
SCALE = 40
MARGIN = 0.5
DPI = 100
PAD = {"left": 50, "right": 20, "top": 35, "bottom": 45}
# At most this many pixels in all, so the picture stays small
PIXELS = 4e5


def fail(message):
    sys.exit(f"plot_block: error: {message}")


def main():
    arguments, layout, cell = open_cell("Draw a block's layout with the kit's layer colours.", fail)

    # Turn a tall block on its side so that it reads along the page
    whole = cell.dbbox()
    cell.flatten(True)
    if whole.height() > whole.width():
        turn = db.DCplxTrans(1, 90, False, whole.top, -whole.left)
        cell.transform(turn)
        whole = whole.transformed(turn)
    box = whole.enlarged(MARGIN, MARGIN)
    scale = min(SCALE, int((PIXELS / (box.width() * box.height())) ** 0.5))
    print(f"plot_block: {arguments.cell} is {whole.width():.2f} x {whole.height():.2f} um, "
          f"{scale:.0f} pixels a micrometre")

    # Render with the kit's layer colours
    view = kit_view(layout, cell, arguments.layers)
    image = render(view, box, scale)

    # Frame it with a title and a micrometre scale
    height, width = image.shape[:2]
    size = (width + PAD["left"] + PAD["right"], height + PAD["top"] + PAD["bottom"])
    figure = plt.figure(figsize=(size[0] / DPI, size[1] / DPI), dpi=DPI)
    axes = figure.add_axes((PAD["left"] / size[0], PAD["bottom"] / size[1], width / size[0], height / size[1]))
    axes.imshow(image, extent=(box.left, box.right, box.bottom, box.top))
    axes.set_xlabel("um")
    figure.text(PAD["left"] / size[0], 1 - 10 / size[1],
                f"{arguments.cell}, {whole.width():.2f} x {whole.height():.2f} um", va="top", fontsize=11)
    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.png, dpi=DPI)
    print(f"plot_block: wrote {arguments.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

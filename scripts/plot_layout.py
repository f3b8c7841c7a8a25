#!/usr/bin/env python3
"""Column layout picture"""

import argparse
import io
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
ACTIV = (1, 0)
POLY = (5, 0)
BITCELL = "bitcell"
SENSE_LABEL = "se"

# Rows 8 and 9 sit mid-array, so the inset shows a mirrored pair with neighbours on both sides.
BITCELL_ROWS = (8, 9)

# Hide metal2, via2 and metal3 in the insets and leave well and implants unfilled: the
# tracks and the pull-up well cover the whole column width and would hide the devices.
INSET_HIDDEN = {10, 29, 30}
INSET_OUTLINED = {14, 31, 44}
HOLLOW = 1

# Strip.gate_pad in layout/column.py contacts the bl fingers on the left, blb on the right.
PAD_SIDE_NET = {"left": "bl", "right": "blb"}

MARGIN = 0.25
OVERVIEW_SCALE = 16
INSET_SCALE = 90
DPI = 100
PAD = {"left": 45, "right": 15, "top": 30, "gap": 80, "bottom": 40, "between": 50, "title": 6, "names": 20}
MARK = "#ffff00"


def fail(message):
    sys.exit(f"plot_layout: error: {message}")


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer)))


def texts(layout, cell):
    found = []
    for index in layout.layer_indexes():
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            if shapes.shape().is_text():
                found.append(shapes.shape().dtext.transformed(shapes.dtrans()))
            shapes.next()
    return found


def bitcell_rows(layout, cell):
    master = layout.cell(BITCELL)
    if master is None:
        fail(f"the layout holds no {BITCELL} cell")
    rows = [instance.dbbox() for instance in cell.each_inst() if instance.cell_index == master.cell_index()]
    rows.sort(key=lambda box: box.bottom)
    if len(rows) <= max(BITCELL_ROWS):
        fail(f"{cell.name} has {len(rows)} bitcells, too few for rows {BITCELL_ROWS}")
    return [rows[row] for row in BITCELL_ROWS]


def input_pair(layout, cell):
    """Diffusion below the se label with the most gates, and each gate's centre and net."""
    labels = [text.trans.disp.y for text in texts(layout, cell) if text.string == SENSE_LABEL]
    if not labels:
        fail(f"{cell.name} has no {SENSE_LABEL} label to find the sense amplifier by")
    top = round(max(labels) / layout.dbu)
    activ = region(layout, cell, ACTIV).merged()
    poly = region(layout, cell, POLY).merged()
    gates = activ & poly
    best, fingers = None, db.Region()
    for polygon in activ.each():
        if polygon.bbox().top > top:
            continue
        crossing = gates.interacting(db.Region(polygon))
        if crossing.count() > fingers.count():
            best, fingers = polygon, crossing
    if best is None:
        fail(f"{cell.name} has no diffusion below its {SENSE_LABEL} label")

    # Name each finger by the side its poly runs out to the gate contact
    strip = best.bbox()
    named = []
    for finger in fingers.each():
        line = poly.interacting(db.Region(finger)).bbox()
        side = "left" if strip.left - line.left > line.right - strip.right else "right"
        named.append((finger.bbox().center().to_dtype(layout.dbu), PAD_SIDE_NET[side]))
    named.sort(key=lambda gate: -gate[0].y)
    named[0], named[-1] = (named[0][0], "dummy"), (named[-1][0], "dummy")

    box = strip.to_dtype(layout.dbu)
    whole = cell.dbbox()
    return db.DBox(whole.left, box.bottom, whole.right, box.top), named


def show_devices(view):
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        if properties.source_layer in INSET_HIDDEN:
            properties.visible = False
        if properties.source_layer in INSET_OUTLINED:
            properties.dither_pattern = HOLLOW
        layers.next()


def kit_view(layout, cell, layers):
    """A view of the cell, its whole hierarchy, in the kit's layer colours on black."""
    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.select_cell(cell.cell_index(), view.show_layout(layout, False))
    view.load_layer_props(str(layers))
    view.max_hier()
    return view


def render(view, box, scale):
    width, height = round(box.width() * scale), round(box.height() * scale)
    pixels = view.get_pixels_with_options(width, height, 0, 1, 0, box)
    return plt.imread(io.BytesIO(pixels.to_png_data()))


def place(figure, size, left, top, width, height, title, title_gap):
    """Axes and their title at pixel positions counted from the top left corner of the figure."""
    figure_width, figure_height = size
    figure.text(left / figure_width, 1 - (top - title_gap) / figure_height, title, fontsize=10, va="bottom")
    return figure.add_axes((left / figure_width, 1 - (top + height) / figure_height,
                            width / figure_width, height / figure_height))


def open_cell(description, stop=fail):
    """Read the command line (gds, cell, png, --layers) and the named cell of the layout."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("gds", type=Path)
    parser.add_argument("cell")
    parser.add_argument("png", type=Path)
    parser.add_argument("--layers", type=Path, default=LAYER_PROPERTIES, help="KLayout layer properties file")
    arguments = parser.parse_args()

    # Refuse a missing file or cell
    if not arguments.gds.is_file():
        stop(f"{arguments.gds} is missing; make layout draws it")
    if not arguments.layers.is_file():
        stop(f"layer properties {arguments.layers} are missing; check PDK_ROOT")
    layout = db.Layout()
    layout.read(str(arguments.gds))
    cell = layout.cell(arguments.cell)
    if cell is None:
        stop(f"{arguments.gds} has no cell {arguments.cell}")
    return arguments, layout, cell


def main():
    arguments, layout, cell = open_cell("Draw the column layout with insets of two bitcells and the input pair.")

    # Find the inset regions
    rows = bitcell_rows(layout, cell)
    bitcells = rows[0] + rows[1]
    pair, gates = input_pair(layout, cell)
    print(f"plot_layout: bitcell rows {BITCELL_ROWS[0]} and {BITCELL_ROWS[1]} at {bitcells}")
    print(f"plot_layout: input pair of {len(gates)} gates at {pair}")

    # Turn the column so that it reads from the array along the page
    whole = cell.dbbox()
    turn = db.DCplxTrans(1, 90, False, whole.top, -whole.left)
    cell.flatten(True)
    cell.transform(turn)
    whole, bitcells, pair = whole.transformed(turn), bitcells.transformed(turn), pair.transformed(turn)
    rows = [box.transformed(turn) for box in rows]
    gates = [(turn * centre, net) for centre, net in gates]

    # Render with the kit's layer colours
    view = kit_view(layout, cell, arguments.layers)
    boxes = {"overview": whole, "bitcells": bitcells, "pair": pair}
    boxes = {name: box.enlarged(MARGIN, MARGIN) for name, box in boxes.items()}
    images = {"overview": render(view, boxes["overview"], OVERVIEW_SCALE)}
    show_devices(view)
    for name in ("bitcells", "pair"):
        images[name] = render(view, boxes[name], INSET_SCALE)
    print("plot_layout: rendered the overview and two insets")

    # Place each image at one pixel per pixel, the overview above the insets
    heights = {name: image.shape[0] for name, image in images.items()}
    widths = {name: image.shape[1] for name, image in images.items()}
    inset_top = PAD["top"] + heights["overview"] + PAD["gap"]
    pair_left = PAD["left"] + widths["bitcells"] + PAD["between"]
    size = (max(PAD["left"] + widths["overview"], pair_left + widths["pair"]) + PAD["right"],
            inset_top + max(heights["bitcells"], heights["pair"]) + PAD["bottom"])
    figure = plt.figure(figsize=(size[0] / DPI, size[1] / DPI), dpi=DPI)
    titles = {"overview": f"{cell.name}, {whole.width():.2f} um: bitcell array, write driver and precharge, sense amplifier",
              "bitcells": f"(a) mirrored bitcells, rows {BITCELL_ROWS[0]} and {BITCELL_ROWS[1]}",
              "pair": "(b) sense amplifier input pair in ABBA units of two fingers, a dummy at each end"}
    axes = {"overview": place(figure, size, PAD["left"], PAD["top"], widths["overview"], heights["overview"],
                              titles["overview"], PAD["title"]),
            "bitcells": place(figure, size, PAD["left"], inset_top, widths["bitcells"], heights["bitcells"],
                              titles["bitcells"], PAD["title"] + PAD["names"]),
            "pair": place(figure, size, pair_left, inset_top, widths["pair"], heights["pair"],
                          titles["pair"], PAD["title"] + PAD["names"])}
    for name, box in boxes.items():
        axes[name].imshow(images[name], extent=(box.left, box.right, box.bottom, box.top), interpolation="none")
        axes[name].tick_params(labelsize=8)
    for name in ("bitcells", "pair"):
        axes[name].set_xlabel("um", fontsize=8)

    # Mark the insets on the overview
    backing = {"facecolor": "black", "edgecolor": "none", "pad": 1}
    for mark, box in (("a", bitcells), ("b", pair)):
        axes["overview"].add_patch(Rectangle((box.left, box.bottom), box.width(), box.height(),
                                             fill=False, edgecolor=MARK, linewidth=2))
        axes["overview"].text(box.left + 0.2, box.top - 0.2, mark, color=MARK, ha="left", va="top",
                              fontsize=9, fontweight="bold", bbox=backing)

    # Name the rows and the input fingers
    axes["bitcells"].axvline((rows[0].center().x + rows[1].center().x) / 2, color="white", linestyle="--", linewidth=1)
    for row, box in zip(BITCELL_ROWS, rows):
        axes["bitcells"].text(box.center().x, boxes["bitcells"].top - 0.05, f"row {row}", color="white",
                              ha="center", va="top", fontsize=8, bbox=backing)
    fingers = axes["pair"].secondary_xaxis("top")
    fingers.set_xticks([centre.x for centre, _ in gates], [net for _, net in gates], fontsize=7)

    # Write the picture
    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.png, dpi=DPI)
    kilobytes = arguments.png.stat().st_size / 1024
    print(f"plot_layout: wrote {arguments.png}, {size[0]} x {size[1]} pixels, {kilobytes:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())

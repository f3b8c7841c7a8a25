#!/usr/bin/env python3
"""Macro floorplan from the drawn blocks' outlines"""

import argparse
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "build" / "layout"
BITS = 16
PITCH = 5.06

# Kit macro for comparison, from its Liberty: 256 words of 16 bits
KIT_MACRO = {"name": "RM_IHPSG13_1P_256x16_c2_bm_bist", "area_um2": 28127.0, "bits": 4096}

# Blocks not drawn yet, sized from their schematics, in um
# The periphery header's 1,400 um of hv fingers at 10 um a finger and the
# 500 um2 of MOS decoupling lie in one row under the sense amplifiers; the
# array and retention headers (60 um of fingers) in a row over the array. The
# sequencer's cells hold 2,244 um2 in Yosys, placed at the stock flow's 30%
# utilisation.
ESTIMATED = {
    "periphery headers and decoupling": (None, 16.0),
    "array and retention headers": (BITS * PITCH, 4.0),
    "fusret_ctrl (stock flow)": (86.5, 86.5),
}


def fail(message):
    sys.exit(f"floorplan: error: {message}")


def outline(name):
    """A drawn block's bounding box, from its GDS."""
    path = LAYOUT / f"{name}.gds"
    if not path.is_file():
        fail(f"{path.relative_to(ROOT)} is missing; make layout draws it")
    cells = {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}
    if name not in cells:
        fail(f"{path.relative_to(ROOT)} has no cell {name}")
    (x0, y0), (x1, y1) = cells[name].bounding_box()
    return x0, y0, x1, y1


def place():
    """Every block's rectangle in macro coordinates: (name, x0, y0, x1, y1, drawn)."""
    blocks = []
    column = outline("column")
    for bit in range(BITS):
        x = bit * PITCH
        blocks.append((f"column {bit}", x + column[0], column[1], x + column[2], column[3], True))
    replica = outline("replica_column")
    x_replica = BITS * PITCH
    blocks.append(("replica_column", x_replica + replica[0], replica[1], x_replica + replica[2], replica[3], True))
    timing = outline("timing")
    shift = replica[1] - timing[3]
    blocks.append(("timing", x_replica + timing[0], timing[1] + shift, x_replica + timing[2], timing[3] + shift, True))
    decoder = outline("row_decoder")
    blocks.append(("row_decoder", decoder[0], decoder[1], decoder[2], decoder[3], True))
    left = min(block[1] for block in blocks)
    right = max(block[3] for block in blocks)
    top = max(block[4] for block in blocks)
    bottom = min(block[2] for block in blocks)
    width, height = ESTIMATED["array and retention headers"]
    blocks.append(("array and retention headers", 0.0, top, width, top + height, False))
    height = ESTIMATED["periphery headers and decoupling"][1]
    blocks.append(("periphery headers and decoupling", left, bottom - height, right, bottom, False))
    width, height = ESTIMATED["fusret_ctrl (stock flow)"]
    low = bottom - ESTIMATED["periphery headers and decoupling"][1]
    blocks.append(("fusret_ctrl (stock flow)", 0.0, low - height, width, low, False))
    return blocks


def table(blocks):
    """Rows of the size table: one for the columns, one for each other block."""
    rows = []
    columns = [block for block in blocks if block[0].startswith("column ")]
    first = columns[0]
    rows.append(("column (x16)", first[3] - first[1], first[4] - first[2], "drawn"))
    for name, x0, y0, x1, y1, drawn in blocks:
        if not name.startswith("column "):
            rows.append((name, x1 - x0, y1 - y0, "drawn" if drawn else "estimated"))
    return rows


def main():
    parser = argparse.ArgumentParser(description="Draw the macro floorplan and print its size table.")
    parser.add_argument("png", type=Path)
    arguments = parser.parse_args()
    blocks = place()
    left, right = min(b[1] for b in blocks), max(b[3] for b in blocks)
    bottom, top = min(b[2] for b in blocks), max(b[4] for b in blocks)
    area = (right - left) * (top - bottom)

    # Print the size table and the area against the kit's macro
    print(f"{'block':36s} {'width um':>9s} {'height um':>9s}  source")
    for name, width, height, source in table(blocks):
        print(f"{name:36s} {width:9.2f} {height:9.2f}  {source}")
    print(f"macro outline {right - left:.1f} x {top - bottom:.1f} um, {area:,.0f} um2, "
          f"{area / (BITS * BITS):.1f} um2 a bit")
    kit = KIT_MACRO
    print(f"{kit['name']}: {kit['area_um2']:,.0f} um2 for {kit['bits']:,} bits, "
          f"{kit['area_um2'] / kit['bits']:.2f} um2 a bit")

    # Draw the outlines, drawn blocks filled and estimated ones hatched
    figure, axes = plt.subplots(figsize=(6.4, 7.2), dpi=100)
    for name, x0, y0, x1, y1, drawn in blocks:
        style = {"facecolor": "#9ecae1", "edgecolor": "#08519c"} if drawn else \
            {"facecolor": "none", "edgecolor": "#636363", "hatch": "//"}
        axes.add_patch(Rectangle((x0, y0), x1 - x0, y1 - y0, linewidth=0.6, **style))
        if not name.startswith("column ") or name == "column 0":
            label = "16 columns" if name == "column 0" else name.replace(" (stock flow)", "\n(stock flow)")
            x = (x0 + x1) / 2 if name != "column 0" else 8 * PITCH
            axes.text(x, (y0 + y1) / 2, label, ha="center", va="center", fontsize=7,
                      rotation=90 if name == "replica_column" else 0)
    axes.set_xlim(left - 5, right + 5)
    axes.set_ylim(bottom - 5, top + 5)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"fusret floorplan, {right - left:.0f} x {top - bottom:.0f} um "
                   "(filled: drawn, hatched: estimated)", fontsize=9)
    figure.tight_layout()
    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.png)
    print(f"floorplan: wrote {arguments.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Bitcell sizing plots"""

import argparse
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import snm  # noqa: E402

BUTTERFLY_RUN = "build/signoff/fusret.sim.read_snm/spec/read_snm/ff_temp_85.0"
LEAK_TABLE = "build/tables/leak_lv_nmos.csv"


def plot_butterfly(folder, title, path):
    q_forced = snm.read_curve(os.path.join(folder, snm.CURVE_FILES[0]))
    q, qb = snm.read_curve(os.path.join(folder, snm.CURVE_FILES[1]))
    squares = snm.lobe_squares(q_forced, (qb, q))

    figure, axes = plt.subplots(figsize=(4.5, 4.5))
    axes.plot(q_forced[0], q_forced[1], label="q forced, qb read")
    axes.plot(q, qb, label="qb forced, q read")

    # draw the largest square of each lobe
    for side, corner_q, corner_qb in squares:
        axes.add_patch(Rectangle((corner_q, corner_qb), side, side, fill=False, color="black"))
        axes.annotate(f"{side * 1000:.0f} mV", (corner_q + side, corner_qb + side), fontsize=8)
    axes.set_xlabel("q (V)")
    axes.set_ylabel("qb (V)")
    axes.set_title(title)
    axes.set_aspect("equal")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    print(f"plot: {path}, lobes " + ", ".join(f"{side * 1000:.1f}" for side, _, _ in squares) + " mV")


def plot_leakage(table, path):
    with open(table) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"plot: {table} is empty")
    length = [float(row["l_um"]) for row in rows]
    current = [float(row["ioff_per_w_a_um"]) * 1e9 for row in rows]

    figure, axes = plt.subplots(figsize=(5, 3.5))
    axes.semilogx(length, current, marker="o")
    axes.set_xlabel("L (um)")
    axes.set_ylabel("off current (nA/um)")
    axes.set_title("sg13_lv_nmos, ff, 85 C, Vds = 0.73 V, Vgs = 0")
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    print(f"plot: {path}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--butterfly", default=BUTTERFLY_RUN, help="read_snm run folder")
    parser.add_argument("--leakage", default=LEAK_TABLE, help="off-current table from sizing_tables.py")
    arguments = parser.parse_args()
    os.chdir(ROOT)
    os.makedirs("doc/plots", exist_ok=True)

    # draw each plot from its own input
    try:
        plot_butterfly(arguments.butterfly, "read butterfly, nominal ff, 85 C, 1.32 V", "doc/plots/butterfly_read_ff_85c.png")
    except snm.ButterflyError as error:
        raise SystemExit(f"plot: {error}")
    plot_leakage(arguments.leakage, "doc/plots/off_current_vs_length.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Datasheet plots from macro, model and retention runs"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import macro_check  # noqa: E402
import macro_sequence  # noqa: E402

SEQUENCE = macro_sequence.MACRO
READ_EDGE = 6          # read of word 0xA after a write to it
WAKE_EDGE = 1          # first wake, from the decayed state of a long sleep


def window(waves, start, stop):
    time = waves["time"]
    keep = (time >= start) & (time <= stop)
    return {name: values[keep] for name, values in waves.items()}


def plot_read(folder, path):
    waves = macro_check.load_waves(Path(folder) / "waves.txt")
    edge = SEQUENCE.edge_times()[READ_EDGE]
    address = SEQUENCE.COMMANDS[READ_EDGE]["addr"]
    part = window(waves, edge - 1.0, edge + 6.0)
    time = part["time"] - edge

    figure, axes = plt.subplots(3, 1, figsize=(6, 5.5), sharex=True)
    axes[0].plot(time, part["v(clk)"], label="clk")
    axes[0].plot(time, part[f"v(xdut.wl{address})"], label=f"wl{address}")
    axes[0].plot(time, part["v(xdut.se)"], label="se")
    axes[1].plot(time, part["v(xdut.xcol0.bl)"], label="bl, bit 0")
    axes[1].plot(time, part["v(xdut.xcol0.blb)"], label="blb, bit 0")
    for bit in (0, 1):
        axes[2].plot(time, part[f"v(dout{bit})"], label=f"dout{bit}")
    for axis in axes:
        axis.set_ylabel("V")
        axis.legend(fontsize=7, loc="right")
        axis.grid(alpha=0.3)
    axes[2].set_xlabel(f"time after the clock edge (ns), read of word 0x{address:X}")
    axes[0].set_title("Read at ss, 1.08 V, 0 C (macro bench, extracted column as bit 0)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    print(f"plot_datasheet: wrote {path}")


def plot_wake(folder, path):
    waves = macro_check.load_waves(Path(folder) / "waves.txt")
    times = SEQUENCE.edge_times()
    fall = times[WAKE_EDGE - 1] + macro_sequence.INPUT_AFTER_EDGE_NS
    part = window(waves, fall - 3.0, times[WAKE_EDGE + 1] + 6.0)
    time = part["time"] - fall

    figure, axes = plt.subplots(3, 1, figsize=(6, 5.5), sharex=True)
    axes[0].plot(time, part["v(clk)"], label="clk", lw=0.8)
    axes[0].plot(time, part["v(ret)"], label="ret")
    axes[0].plot(time, part["v(ready)"], label="ready")
    for gate in ("ha_n", "hr_n", "hp_n", "hp2_n"):
        axes[1].plot(time, part[f"v(xdut.{gate})"], label=gate)
    axes[2].plot(time, part["v(xdut.vdda)"], label="vdda")
    axes[2].plot(time, part["v(xdut.vddp)"], label="vddp")
    axes[2].plot(time, part["v(dout0)"], label="dout0")
    for axis in axes:
        axis.set_ylabel("V")
        axis.legend(fontsize=7, loc="right")
        axis.grid(alpha=0.3)
    axes[2].set_xlabel("time after ret falls (ns)")
    axes[0].set_title("Wake-up from a long sleep at ss, 1.08 V, 0 C (macro bench)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    print(f"plot_datasheet: wrote {path}")


def read_sweep(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"plot_datasheet: {path} holds no leakage sweep")
    return [(float(row["temp_c"]), float(row["vret_v"]), float(row["leak_na"])) for row in rows]


def transistor_points(folders):
    """(temperature, vret, leakage) from retention runs named like ff_temp_55.0_vret_0.7."""
    points = []
    for folder in folders:
        folder = Path(folder)
        fields = folder.name.split("_")
        settings = {fields[i]: float(fields[i + 1]) for i in range(1, len(fields) - 1, 2)}
        log = (folder / "run.log").read_text()
        values = [line.split("=")[1] for line in log.splitlines() if line.startswith("leak_na")]
        if not values or "temp" not in settings or "vret" not in settings:
            raise SystemExit(f"plot_datasheet: {folder} has no leakage or no temp and vret in its name")
        points.append((settings["temp"], settings["vret"], float(values[-1])))
    return points


def plot_leakage(sweep, points, path):
    figure, axes = plt.subplots(figsize=(5.5, 4))
    rails = sorted({rail for _, rail, _ in sweep})
    for rail in rails:
        curve = sorted((temp, leak) for temp, level, leak in sweep if level == rail)
        line, = axes.plot([t for t, _ in curve], [v for _, v in curve], label=f"model, {rail:.2f} V")
        marks = [(t, v) for t, level, v in points if abs(level - rail) < 1e-6]
        if marks:
            axes.plot([t for t, _ in marks], [v for _, v in marks], "o", color=line.get_color(),
                      label=f"transistors, {rail:.2f} V")
    axes.set_yscale("log")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("array-rail current a bit (nA)")
    axes.set_title("Retention leakage at the ff corner", fontsize=9)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    print(f"plot_datasheet: wrote {path}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--macro", help="macro run folder at ss (waves.txt)")
    parser.add_argument("--sweep", help="leakage_sweep.csv of a model run")
    parser.add_argument("--retention", nargs="*", default=[], help="retention run folders")
    parser.add_argument("--out", default=str(ROOT / "doc/plots"))
    args = parser.parse_args()
    out = Path(args.out)
    if args.macro:
        plot_read(args.macro, out / "read_ss.png")
        plot_wake(args.macro, out / "wake_ss.png")
    if args.sweep:
        plot_leakage(read_sweep(args.sweep), transistor_points(args.retention), out / "retention_leakage.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())

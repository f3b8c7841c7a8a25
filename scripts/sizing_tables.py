#!/usr/bin/env python3
"""Device tables for cell and periphery sizing"""

import csv
import os
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "tables")
KIT = "ihp-sg13g2"

TABLE_CORNER = "tt"
TABLE_TEMP = 25
TABLE_VDD = 1.2
VGS_STEP = 0.01
VDS_STEP = 0.02

LEAK_CORNER = "ff"
LEAK_TEMP = 85
LEAK_VDS = 0.73
LEAK_LENGTHS = (0.13, 0.15, 0.18, 0.2, 0.25, 0.3, 0.4, 0.5, 0.7, 1.0, 2.0, 5.0, 10.0)

WIDTH = 1.0


@dataclass
class Device:
    model: str
    polarity: str
    library: str
    lengths: tuple


DEVICES = {
    "lv_nmos": Device("sg13_lv_nmos", "n", "cornerMOSlv.lib", (0.13, 0.26, 0.52, 1.0)),
    "lv_pmos": Device("sg13_lv_pmos", "p", "cornerMOSlv.lib", (0.13, 0.26, 0.52, 1.0)),
    "hv_pmos": Device("sg13_hv_pmos", "p", "cornerMOShv.lib", (0.40, 0.60, 1.0, 2.0)),
}


def model_dir():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    path = os.path.join(pdk_root, KIT, "libs.tech", "ngspice", "models")
    if not os.path.isdir(path):
        raise RuntimeError(f"no ngspice models under {path}")
    return path


def run_ngspice(deck, folder):
    """Run one deck in batch and return its working folder."""
    spiceinit = os.path.join(os.environ["PDK_ROOT"], KIT, "libs.tech", "ngspice", ".spiceinit")
    shutil.copy(spiceinit, os.path.join(folder, ".spiceinit"))
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(deck)
    environment = dict(os.environ, PDK=KIT)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=600)
    errors = [line for line in result.stdout.splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise RuntimeError("ngspice failed")
    return folder


def read_table(path):
    """Read a wrdata file with one scale column and named vectors."""
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[1] != len(names):
        raise ValueError(f"{path}: {len(names)} names for {data.shape[1]} columns")
    return {name: data[:, index] for index, name in enumerate(names)}


# sweep-to-table arithmetic

def derivative(y, x):
    """Central difference, one-sided at the ends."""
    return np.gradient(np.asarray(y, float), np.asarray(x, float))


def gm_over_id(current, vgs):
    current = np.abs(np.asarray(current, float))
    return derivative(current, vgs) / current


def output_conductance(current_low, current_high, vds_step):
    """gds from two sweeps taken vds_step apart."""
    return (np.abs(current_high) - np.abs(current_low)) / vds_step


def charge_delay(capacitance, swing, current):
    """Time for a current to move a capacitance through a voltage swing."""
    return capacitance * swing / np.abs(current)


def threshold_at_current(current, vgs, level):
    """Gate voltage at which the drain current crosses a constant-current level."""
    current = np.abs(np.asarray(current, float))
    above = np.nonzero(current >= level)[0]
    if above.size == 0 or above[0] == 0:
        raise ValueError("the current level is outside the sweep")
    index = above[0]
    fraction = (np.log(level) - np.log(current[index - 1])) / (np.log(current[index]) - np.log(current[index - 1]))
    return vgs[index - 1] + fraction * (vgs[index] - vgs[index - 1])


# kit simulations

def header(device, corner, temp):
    return (f"* {device.model} at {corner}\n"
            f".lib {model_dir()}/{device.library} mos_{corner}\n"
            f".temp {temp}\n")


def sweep_device(name, device, folder):
    sign = 1.0 if device.polarity == "n" else -1.0
    lines = [header(device, TABLE_CORNER, TABLE_TEMP), "Vg g 0 0", f"Vd d 0 {sign * TABLE_VDD / 2}"]
    saves = []
    for index, length in enumerate(device.lengths):
        lines.append(f"Vm{index} d d{index} 0")
        lines.append(f"Xm{index} d{index} g 0 0 {device.model} w={WIDTH}u l={length}u")
        saves.append(f"i(vm{index})")
        saves.append(f"@n.xm{index}.n{device.model}[cgg]")
    vectors = " ".join(saves)
    stop = sign * (TABLE_VDD + 0.12)
    lines += [
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
        f"save {vectors}",
    ]
    for label, vds in (("low", TABLE_VDD / 2 - VDS_STEP / 2), ("mid", TABLE_VDD / 2),
                       ("high", TABLE_VDD / 2 + VDS_STEP / 2)):
        lines += [f"alter Vd dc={sign * vds}", f"dc Vg 0 {stop} {sign * VGS_STEP}",
                  f"wrdata {label}.dat {vectors}"]
    lines += [".endc", ".end"]
    run_ngspice("\n".join(lines) + "\n", folder)
    return {label: read_table(os.path.join(folder, f"{label}.dat")) for label in ("low", "mid", "high")}


def build_gmid_table(name, device, sweeps):
    rows = []
    vgs_name = next(iter(sweeps["mid"]))
    vgs = np.abs(sweeps["mid"][vgs_name])
    for index, length in enumerate(device.lengths):
        current = np.abs(sweeps["mid"][f"i(vm{index})"])
        capacitance = np.abs(sweeps["mid"][f"@n.xm{index}.n{device.model}[cgg]"])
        gds = output_conductance(sweeps["low"][f"i(vm{index})"], sweeps["high"][f"i(vm{index})"], VDS_STEP)
        gm = derivative(current, vgs)
        load = float(np.interp(TABLE_VDD, vgs, capacitance))
        for point in range(vgs.size):
            if vgs[point] <= 0:
                continue
            rows.append({
                "l_um": length,
                "vgs_v": round(float(vgs[point]), 4),
                "id_per_w_a_um": current[point] / WIDTH,
                "gm_id_per_v": gm[point] / current[point],
                "gm_gds": gm[point] / gds[point] if gds[point] > 0 else float("inf"),
                "cgg_per_w_f_um": capacitance[point] / WIDTH,
                "ft_hz": gm[point] / (2 * np.pi * capacitance[point]),
                "fo1_delay_s": float(charge_delay(load, TABLE_VDD / 2, current[point])),
            })
    return rows


def sweep_leakage(folder):
    device = DEVICES["lv_nmos"]
    lines = [header(device, LEAK_CORNER, LEAK_TEMP), f"Vd d 0 {LEAK_VDS}", "Vgon gon 0 0"]
    saves = []
    for index, length in enumerate(LEAK_LENGTHS):
        lines.append(f"Vm{index} d d{index} 0")
        lines.append(f"Xoff{index} d{index} 0 0 0 {device.model} w={WIDTH}u l={length}u")
        lines.append(f"Vgate{index} gon g{index} 0")
        lines.append(f"Xon{index} 0 g{index} 0 0 {device.model} w={WIDTH}u l={length}u")
        saves += [f"i(vm{index})", f"i(vgate{index})"]
    vectors = " ".join(saves)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              f"save {vectors}", f"dc Vgon {LEAK_VDS} {LEAK_VDS} 0.1", f"wrdata leak.dat {vectors}",
              ".endc", ".end"]
    run_ngspice("\n".join(lines) + "\n", folder)
    table = read_table(os.path.join(folder, "leak.dat"))
    rows = []
    for index, length in enumerate(LEAK_LENGTHS):
        rows.append({
            "l_um": length,
            "ioff_per_w_a_um": abs(float(table[f"i(vm{index})"][0])) / WIDTH,
            "igate_on_per_w_a_um": abs(float(table[f"i(vgate{index})"][0])) / WIDTH,
        })
    return rows


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def main():
    os.makedirs(OUTPUT, exist_ok=True)

    # tabulate each device at the typical corner
    for name, device in DEVICES.items():
        print(f"tables: sweeping {name} at {TABLE_CORNER}, {TABLE_TEMP} C, Vds = {TABLE_VDD / 2:.2f} V")
        with tempfile.TemporaryDirectory() as folder:
            rows = build_gmid_table(name, device, sweep_device(name, device, folder))
        write_csv(os.path.join(OUTPUT, f"gmid_{name}.csv"), rows)
        for length in device.lengths:
            subset = [row for row in rows if row["l_um"] == length]
            vgs = np.array([row["vgs_v"] for row in subset])
            current = np.array([row["id_per_w_a_um"] for row in subset])
            on = float(np.interp(TABLE_VDD, vgs, current))
            vth = threshold_at_current(current, vgs, 1e-7 / length)
            at_vdd = min(subset, key=lambda row: abs(row["vgs_v"] - TABLE_VDD))
            print(f"  L = {length:4.2f} um: Vth(100 nA*W/L) = {vth:.3f} V, Ion = {on * 1e6:6.1f} uA/um, "
                  f"gm/gds = {at_vdd['gm_gds']:5.1f}, FO1 delay = {at_vdd['fo1_delay_s'] * 1e12:5.2f} ps")

    # sweep lv NMOS off current against length
    print(f"tables: lv_nmos off current at {LEAK_CORNER}, {LEAK_TEMP} C, Vds = {LEAK_VDS} V, Vgs = 0")
    with tempfile.TemporaryDirectory() as folder:
        rows = sweep_leakage(folder)
    write_csv(os.path.join(OUTPUT, "leak_lv_nmos.csv"), rows)
    for row in rows:
        print(f"  L = {row['l_um']:5.2f} um: Ioff = {row['ioff_per_w_a_um'] * 1e9:7.3f} nA/um, "
              f"Igate(on) = {row['igate_on_per_w_a_um'] * 1e12:7.3f} pA/um")
    best = min(rows, key=lambda row: row["ioff_per_w_a_um"])
    print(f"tables: lowest off current at L = {best['l_um']} um, {best['ioff_per_w_a_um'] * 1e9:.3f} nA/um")
    print(f"tables: written to {os.path.relpath(OUTPUT, ROOT)}/")
    return 0


if __name__ == "__main__":
    sys.exit(main())

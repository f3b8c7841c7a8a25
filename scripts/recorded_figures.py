#!/usr/bin/env python3
"""Figures of the recorded reset-dwell and supply-order runs."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import macro_sequence as seq  # noqa: E402
from macro_check import CheckError, crossing, dout_word, load_waves, value_at  # noqa: E402

# reads of benches/recorded/reset_dwell.sp: (clock edge ns, word, expected)
READS = [(50.0, 0x0, seq.PATTERN), (5340.0, 0x0, seq.PATTERN),
         (5360.0, 0xA, seq.INVERSE), (5380.0, 0x5, seq.PATTERN)]
FIRST_READS = (50.0, 5340.0)
RESET_WINDOW_NS = (200.0, 5200.0)
WAKE_RET_FALL_NS = (11.0, 5301.0)
HEADER_ON_BELOW_VDD = 0.3
# The uic start leaves the gate drivers' inner nodes at 0 V, which pulls ha_n
# down for a few ps, so the overlap of the reset run is counted after 1 ns.
SETTLED_NS = 1.0


def both_headers_on(waves, start_ns=0.0, stop_ns=None):
    """Total time and first instant with ha_n and hr_n both below vdd - 0.3 V."""
    time = waves["time"]
    stop_ns = time[-1] if stop_ns is None else stop_ns
    inside = (time >= start_ns) & (time <= stop_ns)
    limit = waves["v(vdd)"] - HEADER_ON_BELOW_VDD
    both = inside & (waves["v(xdut.ha_n)"] < limit) & (waves["v(xdut.hr_n)"] < limit)
    widths = np.diff(time, append=time[-1])
    first = float(time[both][0]) if both.any() else None
    return float(widths[both].sum()), first


def read_cells(path):
    """Rows of cells.txt: 'vdda TIME VOLTS' and 'cell TIME BIT WORD VOLTS', nothing else."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] == "check":
            continue
        if {"vdda": 3, "cell": 5}.get(fields[0]) != len(fields):
            raise CheckError(f"{path}:{number}: unreadable row {line!r}")
        rows.append(fields)
    if not rows:
        raise CheckError(f"{path}: no cell rows")
    return rows


def cell_errors(rows):
    """Cell nodes against the initial pattern at each check time; every cell once a time."""
    words = seq.initial_words()
    try:
        vdda = {row[1]: float(row[2]) for row in rows if row[0] == "vdda"}
    except ValueError as error:
        raise CheckError(f"vdda at a cell check was not measured ({error})") from error
    errors = {moment: 0 for moment in vdda}
    seen = set()
    for row in rows:
        if row[0] != "cell":
            continue
        try:
            moment, bit, word, volts = row[1], int(row[2]), int(row[3]), float(row[4])
        except ValueError as error:
            raise CheckError(f"unreadable cell row {row} ({error})") from error
        if moment not in vdda or (moment, bit, word) in seen:
            raise CheckError(f"cell bit {bit} word {word} at {moment} is unexpected or repeated")
        seen.add((moment, bit, word))
        expected = (words[word] >> bit) & 1
        errors[moment] += (1 if volts > vdda[moment] / 2 else 0) != expected
    wanted = {(moment, bit, word) for moment in vdda
              for bit in range(seq.BITS) for word in range(seq.WORDS)}
    if seen != wanted:
        raise CheckError(f"{len(wanted - seen)} cells missing from the check")
    return errors, vdda


def reset_figures(folder):
    waves = load_waves(folder / "waves.txt")
    vdd = value_at(waves, "v(vdd)", 1.0)
    if waves["time"][-1] < READS[-1][0] + seq.PERIOD_NS - 0.1:
        raise CheckError(f"run stopped at {waves['time'][-1]:.1f} ns")
    print(f"# vdd {vdd:.3f} V, {len(waves['time'])} time points")

    read_errors = 0
    for edge, word, expected in READS:
        if edge in FIRST_READS:
            idle = dout_word(waves, edge - 0.5, vdd)
            read_errors += bin(idle).count("1")
            print(f"# dout before the read at {edge:.0f} ns: {idle:04x} (expected 0000)")
        seen = dout_word(waves, edge + seq.PERIOD_NS - 0.5, vdd)
        wrong = bin(seen ^ expected).count("1")
        read_errors += wrong
        print(f"# read at {edge:.0f} ns word {word:x}: {seen:04x} expected {expected:04x}")

    errors, vdda = cell_errors(read_cells(folder / "cells.txt"))
    for moment, count in errors.items():
        print(f"# cells at {moment}: {count} wrong, vdda {vdda[moment]:.3f} V")

    time = waves["time"]
    window = (time >= RESET_WINDOW_NS[0]) & (time <= RESET_WINDOW_NS[1])
    overlap_ns, overlap_at = both_headers_on(waves, SETTLED_NS)
    start_ns, _ = both_headers_on(waves, 0.0, SETTLED_NS)
    print(f"# headers both on for {start_ns * 1e3:.1f} ps of the uic start")
    print(f"read_errors = {read_errors}")
    print(f"cell_errors = {sum(errors.values())}")
    print(f"vdda_min_reset_v = {waves['v(xdut.vdda)'][window].min():.4f}")
    print(f"vdda_max_reset_v = {waves['v(xdut.vdda)'][window].max():.4f}")
    print(f"ha_n_min_reset_v = {waves['v(xdut.ha_n)'][window].min():.4f}")
    print(f"hr_n_max_reset_v = {waves['v(xdut.hr_n)'][window].max():.4f}")
    print(f"headers_both_on_ns = {overlap_ns:.3f}"
          + (f" (first at {overlap_at:.2f} ns)" if overlap_at is not None else ""))

    for (edge, _, expected), ret_at in zip([r for r in READS if r[0] in FIRST_READS], WAKE_RET_FALL_NS):
        ret_fall = crossing(waves, "v(ret)", vdd / 2, ret_at - 1.0, rising=False)
        edge_at = crossing(waves, "v(clk)", vdd / 2, edge - 1.0, rising=True)
        settled = [crossing(waves, f"v(dout{bit})", vdd / 2, edge_at, rising=True)
                   for bit in range(seq.BITS) if (expected >> bit) & 1]
        if ret_fall is None or None in settled or max(settled) > edge + seq.PERIOD_NS:
            print(f"wake_ns_{ret_at:.0f} = failed")
            continue
        print(f"wake_ns_{ret_at:.0f} = {max(settled) - ret_fall:.3f}")


def ramp_start(waves, name):
    """Last time point at which the source is still at 0 V."""
    rising = np.argmax(waves[name] > 1e-6)
    return float(waves["time"][max(rising - 1, 0)])


def retention_state_at(waves, after_ns):
    """First time after after_ns with sleep high, hr_n low and the other gates at vdd."""
    vdd = waves["v(vdd)"]
    margin = 0.1 * vdd
    held = ((waves["time"] > after_ns) & (vdd > 0.2)
            & (waves["v(xdut.xctrl.sleep)"] > vdd - margin) & (waves["v(xdut.hr_n)"] < margin))
    for name in ("v(xdut.ha_n)", "v(xdut.hp_n)", "v(xdut.hp2_n)"):
        held &= waves[name] > vdd - margin
    if not held.any():
        return None, None
    index = int(np.argmax(held))
    return float(waves["time"][index]), float(vdd[index])


def supply_figures(folder):
    waves = load_waves(folder / "waves.txt")
    time = waves["time"]
    vdd_start = ramp_start(waves, "v(vdd_source)")
    vret_start = ramp_start(waves, "v(vret_source)")
    current = -waves["i(vret)"] * 1e6
    print(f"# vdd ramp from {vdd_start:.0f} ns, vret ramp from {vret_start:.0f} ns, "
          f"{len(time)} time points")

    # vdd source held at 0 V
    low = time <= vdd_start
    if vret_start < vdd_start:
        settled = low & (time > vdd_start - 210.0) & (time < vdd_start - 10.0)
        lift = waves["v(vdd)"][low]
        peak = int(np.argmax(current[low]))
        print(f"ivret_peak_vdd_off_ua = {current[low][peak]:.2f} at {time[low][peak]:.0f} ns")
        print(f"ivret_mean_vdd_off_ua = {current[settled].mean():.2f}")
        print(f"vdd_lift_max_mv = {lift.max() * 1e3:.2f} at {time[low][np.argmax(lift)]:.0f} ns")
        print(f"vdd_lift_mean_mv = {waves['v(vdd)'][settled].mean() * 1e3:.2f}")
        print(f"vdda_mean_vdd_off_v = {waves['v(xdut.vdda)'][settled].mean():.4f}")
        gates = " ".join(f"{waves[name][settled].max():.3f}" for name in
                         ("v(xdut.ha_n)", "v(xdut.hr_n)", "v(xdut.hp_n)", "v(xdut.hp2_n)"))
        print(f"# highest ha_n hr_n hp_n hp2_n while vdd is off: {gates}")

    # both supplies ramped
    late = time > max(vdd_start, vret_start)
    overlap_ns, overlap_at = both_headers_on(waves, max(vdd_start, vret_start))
    peak = int(np.argmax(current[late]))
    print(f"ivret_peak_after_ramp_ua = {current[late][peak]:.2f} at {time[late][peak]:.0f} ns")
    print(f"ivret_peak_reverse_ua = {-current.min():.2f}")
    print(f"ivret_end_ua = {current[-1]:.4f}")
    print(f"headers_both_on_ns = {overlap_ns:.3f}"
          + (f" (first at {overlap_at:.2f} ns)" if overlap_at is not None else ""))
    resolved_at, resolved_vdd = retention_state_at(waves, vdd_start)
    if resolved_at is None:
        print("retention_state_at_ns = never")
    else:
        print(f"retention_state_at_ns = {resolved_at:.1f} (vdd {resolved_vdd:.3f} V)")

    print("# time_ns vdd vdda vddp sleep ha_n hr_n hp_n hp2_n ivret_ua")
    later = max(vdd_start, vret_start)
    moments = [later - 1.0, later + 25.0, later + 50.0, later + 75.0, later + 100.0,
               later + 200.0, 1490.0, time[-1] - 1.0]
    names = ["v(vdd)", "v(xdut.vdda)", "v(xdut.vddp)", "v(xdut.xctrl.sleep)",
             "v(xdut.ha_n)", "v(xdut.hr_n)", "v(xdut.hp_n)", "v(xdut.hp2_n)"]
    for moment in moments:
        levels = " ".join(f"{value_at(waves, name, moment):.3f}" for name in names)
        print(f"# {moment:.0f} {levels} {np.interp(moment, time, current):.1f}")


def main():
    if len(sys.argv) != 3 or sys.argv[1] not in ("reset", "supply"):
        print("usage: recorded_figures.py reset|supply FOLDER", file=sys.stderr)
        return 2
    folder = Path(sys.argv[2])
    print(f"recorded_figures: {sys.argv[1]} run in {folder}")
    try:
        if sys.argv[1] == "reset":
            reset_figures(folder)
        else:
            supply_figures(folder)
    except CheckError as error:
        print(f"recorded_figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

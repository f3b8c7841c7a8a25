#!/usr/bin/env python3
"""Macro bench figures from the waveforms that benches/macro.sp writes."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import macro_sequence  # noqa: E402

seq = macro_sequence.MACRO

SAMPLE_BEFORE_EDGE_NS = 0.5
Q_VALID_AFTER_SE_NS = 0.5


class CheckError(Exception):
    """The run's output cannot be judged."""


def load_waves(path):
    """Read wrdata output with a header of vector names and one time column."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: missing")
    with path.open() as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise CheckError(f"{path}: no header of vector names")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise CheckError(f"{path}: unreadable row ({error})") from error
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise CheckError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                         f"header names {len(header)}")
    waves = {name: data[:, i] for i, name in enumerate(header)}
    waves["time"] = waves["time"] * 1e9
    return waves


def read_rows(path, widths):
    """Rows that the deck echoed: a known first field, a fixed width, numbers after it."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] == "check":
            continue
        if widths.get(fields[0]) != len(fields):
            raise CheckError(f"{path}:{number}: unreadable row {line!r}")
        try:
            [int(field) for field in fields[1:-1]]
            float(fields[-1])
        except ValueError as error:
            raise CheckError(f"{path}:{number}: {error}") from error
        rows.append(fields)
    if not rows:
        raise CheckError(f"{path}: empty")
    return rows


def column(waves, name):
    if name not in waves:
        raise CheckError(f"waveform {name} was not written")
    return waves[name]


def value_at(waves, name, t_ns):
    time = waves["time"]
    if t_ns < time[0] or t_ns > time[-1]:
        raise CheckError(f"{name} asked at {t_ns:.2f} ns, outside the run")
    return float(np.interp(t_ns, time, column(waves, name)))


def crossing(waves, name, level, after_ns, rising=None):
    """First time after after_ns that the signal crosses level, or None."""
    time = waves["time"]
    signal = column(waves, name) - level
    start = np.searchsorted(time, after_ns)
    for i in range(max(start, 1), len(time)):
        a, b = signal[i - 1], signal[i]
        up = a < 0 <= b
        down = a > 0 >= b
        if (up and rising is not False) or (down and rising is not True):
            return float(time[i - 1] + (time[i] - time[i - 1]) * (-a) / (b - a))
    return None


def dout_word(waves, t_ns, vdd):
    word = 0
    for bit in range(seq.BITS):
        if value_at(waves, f"v(dout{bit})", t_ns) > vdd / 2:
            word |= 1 << bit
    return word


def bit_errors(seen, expected):
    return bin((seen ^ expected) & seq.MASK).count("1")


def clock_rise(waves, edge_ns, vdd):
    t = crossing(waves, "v(clk)", vdd / 2, edge_ns - 1.0, rising=True)
    if t is None or t > edge_ns + 1.0:
        raise CheckError(f"no clock edge near {edge_ns:.1f} ns")
    return t


def read_checks(waves, vdd):
    """Bit errors of every read and of dout while it must be 0, and the access times."""
    times = seq.edge_times()
    reads = seq.expected_reads()
    wakes = seq.wake_edges()
    first_reads = {first for _, first, _ in wakes}
    errors = 0
    missing = 0
    access = []
    previous = 0
    report = [f"write E{index} word {command['addr']:x}: {command['data']:04x}"
              + ("" if seq.accepted(index) else " (sampled with ret = 1, must be ignored)")
              for index, command in enumerate(seq.COMMANDS) if command.get("op") == "write"]
    for index, address, expected in reads:
        if index in first_reads:
            previous = 0
            idle = dout_word(waves, times[index] - SAMPLE_BEFORE_EDGE_NS, vdd)
            errors += bin(idle).count("1")
            report.append(f"dout before first read at E{index}: {idle:04x} (expected 0000)")
        end = times[index + 1] if index + 1 < len(times) else seq.stop_time()
        seen = dout_word(waves, end - SAMPLE_BEFORE_EDGE_NS, vdd)
        wrong = bit_errors(seen, expected)
        errors += wrong
        report.append(f"read E{index} word {address:x}: {seen:04x} expected {expected:04x}"
                      f" ({wrong} bits wrong)")
        edge = clock_rise(waves, times[index], vdd)
        for bit in range(seq.BITS):
            new = (expected >> bit) & 1
            if new == (previous >> bit) & 1 or new != (seen >> bit) & 1:
                continue
            t = crossing(waves, f"v(dout{bit})", vdd / 2, edge, rising=bool(new))
            if t is None or t > end:
                missing += 1
                report.append(f"read E{index} dout{bit}: no {'rising' if new else 'falling'} edge"
                              " inside the cycle")
                continue
            access.append((t - edge, index, bit, t))
        previous = seen
    return errors, missing, access, report


def cell_checks(rows):
    """Bit errors of the array against the expected contents before each first read."""
    vdda = {int(r[1]): float(r[2]) for r in rows if r[0] == "vdda"}
    errors = 0
    seen_cells = set()
    for row in rows:
        if row[0] != "cell":
            continue
        edge, bit, word, volts = int(row[1]), int(row[2]), int(row[3]), float(row[4])
        if edge not in vdda:
            raise CheckError(f"no vdda level for the cell check at E{edge}")
        if (edge, bit, word) in seen_cells:
            raise CheckError(f"cell bit {bit} word {word} at E{edge} is listed twice")
        seen_cells.add((edge, bit, word))
        expected = (seq.words_before(edge)[word] >> bit) & 1
        seen = 1 if volts > vdda[edge] / 2 else 0
        errors += seen != expected
    wanted = {(edge, bit, word) for edge, _ in seq.cell_check_times()
              for bit in range(seq.BITS) for word in range(seq.WORDS)}
    if seen_cells != wanted:
        raise CheckError(f"{len(wanted - seen_cells)} cells missing, "
                         f"{len(seen_cells - wanted)} unexpected")
    return errors


def wake_times(waves, access, vdd):
    """Each wake: ret falling to the last dout bit of the first read settling."""
    times = seq.edge_times()
    reads = {index: expected for index, _, expected in seq.expected_reads()}
    result = []
    for wake_edge, first, _ in seq.wake_edges():
        ret_fall = crossing(waves, "v(ret)", vdd / 2, times[wake_edge - 1], rising=False)
        if ret_fall is None or ret_fall > times[wake_edge]:
            raise CheckError(f"ret does not fall before E{wake_edge}")
        settled = [entry[3] for entry in access if entry[1] == first]
        if len(settled) != bin(reads[first]).count("1"):
            raise CheckError(f"first read after the wake at E{wake_edge} left bits unsettled")
        done = max(settled) if settled else clock_rise(waves, times[first], vdd)
        result.append(done - ret_fall)
    return result


def mean_over(waves, values, start_ns, stop_ns):
    time = waves["time"]
    inside = (time >= start_ns) & (time <= stop_ns)
    if inside.sum() < 2:
        raise CheckError(f"no samples between {start_ns} and {stop_ns} ns")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def power_figures(waves, vdd, vret):
    start, stop = seq.active_window()
    current_vdd = -column(waves, "i(vdd)")
    current_vret = -column(waves, "i(vret)")
    ivdd = mean_over(waves, current_vdd, start, stop)
    ivret = mean_over(waves, current_vret, start, stop)
    first, last = seq.read_window()
    read_power = (vdd * mean_over(waves, current_vdd, first, last)
                  + vret * mean_over(waves, current_vret, first, last))
    return {"active_mw": (vdd * ivdd + vret * ivret) * 1e3,
            "ivdd_active_ua": ivdd * 1e6,
            "ivret_active_ua": ivret * 1e6,
            "read_pj": read_power * seq.PERIOD_NS * 1e-9 * 1e12}


def rail_figures(waves, vdd):
    """vddp in the sense window of every read, vddp at the next edge, bit-0 differential at
    se, and the read word line's rise after the clock edge and its fall after se."""
    times = seq.edge_times()
    lowest = None
    deficit = 0.0
    differential, word_line, after_se = [], [], []
    time = waves["time"]
    for index, address, expected in seq.expected_reads():
        edge = times[index]
        wl_on = crossing(waves, "v(xdut.wl_en)", vdd / 2, edge, rising=True)
        se_on = crossing(waves, "v(xdut.se)", vdd / 2, edge, rising=True)
        late = edge + seq.PERIOD_NS
        if wl_on is None or se_on is None or wl_on > late or se_on > late:
            raise CheckError(f"no word-line enable or sense enable after E{index}")
        window = (time >= wl_on) & (time <= se_on + Q_VALID_AFTER_SE_NS)
        if not window.any():
            raise CheckError(f"no samples in the sense window after E{index}")
        low = float(column(waves, "v(xdut.vddp)")[window].min())
        lowest = low if lowest is None else min(lowest, low)
        if index + 1 < len(times):
            deficit = max(deficit, vdd - value_at(waves, "v(xdut.vddp)", times[index + 1]))
        split = value_at(waves, "v(xdut.xcol0.bl)", se_on) - value_at(waves, "v(xdut.xcol0.blb)", se_on)
        sign = 1 if expected & 1 else -1
        differential.append(sign * split * 1e3)

        # time the read's word line from the clock edge and its fall from se
        line = f"v(xdut.wl{address})"
        wl_on = crossing(waves, line, vdd / 2, edge, rising=True)
        wl_off = crossing(waves, line, vdd / 2, se_on, rising=False)
        if wl_on is None or wl_off is None or wl_off > late:
            raise CheckError(f"no rise and fall of {line} after E{index}")
        word_line.append(wl_on - clock_rise(waves, edge, vdd))
        after_se.append(wl_off - se_on)
    return {"vddp_sense_min_v": lowest,
            "vddp_droop_pct": (vdd - lowest) / vdd * 100,
            "vddp_edge_deficit_mv": deficit * 1e3,
            "bl_diff_mv": min(differential),
            "clk_to_wl_ns": max(word_line),
            "wl_after_se_ns": max(after_se)}


def energy_figures(path):
    """Energy a cycle of each block's supply, in pJ, averaged over the cycles of each kind."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: missing")
    sums, cycles = {}, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if fields == ["kind", "cycles", "block", "joules"]:
            continue
        try:
            kind, count, block, joules = fields
            if kind not in ("read", "write", "idle"):
                raise ValueError(f"unknown cycle {kind}")
            key = (kind, block)
            sums[key] = sums.get(key, 0.0) + float(joules)
            cycles[key] = cycles.get(key, 0) + int(count)
        except ValueError as error:
            raise CheckError(f"{path}:{number}: unreadable row {line!r} ({error})") from error
    if not sums:
        raise CheckError(f"{path}: no energy rows")
    return {f"energy_{kind}_{block}_pj": sums[(kind, block)] / cycles[(kind, block)] * 1e12
            for kind, block in sums}


def read_supplies(path):
    levels = {name: float(value) for name, value in read_rows(path, {"vdd": 2, "vret": 2})}
    if "vdd" not in levels or "vret" not in levels:
        raise CheckError(f"{path}: vdd or vret missing")
    return levels["vdd"], levels["vret"]


def figures(folder):
    folder = Path(folder)
    vdd, vret = read_supplies(folder / "supplies.txt")
    waves = load_waves(folder / "waves.txt")
    if waves["time"][-1] < seq.stop_time() - 0.01:
        raise CheckError(f"run stopped at {waves['time'][-1]:.2f} ns of {seq.stop_time():.1f}")
    read_errors, missing_edges, access, report = read_checks(waves, vdd)
    cell_errors = cell_checks(read_rows(folder / "cells.txt", {"cell": 5, "vdda": 3}))
    # A dout bit that reaches its value without an edge inside its cycle moved
    # before the clock edge or never moved, so it counts as a wrong bit.
    result = {"errors": read_errors + cell_errors + missing_edges, "read_errors": read_errors,
              "cell_errors": cell_errors, "missing_edges": missing_edges}
    if result["errors"] == 0:
        result["read_access_ns"] = max(entry[0] for entry in access)
        if seq.timed_wake:
            result["wake_ns"] = max(wake_times(waves, access, vdd))
    result.update(power_figures(waves, vdd, vret))
    result.update(rail_figures(waves, vdd))
    if seq.idle_windows():
        result.update(energy_figures(folder / "energy.txt"))
    return result, report


def main():
    global seq
    name = sys.argv[1] if len(sys.argv) > 1 else "macro"
    if name not in macro_sequence.SEQUENCES or len(sys.argv) > 2:
        print(f"macro_check: usage: macro_check.py [{'|'.join(macro_sequence.SEQUENCES)}]",
              file=sys.stderr)
        return 2
    seq = macro_sequence.SEQUENCES[name]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("macro_check: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        result, report = figures(folder)
    except CheckError as error:
        print(f"macro_check: {error}", file=sys.stderr)
        return 1
    for line in report:
        print(f"# {line}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Static noise margin from a bitcell butterfly"""

import math
import os
import sys

import numpy as np

CURVE_FILES = ("butterfly_q.dat", "butterfly_qb.dat")
GRID_POINTS = 4001


class ButterflyError(Exception):
    pass


def check_header(path, names):
    """Refuse a header whose columns are not the sweep, q and qb in that order."""
    if len(names) < 3 or not names[1].endswith("q)") or not names[2].endswith("qb)"):
        raise ButterflyError(f"{path}: columns {' '.join(names)} are not sweep, q, qb")


def read_curve(path):
    """Return the q and qb columns of one curve file written by wrdata."""
    if not os.path.isfile(path):
        raise ButterflyError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                if number == 1:
                    check_header(path, fields)
                    continue
                raise ButterflyError(f"{path}:{number}: not a number row: {line.strip()!r}")
            if len(values) < 3:
                raise ButterflyError(f"{path}:{number}: expected sweep, q and qb columns")
            rows.append(values[:3])
    if len(rows) < 10:
        raise ButterflyError(f"{path}: {len(rows)} points, too few for a curve")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ButterflyError(f"{path}: non-finite values")
    return table[:, 1], table[:, 2]


def rotate(x, y):
    """Turn a curve into the frame whose v axis lies along the (1, 1) diagonal."""
    return increasing((x - y) / math.sqrt(2.0), (x + y) / math.sqrt(2.0))


def increasing(x, y):
    """Sort a curve by x and drop repeated x values."""
    order = np.argsort(x, kind="stable")
    x, y = x[order], y[order]
    keep = np.concatenate(([True], np.diff(x) > 0))
    return x[keep], y[keep]


def loop_gain(q_forced, qb_forced, x, y):
    """Product of both inverter slopes at the crossing (x, y)."""
    q_a, qb_a = increasing(*q_forced)
    qb_b, q_b = increasing(*qb_forced)
    slope_a = np.gradient(qb_a, q_a)
    slope_b = np.gradient(q_b, qb_b)
    return float(np.interp(x, q_a, slope_a) * np.interp(y, qb_b, slope_b))


def lobe_squares(q_forced, qb_forced):
    """Largest square of each lobe as (side, q, qb) of its low corner, or [] for one lobe.

    q_forced holds (q, qb) with q swept and qb read; qb_forced holds (qb, q)
    with qb swept and q read.
    """
    q_a, qb_a = q_forced
    qb_b, q_b = qb_forced
    u_a, v_a = rotate(q_a, qb_a)
    u_b, v_b = rotate(q_b, qb_b)

    # sample both curves on their common u range
    low, high = max(u_a[0], u_b[0]), min(u_a[-1], u_b[-1])
    if high - low <= 0:
        raise ButterflyError("the two curves do not overlap")
    u = np.linspace(low, high, GRID_POINTS)
    upper = np.interp(u, u_a, v_a)
    lower = np.interp(u, u_b, v_b)
    gap = upper - lower

    # find the crossings and keep the metastable one
    # A crossing can fall exactly on a grid point, so zero samples are skipped and the
    # crossing is placed between the nonzero samples on either side.
    nonzero = np.nonzero(gap != 0)[0]
    flips = np.nonzero(np.sign(gap[nonzero[:-1]]) != np.sign(gap[nonzero[1:]]))[0]
    best = None
    for before, after in zip(nonzero[flips], nonzero[flips + 1]):
        fraction = gap[before] / (gap[before] - gap[after])
        u_cross = u[before] + fraction * (u[after] - u[before])
        v_cross = float(np.interp(u_cross, u_a, v_a))
        x = (v_cross + u_cross) / math.sqrt(2.0)
        y = (v_cross - u_cross) / math.sqrt(2.0)
        gain = loop_gain(q_forced, qb_forced, x, y)
        if gain > 1.0 and (best is None or gain > best[1]):
            best = (before, gain)
    if best is None:
        return []

    # measure the lobe on each side of the metastable point
    # Each side runs to the end of the curves. With a weak pull-up the two curves can
    # lie within microvolts of each other near the metastable point and cross there
    # several times, and a side cut at the next crossing then measured a sliver.
    index = best[0]
    spans = [(0, index + 1), (index + 1, gap.size)]
    squares = []
    for start, stop in spans:
        if stop <= start:
            return []
        peak = start + int(np.argmax(np.abs(gap[start:stop])))
        v_low = min(upper[peak], lower[peak])
        squares.append((abs(gap[peak]) / math.sqrt(2.0),
                        (v_low + u[peak]) / math.sqrt(2.0),
                        (v_low - u[peak]) / math.sqrt(2.0)))
    return squares


def snm(q_forced, qb_forced):
    """Side of the largest square in the smaller lobe, in volts.

    A butterfly without a metastable crossing has a single lobe: the cell flips
    on its own, so its margin is 0 V. That is a measured result rather than a
    failed measurement, and it is returned as 0.
    """
    squares = lobe_squares(q_forced, qb_forced)
    if not squares:
        return 0.0
    return min(side for side, _, _ in squares)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("snm: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        q_forced = read_curve(os.path.join(folder, CURVE_FILES[0]))
        qb_b, q_b = read_curve(os.path.join(folder, CURVE_FILES[1]))[::-1]
        margin = snm(q_forced, (qb_b, q_b))
        squares = lobe_squares(q_forced, (qb_b, q_b))
    except ButterflyError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    # report both lobes before the figure
    if squares:
        print("snm: lobes " + " and ".join(f"{side * 1000:.1f}" for side, _, _ in squares) + " mV")
    else:
        print("snm: single-lobe butterfly, the cell does not hold its state")
    print(f"snm_mv = {margin * 1000:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

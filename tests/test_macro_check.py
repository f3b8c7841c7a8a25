"""Macro check tests"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "macro_check.py"
sys.path.insert(0, str(ROOT / "scripts"))

import macro_sequence as seq  # noqa: E402

VDD = 1.2
VRET = 0.7
IVDD = 100e-6
IVRET = 1e-6
INRUSH = 1e-3
DELAY_NS = 3.0
EDGE_NS = 0.1
STEP_NS = 0.5

WL_ON_NS = 0.5
SE_ON_NS = 1.5
PULSE_OFF_NS = 2.5
SPLIT_V = 0.100
SMALL_SPLIT_V = 0.080
SMALL_SPLIT_READ = 15
DIP_READ = 6
DIP_V = 0.060
SAG_EDGE = 7
SAG_V = 0.012

WORD_LINES = (0x0, 0x5, 0xA, 0xF)
WL_RISE_NS = 0.8
WL_FALL_NS = 2.9

VECTORS = (["v(clk)", "v(ret)", "v(ready)", "v(xdut.vddp)", "v(xdut.vdda)", "i(vdd)", "i(vret)",
            "v(xdut.wl_en)", "v(xdut.se)", "v(xdut.xcol0.bl)", "v(xdut.xcol0.blb)"]
           + [f"v(xdut.wl{word})" for word in WORD_LINES]
           + [f"v(dout{bit})" for bit in range(seq.BITS)])

# first read settles at 53 and 493 ns, ret falls at 11 and 451 ns
WAKE_NS = 42.0


def step(time, before, after):
    """PWL points of one edge centred on time"""
    return [(time - EDGE_NS / 2, before), (time + EDGE_NS / 2, after)]


def pulse(start, stop, high):
    return step(start, 0.0, high) + step(stop, high, 0.0)


def levels_to_pwl(first, events):
    """PWL points of a digital signal from (time, level) events"""
    points = [(0.0, first)]
    level = first
    for time, new in sorted(events):
        if new != level:
            points += step(time, level, new)
            level = new
    return points


def entry_edges():
    return [index for index in range(1, len(seq.COMMANDS))
            if seq.COMMANDS[index]["ret"] and not seq.COMMANDS[index - 1]["ret"]]


def ret_falls():
    return [fall for _, _, fall in seq.wake_edges()]


def accepted_edges():
    return [index for index in range(len(seq.COMMANDS)) if seq.accepted(index)]


def rail(low, high):
    """Rail at low in retention, ramping to high after each wake"""
    times = seq.edge_times()
    points = [(0.0, low)]
    for fall in ret_falls():
        points += [(fall + 1.0, low), (fall + 9.0, high)]
        entry = [times[index] for index in entry_edges() if times[index] > fall]
        if entry:
            points += [(entry[0] + 1.0, high), (entry[0] + 9.0, low)]
    return points


def dout_events(bit, delays, flips, idle_high):
    times = seq.edge_times()
    events = []
    for index, _, expected in seq.expected_reads():
        word = expected ^ flips.get(index, 0)
        delay = delays.get((index, bit), DELAY_NS)
        events.append((times[index] + delay, (word >> bit) & 1))
    for index in entry_edges():
        events.append((times[index] + 2.0, 0))
    for index, high_bit in idle_high:
        if high_bit == bit:
            events.append((times[index] - 10.0, 1))
    return events


def signals(delays=None, flips=None, idle_high=()):
    """PWL components of every saved vector, each vector being their sum"""
    delays = delays or {}
    flips = flips or {}
    times = seq.edge_times()
    reads = {index: expected for index, _, expected in seq.expected_reads()}
    waves = {}

    # build clock, ret and ready
    clock = [(0.0, 0.0)]
    for time in times:
        clock += step(time, 0.0, VDD) + step(time + seq.PERIOD_NS / 2, VDD, 0.0)
    waves["v(clk)"] = [clock]
    ret = [(times[index - 1] + seq.INPUT_AFTER_EDGE_NS, VDD * command["ret"])
           for index, command in enumerate(seq.COMMANDS) if index]
    waves["v(ret)"] = [levels_to_pwl(VDD * seq.COMMANDS[0]["ret"], ret)]
    ready = [(times[index] + 0.5, VDD) for index, _, _ in seq.wake_edges()]
    ready += [(times[index] + 0.5, 0.0) for index in entry_edges()]
    waves["v(ready)"] = [levels_to_pwl(0.0, ready)]

    # build rails with a known dip in one sense window and a sag across one edge
    dip_start = times[DIP_READ] + WL_ON_NS + 0.2
    dip = [(dip_start, 0.0), (dip_start + 0.5, -DIP_V), (dip_start + 1.0, 0.0)]
    sag = [(times[SAG_EDGE] - 1.5, 0.0), (times[SAG_EDGE] - 1.0, -SAG_V),
           (times[SAG_EDGE] + 1.0, -SAG_V), (times[SAG_EDGE] + 1.5, 0.0)]
    waves["v(xdut.vddp)"] = [rail(0.0, VDD), dip, sag]
    waves["v(xdut.vdda)"] = [rail(VRET, VDD)]

    # draw supply currents, with an inrush at each wake outside the active window
    inrush = [[(fall + 1.0, 0.0), (fall + 5.0, -INRUSH), (fall + 9.0, 0.0)] for fall in ret_falls()]
    waves["i(vdd)"] = [[(0.0, -IVDD)]] + inrush
    waves["i(vret)"] = [[(0.0, -IVRET)]]

    # pulse word-line and sense enables
    waves["v(xdut.wl_en)"] = [pulse(times[index] + WL_ON_NS, times[index] + PULSE_OFF_NS, VDD)
                              for index in accepted_edges()]
    waves["v(xdut.se)"] = [pulse(times[index] + SE_ON_NS, times[index] + PULSE_OFF_NS, VDD)
                           for index in reads]

    # raise the addressed word line of every access
    for word in WORD_LINES:
        waves[f"v(xdut.wl{word})"] = [[(0.0, 0.0)]] + [
            pulse(times[index] + WL_RISE_NS, times[index] + WL_FALL_NS, VDD)
            for index in accepted_edges() if seq.COMMANDS[index]["addr"] == word]

    # split the bit-0 bitlines, the low side taking the whole split at se
    bl, blb = list(waves["v(xdut.vddp)"]), list(waves["v(xdut.vddp)"])
    for index, expected in reads.items():
        split = SMALL_SPLIT_V if index == SMALL_SPLIT_READ else SPLIT_V
        edge = times[index]
        droop = [(edge + WL_ON_NS, 0.0), (edge + SE_ON_NS, -split),
                 (edge + PULSE_OFF_NS, -split), (edge + PULSE_OFF_NS + 1.0, 0.0)]
        (blb if expected & 1 else bl).append(droop)
    waves["v(xdut.xcol0.bl)"] = bl
    waves["v(xdut.xcol0.blb)"] = blb

    # switch dout a known delay after each read edge
    for bit in range(seq.BITS):
        waves[f"v(dout{bit})"] = [levels_to_pwl(0.0, [(time, VDD * level) for time, level
                                                      in dout_events(bit, delays, flips, idle_high)])]
    return waves


def write_waves(folder, waves, stop=None, drop=None):
    """Sample the components and write them as ngspice wrdata does"""
    stop = seq.stop_time() if stop is None else stop
    corners = {time for components in waves.values() for points in components for time, _ in points}
    grid = np.union1d(np.arange(0.0, stop + STEP_NS / 2, STEP_NS),
                      [time for time in corners if 0.0 <= time <= stop])
    names = [name for name in VECTORS if name != drop]
    columns = [grid * 1e-9]
    for name in names:
        total = np.zeros_like(grid)
        for points in waves[name]:
            times, levels = zip(*points)
            total += np.interp(grid, times, levels)
        columns.append(total)
    header = "".join(f" {name:<15}" for name in ["time"] + names)
    np.savetxt(folder / "waves.txt", np.column_stack(columns), fmt="% .8e", delimiter=" ",
               header=header, comments="")


def cell_rows(flips=(), drops=(), copies=()):
    rows = ["check edge bit word volts"]
    for edge, _ in seq.cell_check_times():
        words = seq.words_before(edge)
        rows.append(f"vdda {edge} {VDD}")
        for bit in range(seq.BITS):
            for word in range(seq.WORDS):
                key = (edge, bit, word)
                if key in drops:
                    continue
                level = ((words[word] >> bit) & 1) ^ (key in flips)
                row = f"cell {edge} {bit} {word} {VDD * level + 0.001:.6g}"
                rows.append(row)
                if key in copies:
                    rows.append(row)
    return rows


ENERGY_BLOCKS = {"total": 5e-12, "timing": 0.4e-12, "dout": 0.1e-12}


def energy_rows(write_scale=1.0):
    """Energy rows as the deck echoes them: read window of three cycles, four writes, one idle."""
    rows = ["kind cycles block joules"]
    for block, joules in ENERGY_BLOCKS.items():
        rows.append(f"read {seq.read_cycles()} {block} {joules * seq.read_cycles():.6e}")
    for number, _ in enumerate(seq.write_windows()):
        for block, joules in ENERGY_BLOCKS.items():
            rows.append(f"write 1 {block} {joules * write_scale * (1 + number):.6e}")
    for _ in seq.idle_windows():
        for block, joules in ENERGY_BLOCKS.items():
            rows.append(f"idle 1 {block} {joules / 10:.6e}")
    return rows


def write_run(folder, cells=None, **options):
    print(f"writing a synthetic run to {folder}")
    write_waves(folder, signals(**options))
    (folder / "cells.txt").write_text("\n".join(cells or cell_rows()) + "\n")
    (folder / "supplies.txt").write_text(f"vdd {VDD}\nvret {VRET}\n")
    (folder / "energy.txt").write_text("\n".join(energy_rows()) + "\n")


def run_check(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            values[match[1]] = float(match[2])
    return values


def assert_refused(result):
    assert result.returncode != 0
    assert not re.search(r"^errors =", result.stdout, re.MULTILINE)


def lowest_zero_bit(word):
    return next(bit for bit in range(seq.BITS) if not (word >> bit) & 1)


# Check the sequence against its own narrative
def test_sequence_reads_and_wakes():
    pattern, inverse = seq.PATTERN, seq.INVERSE
    assert [(index, address, word) for index, address, word in seq.expected_reads()] == [
        (2, 0x0, pattern), (4, 0x5, inverse), (6, 0xA, pattern), (8, 0xF, inverse),
        (10, 0xA, pattern), (14, 0x0, inverse), (15, 0xA, pattern), (16, 0x5, inverse),
        (17, 0xA, pattern)]
    assert seq.wake_edges() == [(1, 2, 11.0), (13, 14, 451.0)]
    assert seq.cell_check_times() == [(2, 49.5), (14, 489.5)]
    assert seq.edge_times()[11:13] == [230.0, 450.0]
    assert seq.active_window() == (70.0, 230.0)
    assert seq.stop_time() == 590.0
    assert seq.idle_windows() == [(570.0, 590.0)]
    assert seq.write_windows() == [(70.0, 90.0), (110.0, 130.0), (150.0, 170.0), (190.0, 210.0)]


def test_read_window_holds_reads_only():
    first, last = seq.read_window()
    reads = {index for index, _, _ in seq.expected_reads()}
    edges = [index for index, time in enumerate(seq.edge_times()) if first <= time < last]
    print(f"read window {first} to {last} ns, edges {edges}")
    assert edges and set(edges) <= reads
    assert (first, last) == (510.0, 570.0)


def test_read_energy_follows_the_read_cycles(tmp_path):
    # double the vdd current from the first read edge of the window on
    waves = signals()
    first, _ = seq.read_window()
    waves["i(vdd)"].append([(0.0, 0.0), (first - 0.05, 0.0), (first + 0.05, -IVDD)])
    write_run(tmp_path)
    write_waves(tmp_path, waves)
    values = figures(run_check(tmp_path))
    assert values["read_pj"] == pytest.approx((VDD * 2 * IVDD + VRET * IVRET) * 20e-9 * 1e12, abs=0.01)
    assert values["active_mw"] == pytest.approx(0.1207, abs=0.0005)


def test_word_line_is_timed_from_the_clock_and_from_se(tmp_path):
    write_run(tmp_path)
    values = figures(run_check(tmp_path))
    assert values["clk_to_wl_ns"] == pytest.approx(WL_RISE_NS, abs=0.01)
    assert values["wl_after_se_ns"] == pytest.approx(WL_FALL_NS - SE_ON_NS, abs=0.01)


def test_energy_is_averaged_over_the_cycles_of_each_kind(tmp_path):
    write_run(tmp_path)
    values = figures(run_check(tmp_path))
    assert values["energy_read_total_pj"] == pytest.approx(5.0)
    assert values["energy_read_timing_pj"] == pytest.approx(0.4)
    # four writes at 1, 2, 3 and 4 times the block's energy
    assert values["energy_write_total_pj"] == pytest.approx(5.0 * 2.5)
    assert values["energy_idle_dout_pj"] == pytest.approx(0.01)


def test_energy_row_of_an_unknown_cycle_is_refused(tmp_path):
    write_run(tmp_path)
    (tmp_path / "energy.txt").write_text("\n".join(energy_rows() + ["sleep 1 total 1e-12"]) + "\n")
    result = run_check(tmp_path)
    assert_refused(result)
    assert "energy.txt" in result.stderr


def test_write_with_ret_high_is_ignored():
    words = seq.words_before(14)
    print(f"word 5 before the second wake read: {words[5]:04x}")
    assert words[0x5] == seq.INVERSE
    assert words[0x0] == seq.INVERSE
    assert words[0xA] == seq.PATTERN
    assert words[0xF] == seq.INVERSE


def test_bench_matches_sequence():
    deck = (ROOT / "benches" / "macro.sp").read_text()
    stop = re.search(r"^tran \S+ ([\d.]+)n", deck, re.MULTILINE)
    assert stop and float(stop[1]) == seq.stop_time()
    for edge, time in seq.cell_check_times():
        assert f"at={time:.3f}n" in deck
        assert f'echo "vdda {edge} ' in deck
    for name in VECTORS:
        assert f" {name}" in deck.split("\nwrdata waves.txt")[1].splitlines()[0]


# Compare a correct run with known answers
def test_correct_run(tmp_path):
    write_run(tmp_path)
    values = figures(run_check(tmp_path))
    assert values["errors"] == 0
    assert values["read_errors"] == 0
    assert values["cell_errors"] == 0
    assert values["read_access_ns"] == pytest.approx(DELAY_NS, abs=0.05)
    assert values["wake_ns"] == pytest.approx(WAKE_NS, abs=0.05)
    assert values["active_mw"] == pytest.approx(0.1207, abs=0.0005)
    assert values["ivdd_active_ua"] == pytest.approx(100.0, abs=0.5)
    assert values["ivret_active_ua"] == pytest.approx(1.0, abs=0.01)
    assert values["read_pj"] == pytest.approx((VDD * IVDD + VRET * IVRET) * 20e-9 * 1e12, abs=0.005)
    assert values["vddp_sense_min_v"] == pytest.approx(VDD - DIP_V, abs=0.002)
    assert values["vddp_droop_pct"] == pytest.approx(5.0, abs=0.1)
    assert values["vddp_edge_deficit_mv"] == pytest.approx(SAG_V * 1e3, abs=0.5)
    assert values["bl_diff_mv"] == pytest.approx(SMALL_SPLIT_V * 1e3, abs=1.0)


def test_swapped_bitlines_give_negative_split(tmp_path):
    waves = signals()
    waves["v(xdut.xcol0.bl)"], waves["v(xdut.xcol0.blb)"] = (waves["v(xdut.xcol0.blb)"],
                                                              waves["v(xdut.xcol0.bl)"])
    write_run(tmp_path)
    write_waves(tmp_path, waves)
    values = figures(run_check(tmp_path))
    assert values["bl_diff_mv"] == pytest.approx(-SPLIT_V * 1e3, abs=1.0)


# Pick the slowest bit wherever it falls
@pytest.mark.parametrize("early, late", [(4.0, 4.5), (4.5, 4.0)])
def test_slowest_bit_sets_access(tmp_path, early, late):
    # bit 0 falls on the early read, bit 9 rises on the late one
    write_run(tmp_path, delays={(4, 0): early, (16, 9): late})
    values = figures(run_check(tmp_path))
    assert values["errors"] == 0
    assert values["read_access_ns"] == pytest.approx(max(early, late), abs=0.05)
    assert values["wake_ns"] == pytest.approx(WAKE_NS, abs=0.05)


@pytest.mark.parametrize("first, second", [(3.5, 4.2), (4.2, 3.5)])
def test_slower_wake_sets_wake(tmp_path, first, second):
    write_run(tmp_path, delays={(2, 0): first, (14, 2): second})
    values = figures(run_check(tmp_path))
    assert values["wake_ns"] == pytest.approx(WAKE_NS - DELAY_NS + max(first, second), abs=0.05)
    assert values["read_access_ns"] == pytest.approx(max(first, second), abs=0.05)


# Count read and cell errors
def test_wrong_dout_bit(tmp_path):
    write_run(tmp_path, flips={8: 1 << 7})
    result = run_check(tmp_path)
    values = figures(result)
    assert values["errors"] == 1
    assert values["read_errors"] == 1
    assert values["cell_errors"] == 0
    assert "read_access_ns" not in values
    assert "wake_ns" not in values
    assert values["active_mw"] == pytest.approx(0.1207, abs=0.0005)


def test_late_bit_is_an_error(tmp_path):
    # settle bit 3 after the sample point of read E4, 0.5 ns before E5
    write_run(tmp_path, delays={(4, 3): seq.PERIOD_NS - 0.2})
    values = figures(run_check(tmp_path))
    assert values["read_errors"] == 1
    assert "read_access_ns" not in values


@pytest.mark.parametrize("read, bit", [(4, 0), (16, 9)])
def test_edge_before_the_clock_is_an_error(tmp_path, read, bit):
    # dout reaches the right value 0.3 ns before its read edge, so no edge is timed
    write_run(tmp_path, delays={(read, bit): -0.3})
    values = figures(run_check(tmp_path))
    assert values["read_errors"] == 0
    assert values["missing_edges"] == 1
    assert values["errors"] == 1
    assert "read_access_ns" not in values


def test_correct_run_finds_every_edge(tmp_path):
    write_run(tmp_path)
    values = figures(run_check(tmp_path))
    assert values["missing_edges"] == 0


@pytest.mark.parametrize("edge", [edge for edge, _ in seq.cell_check_times()])
def test_wrong_cell(tmp_path, edge):
    write_run(tmp_path, cells=cell_rows(flips={(edge, 3, 0xA)}))
    values = figures(run_check(tmp_path))
    assert values["errors"] == 1
    assert values["cell_errors"] == 1
    assert values["read_errors"] == 0
    assert "read_access_ns" not in values
    assert "wake_ns" not in values


@pytest.mark.parametrize("first", [first for _, first, _ in seq.wake_edges()])
def test_dout_high_before_first_read(tmp_path, first):
    expected = dict((index, word) for index, _, word in seq.expected_reads())[first]
    bit = lowest_zero_bit(expected)
    print(f"dout{bit} high before E{first}")
    write_run(tmp_path, idle_high=[(first, bit)])
    values = figures(run_check(tmp_path))
    assert values["errors"] == 1
    assert values["read_errors"] == 1
    assert "wake_ns" not in values


# Refuse output that cannot be judged
@pytest.mark.parametrize("name", ["waves.txt", "cells.txt", "supplies.txt", "energy.txt"])
def test_missing_file(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    assert_refused(run_check(tmp_path))


@pytest.mark.parametrize("name", ["waves.txt", "cells.txt", "supplies.txt", "energy.txt"])
def test_empty_file(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).write_text("")
    assert_refused(run_check(tmp_path))


def test_waves_without_names(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "waves.txt"
    path.write_text(path.read_text().split("\n", 1)[1])
    assert_refused(run_check(tmp_path))


def test_waves_with_names_only(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "waves.txt"
    path.write_text(path.read_text().split("\n", 1)[0] + "\n")
    assert_refused(run_check(tmp_path))


@pytest.mark.parametrize("name", ["waves.txt", "cells.txt", "supplies.txt"])
def test_garbled_file(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).write_text((CASES / "macro_garbled" / name).read_text())
    assert_refused(run_check(tmp_path))


@pytest.mark.parametrize("stop", [300.0, seq.stop_time() - 1.0])
def test_run_stopped_early(tmp_path, stop):
    write_run(tmp_path)
    write_waves(tmp_path, signals(), stop=stop)
    result = run_check(tmp_path)
    assert_refused(result)
    assert "run stopped" in result.stderr


@pytest.mark.parametrize("name", ["v(clk)", "v(ret)", "v(dout15)", "i(vdd)", "i(vret)",
                                  "v(xdut.vddp)", "v(xdut.wl_en)", "v(xdut.se)",
                                  "v(xdut.xcol0.bl)", "v(xdut.xcol0.blb)", "v(xdut.wl5)"])
def test_missing_vector(tmp_path, name):
    write_run(tmp_path)
    write_waves(tmp_path, signals(), drop=name)
    result = run_check(tmp_path)
    assert_refused(result)
    assert name in result.stderr


@pytest.mark.parametrize("rows", [
    cell_rows(drops={(14, 15, 15)}),
    cell_rows(drops={(2, 0, 0)}),
    [row for row in cell_rows() if not row.startswith("vdda 14 ")],
], ids=["last_cell", "first_cell", "vdda"])
def test_cells_missing_row(tmp_path, rows):
    write_run(tmp_path, cells=rows)
    assert_refused(run_check(tmp_path))


def test_cells_repeated_row_hides_missing_row(tmp_path):
    write_run(tmp_path, cells=cell_rows(drops={(14, 15, 15)}, copies={(14, 15, 14)}))
    assert_refused(run_check(tmp_path))


def test_supply_not_a_number_is_reported(tmp_path):
    write_run(tmp_path)
    (tmp_path / "supplies.txt").write_text((CASES / "macro_not_a_number" / "supplies.txt").read_text())
    result = run_check(tmp_path)
    assert_refused(result)
    assert result.stderr.startswith("macro_check:")

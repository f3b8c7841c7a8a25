"""Own LU.b and wide-metal spacing check tests"""

import math
import os
import subprocess
import sys

import klayout.db as db
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
SCRIPT = os.path.join(ROOT, "scripts", "rule_check.py")

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)
TEXT = (63, 0)

TIE = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.2, -0.2, 1.2, 1.2))]


def write_gds(path, boxes, cell="column"):
    """Write boxes, each (layer, (left, bottom, right, top)) in um, into one cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def run_check(path, cell="column"):
    result = subprocess.run([sys.executable, SCRIPT, str(path), cell], cwd=ROOT,
                            capture_output=True, text=True)
    print(result.stderr, end="")
    return result


def figures(path, cell="column"):
    result = run_check(path, cell)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    print(values)
    return values


def nplus(left, bottom, size=1.0):
    return (ACTIV, (left, bottom, left + size, bottom + size))


def lines(layer, width, gaps, length=5.0, offsets=None):
    """Parallel vertical lines of one width, separated by the given gaps."""
    boxes = []
    left = 0.0
    offsets = offsets or [0.0] * (len(gaps) + 1)
    for index, offset in enumerate(offsets):
        boxes.append((layer, (left, offset, left + width, offset + length)))
        if index < len(gaps):
            left += width + gaps[index]
    return boxes


# LU.b: the tie is a 1 um square at the origin, so the far side of an N+
# square placed at x = gap lies exactly gap um from it.

@pytest.mark.parametrize("gap, violations", [
    (19.0, 0),
    (20.0, 0),
    (20.05, 1),
    (25.0, 1),
])
def test_lu_b_distance(tmp_path, gap, violations):
    print(f"N+ area {gap} um from the only tie")
    path = write_gds(tmp_path / "lu.gds", TIE + [nplus(gap, 0.0)])
    values = figures(path)
    assert values["lu_b_violations"] == violations
    assert values["lu_b_worst_um"] == pytest.approx(gap, abs=0.005)


# The far corner of the N+ square lies (dx, dy) from the tie's corner, which
# tests 45 and 22.5 degree directions.

@pytest.mark.parametrize("dx, dy, violations", [
    (13.0, 13.0, 0),
    (15.0, 15.0, 1),
    (18.385, 7.615, 0),
    (7.615, 18.385, 0),
    (18.570, 7.692, 1),
])
def test_lu_b_is_euclidean(tmp_path, dx, dy, violations):
    distance = math.hypot(dx, dy)
    print(f"N+ area reaching {distance:.3f} um from the tie's corner")
    path = write_gds(tmp_path / "lu.gds", TIE + [nplus(dx, dy)])
    values = figures(path)
    assert values["lu_b_violations"] == violations
    assert values["lu_b_worst_um"] == pytest.approx(distance, abs=0.005)


def test_lu_b_every_part_of_a_long_area(tmp_path):
    print("N+ strip from 1 um to 29 um off the tie")
    path = write_gds(tmp_path / "lu.gds", TIE + [(ACTIV, (2.0, 0.0, 30.0, 1.0))])
    values = figures(path)
    assert values["lu_b_violations"] == 1
    assert values["lu_b_worst_um"] == pytest.approx(29.0, abs=0.005)


@pytest.mark.parametrize("left_gap, right_gap", [(25.0, 30.0), (30.0, 25.0)])
def test_lu_b_worst_of_two(tmp_path, left_gap, right_gap):
    print(f"N+ areas {left_gap} um left and {right_gap} um right of the tie")
    boxes = TIE + [nplus(-left_gap, 0.0), nplus(right_gap, 0.0)]
    values = figures(write_gds(tmp_path / "lu.gds", boxes))
    assert values["lu_b_nplus_areas"] == 2
    assert values["lu_b_violations"] == 2
    assert values["lu_b_worst_um"] == pytest.approx(30.0, abs=0.005)


def test_lu_b_one_of_two_fails(tmp_path):
    print("N+ areas 19 um left and 21 um right of the tie")
    boxes = TIE + [nplus(-19.0, 0.0), nplus(21.0, 0.0)]
    values = figures(write_gds(tmp_path / "lu.gds", boxes))
    assert values["lu_b_violations"] == 1
    assert values["lu_b_worst_um"] == pytest.approx(21.0, abs=0.005)


def test_lu_b_nearest_tie_counts(tmp_path):
    print("N+ area 25 to 26 um from one tie and 4 to 5 um from another")
    second_tie = [(ACTIV, (31.0, 0.0, 32.0, 1.0)), (PSD, (30.8, -0.2, 32.2, 1.2))]
    values = figures(write_gds(tmp_path / "lu.gds", TIE + second_tie + [nplus(26.0, 0.0)]))
    assert values["lu_b_ties"] == 2
    assert values["lu_b_violations"] == 0
    assert values["lu_b_worst_um"] == pytest.approx(5.0, abs=0.005)


def test_lu_b_ignores_nplus_in_nwell(tmp_path):
    print("N+ area 25 um from the tie, inside NWell")
    boxes = TIE + [nplus(26.0, 0.0), (NWELL, (25.0, -1.0, 28.0, 2.0))]
    values = figures(write_gds(tmp_path / "lu.gds", boxes))
    assert values["lu_b_nplus_areas"] == 0
    assert values["lu_b_violations"] == 0


def test_lu_b_ignores_nsd_block(tmp_path):
    print("Activ 25 um from the tie under nSD:block")
    boxes = TIE + [nplus(26.0, 0.0), (NSD_BLOCK, (25.0, -1.0, 28.0, 2.0))]
    values = figures(write_gds(tmp_path / "lu.gds", boxes))
    assert values["lu_b_nplus_areas"] == 0


def test_lu_b_tie_in_nwell_does_not_count(tmp_path):
    print("P+ Activ inside NWell with an N+ area 5 um away")
    boxes = TIE + [(NWELL, (-1.0, -1.0, 2.0, 2.0)), nplus(6.0, 0.0)]
    values = figures(write_gds(tmp_path / "lu.gds", boxes))
    assert values["lu_b_ties"] == 0
    assert values["lu_b_violations"] == 1
    assert "lu_b_worst_um" not in values


def test_lu_b_tie_under_pwell_block_does_not_count(tmp_path):
    print("P+ Activ under PWell:block with an N+ area 5 um away")
    boxes = TIE + [(PWELL_BLOCK, (-1.0, -1.0, 2.0, 2.0)), nplus(6.0, 0.0)]
    values = figures(write_gds(tmp_path / "lu.gds", boxes))
    assert values["lu_b_ties"] == 0
    assert values["lu_b_violations"] == 1


@pytest.mark.parametrize("gap, violations", [(19.0, 0), (21.0, 1)])
def test_lu_b_flattens_hierarchy(tmp_path, gap, violations):
    print(f"tie in a placed subcell, N+ area {gap} um away in the top cell")
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("column")
    tap = layout.create_cell("tap")
    for layer, box in TIE:
        tap.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(db.DVector(40.0, 10.0))))
    top.shapes(layout.layer(*ACTIV)).insert(db.DBox(40.0 + gap, 10.0, 41.0 + gap, 11.0))
    path = str(tmp_path / "lu.gds")
    layout.write(path)
    values = figures(path)
    assert values["lu_b_violations"] == violations
    assert values["lu_b_worst_um"] == pytest.approx(gap, abs=0.005)


# Wide-metal spacing

@pytest.mark.parametrize("layer, width, gap, violations", [
    (METAL1, 0.5, 0.20, 1),
    (METAL1, 0.5, 0.215, 1),
    (METAL1, 0.5, 0.22, 0),
    (METAL1, 0.35, 0.20, 1),
    (METAL1, 0.30, 0.20, 0),
    (METAL1, 0.16, 0.18, 0),
    (METAL2, 0.5, 0.23, 1),
    (METAL2, 0.5, 0.24, 0),
    (METAL2, 0.35, 0.23, 0),
    (METAL2, 0.40, 0.23, 1),
    (METAL2, 0.20, 0.21, 0),
])
def test_wide_line_pair(tmp_path, layer, width, gap, violations):
    print(f"two lines on {layer}, {width} um wide, {gap} um apart, 5 um run")
    values = figures(write_gds(tmp_path / "wide.gds", lines(layer, width, [gap])))
    name = "wide_metal_metal1" if layer == METAL1 else "wide_metal_metal2"
    other = "wide_metal_metal2" if layer == METAL1 else "wide_metal_metal1"
    assert values[name] == violations
    assert values[other] == 0
    assert values["wide_metal_violations"] == violations


@pytest.mark.parametrize("layer, name", [
    (METAL2, "metal2"),
    (METAL3, "metal3"),
    (METAL4, "metal4"),
    (METAL5, "metal5"),
])
def test_each_lower_metal(tmp_path, layer, name):
    print(f"wide lines on {name} at 0.23 um, and a clean pair at 0.24 um")
    boxes = lines(layer, 0.5, [0.23]) + [(layer, (20.0, 0.0, 20.5, 5.0)), (layer, (20.74, 0.0, 21.24, 5.0))]
    values = figures(write_gds(tmp_path / "wide.gds", boxes))
    assert values[f"wide_metal_{name}"] == 1
    assert values["wide_metal_violations"] == 1
    assert values["wide_metal_shortfall_um"] == pytest.approx(0.01, abs=1e-6)


def test_pin_purpose_is_not_metal(tmp_path):
    print("wide Metal1 pin shapes 0.2 um apart")
    values = figures(write_gds(tmp_path / "wide.gds", lines(METAL1_PIN, 0.5, [0.2]) + [nplus(50.0, 50.0)]))
    assert values["wide_metal_violations"] == 0


def test_narrow_beside_wide(tmp_path):
    print("0.16 um line 0.2 um from a 0.5 um line")
    boxes = [(METAL1, (0.0, 0.0, 0.16, 5.0)), (METAL1, (0.36, 0.0, 0.86, 5.0))]
    values = figures(write_gds(tmp_path / "wide.gds", boxes))
    assert values["wide_metal_metal1"] == 1
    assert values["wide_metal_shortfall_um"] == pytest.approx(0.02, abs=1e-6)


@pytest.mark.parametrize("run, violations", [(0.5, 0), (1.0, 0), (1.05, 1), (1.5, 1), (3.0, 1)])
def test_parallel_run(tmp_path, run, violations):
    print(f"wide Metal1 lines 0.2 um apart, staggered to a {run} um run")
    boxes = lines(METAL1, 0.5, [0.2], length=5.0, offsets=[0.0, 5.0 - run])
    values = figures(write_gds(tmp_path / "wide.gds", boxes))
    assert values["wide_metal_metal1"] == violations


@pytest.mark.parametrize("layer, name", [(METAL1, "metal1"), (METAL3, "metal3")])
@pytest.mark.parametrize("block_width, run, gap, violations", [
    (12.0, 12.0, 0.5, 1),
    (12.0, 12.0, 0.6, 0),
    (10.5, 12.0, 0.5, 1),
    (10.0, 12.0, 0.5, 0),
    (12.0, 10.0, 0.5, 0),
    (12.0, 10.5, 0.5, 1),
])
def test_very_wide_line(tmp_path, layer, name, block_width, run, gap, violations):
    print(f"{name} block {block_width} um wide beside a line {gap} um away over {run} um")
    boxes = [(layer, (0.0, 0.0, block_width, 12.0)),
             (layer, (block_width + gap, 0.0, block_width + gap + 0.5, run))]
    values = figures(write_gds(tmp_path / "wide.gds", boxes))
    assert values[f"wide_metal_{name}"] == violations
    if violations:
        assert values["wide_metal_shortfall_um"] == pytest.approx(0.6 - gap, abs=1e-6)


@pytest.mark.parametrize("width, run, gap, violations", [
    (6.0, 60.0, 4.0, 1),
    (6.0, 60.0, 5.0, 0),
    (5.0, 60.0, 4.0, 0),
    (6.0, 50.0, 4.0, 0),
    (6.0, 51.0, 4.0, 1),
    (6.0, 60.0, 2.5, 1),
])
def test_topmetal2(tmp_path, width, run, gap, violations):
    print(f"TopMetal2 line {width} um wide, {gap} um from a 2 um line over {run} um")
    boxes = [(TOPMETAL2, (0.0, 0.0, width, 60.0)),
             (TOPMETAL2, (width + gap, 0.0, width + gap + 2.0, run))]
    values = figures(write_gds(tmp_path / "wide.gds", boxes))
    assert values["wide_metal_topmetal2"] == violations
    assert values["wide_metal_violations"] == violations
    if violations:
        assert values["wide_metal_shortfall_um"] == pytest.approx(5.0 - gap, abs=1e-6)


@pytest.mark.parametrize("gaps", [[0.20, 0.15], [0.15, 0.20]])
def test_worst_of_two_gaps(tmp_path, gaps):
    print(f"three wide Metal1 lines with gaps {gaps}")
    values = figures(write_gds(tmp_path / "wide.gds", lines(METAL1, 0.5, gaps)))
    assert values["wide_metal_metal1"] == 2
    assert values["wide_metal_shortfall_um"] == pytest.approx(0.07, abs=1e-6)


@pytest.mark.parametrize("metal1_gap, metal2_gap, worst", [
    (0.20, 0.20, 0.04),
    (0.16, 0.22, 0.06),
])
def test_worst_across_layers(tmp_path, metal1_gap, metal2_gap, worst):
    print(f"Metal1 gap {metal1_gap} um, Metal2 gap {metal2_gap} um")
    boxes = lines(METAL1, 0.5, [metal1_gap]) + lines(METAL2, 0.5, [metal2_gap])
    values = figures(write_gds(tmp_path / "wide.gds", boxes))
    assert values["wide_metal_metal1"] == 1
    assert values["wide_metal_metal2"] == 1
    assert values["wide_metal_violations"] == 2
    assert values["wide_metal_shortfall_um"] == pytest.approx(worst, abs=1e-6)


def test_clean_layout_prints_every_figure(tmp_path):
    print("tie, N+ area 5 um away, wide lines at their limits")
    boxes = TIE + [nplus(6.0, 0.0)] + lines(METAL1, 0.5, [0.22]) + lines(METAL2, 0.5, [0.24])
    values = figures(write_gds(tmp_path / "clean.gds", boxes))
    for name in ("lu_b_violations", "lu_b_worst_um", "wide_metal_violations", "wide_metal_shortfall_um",
                 "wide_metal_metal1", "wide_metal_metal2", "wide_metal_metal3", "wide_metal_metal4",
                 "wide_metal_metal5", "wide_metal_topmetal2"):
        assert name in values
    assert values["lu_b_violations"] == 0
    assert values["wide_metal_violations"] == 0


# Inputs that must fail without a figure

def assert_fails(result, message):
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert message in result.stderr


def test_missing_file(tmp_path):
    print("no GDS file")
    assert_fails(run_check(tmp_path / "absent.gds"), "missing")


def test_garbled_file(tmp_path):
    print("text in place of a GDS file")
    path = tmp_path / "garbled.gds"
    path.write_text("HEADER 600\nBGNLIB\nthis is no stream\n")
    assert_fails(run_check(path), "not a GDS file")


def test_truncated_file(tmp_path):
    print("GDS cut off halfway")
    path = write_gds(tmp_path / "whole.gds", TIE + [nplus(6.0, 0.0)])
    with open(path, "rb") as handle:
        data = handle.read()
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(data[:len(data) // 2])
    assert_fails(run_check(truncated), "unreadable GDS")


def test_empty_file(tmp_path):
    print("zero-byte file")
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert_fails(run_check(path), "not a GDS file")


def test_missing_top_cell(tmp_path):
    print("GDS whose only cell is named other")
    path = write_gds(tmp_path / "other.gds", TIE + [nplus(6.0, 0.0)], cell="other")
    assert_fails(run_check(path, "column"), "no cell column")


def test_empty_cell(tmp_path):
    print("top cell without shapes")
    assert_fails(run_check(write_gds(tmp_path / "empty.gds", [])), "no shape")


def test_cell_without_measured_layers(tmp_path):
    print("top cell with shapes on an unrelated layer only")
    assert_fails(run_check(write_gds(tmp_path / "text.gds", [(TEXT, (0, 0, 1, 1))])), "no shape")


def test_missing_argument():
    print("no cell name")
    result = subprocess.run([sys.executable, SCRIPT, "build/layout/column.gds"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout



# Tie the figures to the cell's extracted netlist
@pytest.mark.parametrize("text, accepted", [
    (".subckt column a b\n.ends column\n", True),
    (".subckt other a b\n.ends other\n", False),
    ("", False),
])
def test_netlist_must_define_the_cell(tmp_path, text, accepted):
    gds = tmp_path / "lines.gds"
    write_gds(gds, [(METAL1, (0, 0, 0.2, 5)), (METAL1, (1.0, 0, 1.2, 5))])
    netlist = tmp_path / "column.spice"
    netlist.write_text(text)
    result = subprocess.run([sys.executable, SCRIPT, str(gds), "column", "--netlist", str(netlist)],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert (result.returncode == 0) == accepted
    assert ("wide_metal_violations =" in result.stdout) == accepted


def test_missing_netlist_is_refused(tmp_path):
    gds = tmp_path / "lines.gds"
    write_gds(gds, [(METAL1, (0, 0, 0.2, 5))])
    result = subprocess.run([sys.executable, SCRIPT, str(gds), "column", "--netlist",
                             str(tmp_path / "none.spice")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout

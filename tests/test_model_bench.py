# Model bench measurements

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402


def test_latch_fit_known_curve():
    print("fitting t = 0.3 + 0.02 ln(0.2 / dv)")
    differentials = [0.05, 0.1, 0.2, 0.4, 0.8]
    delays = [0.3 + 0.02 * math.log(0.2 / dv) for dv in differentials]
    fit = model_bench.latch_fit(differentials, delays)
    level = fit["t_latch"] + fit["tau_latch"] * math.log(fit["v_latch"] / 0.2)
    assert fit["tau_latch"] == pytest.approx(0.02, rel=1e-6)
    assert level == pytest.approx(0.3, rel=1e-6)


def test_latch_fit_sign_follows_the_slope():
    print("a latch that slows as the differential grows has a negative time constant")
    fit = model_bench.latch_fit([0.1, 0.2, 0.4], [0.2, 0.3, 0.4])
    assert fit["tau_latch"] < 0
    fit = model_bench.latch_fit([0.4, 0.2, 0.1], [0.2, 0.3, 0.4])
    assert fit["tau_latch"] > 0


def test_latch_fit_needs_a_spread():
    print("equal differentials cannot give a slope")
    with pytest.raises(model_bench.BenchError):
        model_bench.latch_fit([0.2, 0.2], [0.3, 0.31])


def test_results_read_in_order(tmp_path):
    print("reading a results file")
    path = tmp_path / "cell.txt"
    path.write_text("i_cell 62.5\nq_low 0.11\n")
    assert model_bench.read_results(path) == {"i_cell": 62.5, "q_low": 0.11}


@pytest.mark.parametrize("text", ["i_cell\n", "i_cell 62.5 uA\n", "i_cell nan_value\n"])
def test_garbled_results_fail(tmp_path, text):
    print(f"garbled line {text.strip()!r} must fail")
    path = tmp_path / "cell.txt"
    path.write_text(text)
    with pytest.raises(model_bench.BenchError):
        model_bench.read_results(path)


def test_missing_results_fail(tmp_path):
    print("a results file that ngspice never wrote must fail")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_results(tmp_path / "absent.txt")


def test_column_view_detected(tmp_path):
    print("the extracted column is flat, the schematic keeps its hierarchy")
    flat = tmp_path / "flat.spice"
    flat.write_text(".subckt column wl0 q\nX4 bl wl0 xcell0_q vss sg13_lv_nmos\n.ends\n")
    nested = tmp_path / "nested.spice"
    nested.write_text(".subckt column wl0 q\nXcell0 bl blb wl0 vdda vss bitcell\n.ends\n")
    assert model_bench.extracted_column(flat)
    assert not model_bench.extracted_column(nested)
    assert model_bench.cell_node("xcol.", 3, "q", True) == "xcol.xcell3_q"
    assert model_bench.cell_node("xcol.", 3, "q", False) == "xcol.xcell3.q"


def test_netlist_without_column_fails(tmp_path):
    print("a netlist with no column must fail")
    path = tmp_path / "cells.spice"
    path.write_text(".subckt bitcell bl blb wl vdda vss\n.ends\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.extracted_column(path)


def test_bench_outside_signoff_fails(monkeypatch):
    print("the bench refuses to run without the corner's environment")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(model_bench.BenchError):
        model_bench.corner()

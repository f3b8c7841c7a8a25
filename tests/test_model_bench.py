# Model bench measurements

import math
import re
import subprocess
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


# Replica cells counted in the netlist
REPLICA = """\
.subckt replica_column rwl rbl pre_n vddp vss
.subckt replica_cell rbl rwl vddp vss
Xax_q rbl rwl q vss sg13_lv_nmos w=0.20u l=0.13u ng=1
.ends replica_cell
Xsel0 rbl rwl vddp vss replica_cell
XSEL1 rbl RWL vddp vss replica_cell
Xsel2 rbl
+ rwl vddp vss replica_cell
Xoff3 rbl vss vddp vss replica_cell
Xrwl_load vss rwl vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends replica_column
"""


def test_replica_cells_counted_on_rwl():
    print("three replica cells on rwl, one held off and a gate load on rwl")
    assert model_bench.replica_cells(REPLICA) == 3


def test_replica_cell_defined_outside_the_column():
    print("the replica cell may be defined before the column")
    cell, column = REPLICA.split(".ends replica_cell\n")
    outside = cell.replace(".subckt replica_column rwl rbl pre_n vddp vss\n", "") + ".ends replica_cell\n"
    outside += ".subckt replica_column rwl rbl pre_n vddp vss\n" + column
    assert model_bench.replica_cells(outside) == 3


def test_replica_cells_of_the_project_netlist():
    print("counting the replica cells of spice/replica_column.sp")
    text = (ROOT / "spice/replica_column.sp").read_text()
    selected = len([line for line in text.splitlines() if line.startswith("Xsel")])
    assert model_bench.replica_cells(text) == selected > 0


@pytest.mark.parametrize("case, text", [
    ("every cell held off", re.sub(r" rwl vddp vss replica_cell", " vss vddp vss replica_cell",
                                   REPLICA, flags=re.IGNORECASE)),
    ("no replica column", REPLICA.split(".subckt replica_column")[0]),
    ("replica column never closed", REPLICA.replace(".ends replica_column\n", "")),
    ("replica cell without rwl", REPLICA.replace(".subckt replica_cell rbl rwl", ".subckt replica_cell rbl gate")),
])
def test_netlist_without_replica_cells_fails(case, text):
    print(f"{case} must fail")
    with pytest.raises(model_bench.BenchError):
        model_bench.replica_cells(text)


# Equation of the model, evaluated by Icarus
PROBE = """\
`timescale 1ns / 1ps
module se_probe;
  logic [15:0] q;
  fusret_array array (.a(4'h0), .d(16'h0), .clk_acc(1'b0), .wr(1'b0), .ha_n(1'b1), .hr_n(1'b0),
                      .hp_n(1'b1), .hp2_n(1'b1), .iso(1'b1), .q);
  initial begin
    #1;
    $display("se_ns = %0.9g", array.se_time());
    $finish;
  end
endmodule
"""


def model_se_time(folder, values):
    """se_time() of fusret_array with the given parameters, the others at 1."""
    model = ROOT / "model/fusret_model.sv"
    names = re.findall(r'plusarg\("(\w+)"\)', model.read_text())
    plusargs = dict.fromkeys(names, 1.0)
    plusargs.update(values)
    probe = folder / "se_probe.sv"
    probe.write_text(PROBE)
    program = folder / "se_probe.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "se_probe", "-o", str(program), str(probe), str(model)],
                   check=True)
    done = subprocess.run(["vvp", "-n", str(program), *(f"+{name}={value}" for name, value in plusargs.items())],
                          capture_output=True, text=True, check=True)
    return float(re.search(r"se_ns = (\S+)", done.stdout)[1])


@pytest.mark.parametrize("ramp, expected", [
    # 25 fC at 500 uA is 0.05 ns; the ramp's first half adds 0.03 ns
    (0.06, 0.9 + 0.05 + 0.03 + 0.1),
    # rbl trips inside the ramp: sqrt(2 * 25 fC * 0.2 ns / 500 uA)
    (0.2, 0.9 + math.sqrt(0.02) + 0.1),
    # the two branches meet where the charge takes half the ramp
    (0.1, 0.9 + 0.1 + 0.1),
])
def test_se_time_against_hand_values(tmp_path, ramp, expected):
    print(f"se with a {ramp} ns rwl ramp, expected {expected:.6f} ns")
    values = {"vdd": 1.2, "v_trip": 0.7, "c_replica": 50.0, "replica_cells": 10, "i_cell": 50.0,
              "t_wordline_replica": 0.9, "t_rwl_ramp": ramp, "t_se_stage": 0.1}
    assert model_se_time(tmp_path, values) == pytest.approx(expected, rel=1e-6)

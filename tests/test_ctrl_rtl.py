# fusret_ctrl Icarus testbench

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import kit_verilog  # noqa: E402

CELLS = kit_verilog.CELLS


def require(tool):
    path = shutil.which(tool)
    assert path, f"{tool} not found"
    return path


def synthesise(directory):
    require("yosys")
    netlist = directory / "fusret_ctrl.v"
    environment = dict(
        os.environ,
        TMPDIR="/tmp",
        CTRL_LIBERTY=str(Path(os.environ["PDK_ROOT"]) / CELLS / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"),
        CTRL_SOURCE=str(ROOT / "rtl/fusret_ctrl.sv"),
        CTRL_NETLIST=str(netlist),
    )
    print("synthesising fusret_ctrl")
    result = subprocess.run(
        ["yosys", "-q", "-c", str(ROOT / "scripts/synth_ctrl.tcl")],
        cwd=directory, env=environment, capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return netlist


@pytest.mark.parametrize("view", ["rtl", "netlist"])
def test_ctrl_tb(tmp_path, view):
    require("iverilog")
    require("vvp")
    models = kit_verilog.prepare(tmp_path)
    design = ROOT / "rtl/fusret_ctrl.sv" if view == "rtl" else synthesise(tmp_path)

    # Compile and run
    program = tmp_path / "ctrl_tb.vvp"
    sources = [ROOT / "tests/ctrl_tb.sv", design, *models]
    print(f"compiling ctrl_tb with {design.name}")
    result = subprocess.run(
        ["iverilog", "-g2012", "-o", str(program), *map(str, sources)],
        capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stderr
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=120)
    print(result.stdout)
    assert result.returncode == 0, result.stderr

    # Read the summary
    summary = re.findall(r"^(\d+) passed, (\d+) failed$", result.stdout, flags=re.MULTILINE)
    assert len(summary) == 1, "no summary line from ctrl_tb"
    passed, failed = map(int, summary[0])
    assert failed == 0, f"{failed} checks failed"
    assert passed > 0

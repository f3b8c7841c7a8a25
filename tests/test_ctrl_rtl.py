# fusret_ctrl Icarus testbench

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell"


def require(tool):
    path = shutil.which(tool)
    assert path, f"{tool} not found"
    return path


def kit_models(directory):
    """Kit cell models with the specify blocks removed.

    Icarus rejects the kit's ifnone edge paths, so the specify blocks are
    dropped. Their delayed_* timing-check nets then have no driver, so they
    are renamed to the pins they delay.
    """
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    verilog = Path(pdk_root) / CELLS / "verilog"
    cells = (verilog / "sg13g2_stdcell.v").read_text()
    cells = re.sub(r"\bspecify\b.*?\bendspecify\b", "", cells, flags=re.DOTALL)
    cells = re.sub(r"\bdelayed_(\w+)", r"\1", cells)
    stripped = directory / "sg13g2_stdcell.v"
    stripped.write_text(cells)
    return [stripped, verilog / "sg13g2_udp.v"]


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
    models = kit_models(tmp_path)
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

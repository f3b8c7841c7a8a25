"""Logic bench script tests"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "logic_bench.py"
sys.path.insert(0, str(ROOT / "scripts"))

import kit_verilog  # noqa: E402
import logic_bench  # noqa: E402

PASSED = "fusret logic bench\n   51.0 ns  ok    power-up reset: dout 0\nlogic.failures = 0\n"


# Read the figure line
def test_figure_from_the_last_line():
    print(PASSED)
    assert logic_bench.read_figure(PASSED, "failures") == 0
    assert logic_bench.read_figure(PASSED.replace("= 0", "= 12"), "failures") == 12


@pytest.mark.parametrize("case", ["logic_no_figure.log", "logic_garbled.log"])
def test_figure_missing_or_garbled_in_a_log(case):
    output = (CASES / case).read_text()
    with pytest.raises(logic_bench.BenchError) as error:
        logic_bench.read_figure(output, "failures")
    print(f"{case}: {error.value}")


@pytest.mark.parametrize("output", [
    "",
    "logic.failures = -1\n",
    "logic.failures = 1.5\n",
    "logic.failures =\n",
    "logic.failure = 0\n",
    "failures = 0\n",
    "logic.unknown_outputs = 0\n",
    "logic.failures = 0\n   20.0 ns  FAIL  run limit reached\n",
    "logic.failures = 0\nlogic.failures = 0\n",
])
def test_figure_garbled(output):
    with pytest.raises(logic_bench.BenchError) as error:
        logic_bench.read_figure(output, "failures")
    print(f"{output!r}: {error.value}")


# Read the plusargs
def test_plusargs_name_every_model_parameter():
    names = {arg[1:].split("=")[0] for arg in logic_bench.read_plusargs(logic_bench.PLUSARGS)}
    model = (ROOT / "model/fusret_model.sv").read_text()
    wanted = set(re.findall(r'plusarg\("(\w+)"\)', model))
    print(f"{len(names)} plusargs, {len(wanted)} model parameters")
    assert names == wanted


@pytest.mark.parametrize("line", ["+vdd=", "vdd=1.2", "+vdd=1.2V", "+vdd 1.2"])
def test_plusargs_garbled(tmp_path, line):
    path = tmp_path / "garbled.args"
    path.write_text(f"# test\n+vret=0.7\n{line}\n")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_plusargs(path)


def test_plusargs_missing_file(tmp_path):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_plusargs(tmp_path / "none.args")


# Fail a bench that cannot run
def test_missing_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit_verilog.KitError):
        kit_verilog.prepare(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_bench.main() == 1


def test_compile_error(tmp_path):
    source = tmp_path / "broken_tb.sv"
    source.write_text("module broken_tb;\n  initial $display(\"x\")\nendmodule\n")
    models = kit_verilog.prepare(tmp_path)
    with pytest.raises(logic_bench.BenchError) as error:
        logic_bench.compile_bench(tmp_path, "broken_tb", source, models)
    print(error.value)


def test_missing_plusarg(tmp_path):
    models = kit_verilog.prepare(tmp_path)
    top, source, _ = logic_bench.BENCHES[1]
    program = logic_bench.compile_bench(tmp_path, top, source, models)
    plusargs = [arg for arg in logic_bench.read_plusargs(logic_bench.PLUSARGS)
                if not arg.startswith("+t_out=")]
    with pytest.raises(logic_bench.BenchError) as error:
        logic_bench.run_bench(tmp_path, top, program, plusargs)
    assert "t_out is missing" in str(error.value)


@pytest.mark.parametrize("last", ["", "logic.failures = none"])
def test_script_fails_without_a_figure(tmp_path, monkeypatch, last):
    source = tmp_path / "quiet_tb.sv"
    show = f'    $display("{last}");\n' if last else ""
    source.write_text(f"module quiet_tb;\n  initial begin\n    $display(\"quiet\");\n{show}"
                      "    $finish(0);\n  end\nendmodule\n")
    monkeypatch.setattr(logic_bench, "BENCHES", [("quiet_tb", source, "failures")])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_bench.main() == 1


# Run the real benches
def test_benches_pass(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment,
                            capture_output=True, text=True, timeout=600)
    print(result.stdout[-2000:], result.stderr)
    assert result.returncode == 0
    assert result.stdout.splitlines()[-2:] == ["failures = 0", "unknown_outputs = 0"]
    assert (tmp_path / "logic_tb.log").is_file()
    assert (tmp_path / "logic_reset_tb.log").is_file()

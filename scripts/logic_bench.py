#!/usr/bin/env python3
"""Logic bench and reset test of fusret_ctrl around the real-number model"""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit_verilog  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DESIGN = [ROOT / "rtl/fusret_ctrl.sv", ROOT / "model/fusret_model.sv"]
PLUSARGS = ROOT / "tests/cases/model_functional.args"
RUN_SECONDS = 300

# bench top, source and the figure it prints last
BENCHES = [
    ("logic_tb", ROOT / "benches/logic_tb.sv", "failures"),
    ("logic_reset_tb", ROOT / "benches/logic_reset_tb.sv", "unknown_outputs"),
]


class BenchError(Exception):
    """A bench could not be compiled, run or read."""


def read_plusargs(path):
    """Plusargs of an args file, one a line, with # comment lines"""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    plusargs = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        if not re.fullmatch(r"\+\w+=[-+0-9.eE]+", line):
            raise BenchError(f"{path}:{number}: not a numeric plusarg: {line}")
        plusargs.append(line)
    if not plusargs:
        raise BenchError(f"{path}: no plusargs")
    return plusargs


def read_figure(output, name):
    """The count that the bench prints as its last line, logic.NAME = N"""
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"no output, so no logic.{name}")
    found = re.fullmatch(rf"logic\.{name} = (\d+)", lines[-1])
    if not found:
        raise BenchError(f"last line is not logic.{name} = N: {lines[-1]!r}")
    if sum(line.startswith(f"logic.{name}") for line in lines) != 1:
        raise BenchError(f"logic.{name} printed more than once")
    return int(found[1])


def compile_bench(work, top, source, models):
    """Compile one bench with the RTL, the model and the kit cells"""
    program = Path(work) / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(program),
               str(source), *map(str, DESIGN), *map(str, models)]
    print(f"logic_bench: compiling {top}", flush=True)
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=RUN_SECONDS)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{top}: iverilog did not finish ({error})") from error
    if result.returncode != 0 or not program.is_file():
        raise BenchError(f"{top}: iverilog exit {result.returncode}\n{result.stdout}{result.stderr}")
    return program


def run_bench(work, top, program, plusargs):
    """Run one compiled bench and return its output"""
    print(f"logic_bench: running {top}", flush=True)
    try:
        result = subprocess.run(["vvp", "-n", str(program), *plusargs], cwd=work,
                                capture_output=True, text=True, timeout=RUN_SECONDS)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{top}: vvp did not finish ({error})") from error
    (Path(work) / f"{top}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{top}: vvp exit {result.returncode}\n{result.stdout}{result.stderr}")
    return result.stdout


def run_all(work):
    """Run both benches in work and return their figures in order"""
    plusargs = read_plusargs(PLUSARGS)
    print(f"logic_bench: kit cells for Icarus in {work}", flush=True)
    models = kit_verilog.prepare(work)
    figures = []
    for top, source, name in BENCHES:
        program = compile_bench(work, top, source, models)
        output = run_bench(work, top, program, plusargs)

        # Echo the bench without its figure line, which is printed once below
        for line in output.splitlines():
            if not line.startswith("logic."):
                print(f"{top}: {line}")
        value = read_figure(output, name)
        figures.append((name, value))
        print(f"logic_bench: {top} finished, logic.{name} {value}", flush=True)
    return figures


def main():
    try:
        work = os.environ.get("SIGNOFF_DIR")
        if work:
            figures = run_all(Path(work))
        else:
            with tempfile.TemporaryDirectory(prefix="logic_bench_") as folder:
                figures = run_all(Path(folder))
    except (BenchError, kit_verilog.KitError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    # Print the figures under the bench's own names
    # signoff reads failures and unknown_outputs from this bench, named logic,
    # as logic.failures and logic.unknown_outputs.
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Write the results tables of the last sign-off runs into README.md."""

import datetime
import json
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ["fusret", "column", "row_decoder", "replica_column", "timing"]
BEGIN = "<!-- results:begin -->"
END = "<!-- results:end -->"

# Blocks that a bench instantiates (besides leaf cells), to say which came from
# an extraction in the configuration that ran it
BENCH_BLOCKS = {
    "macro": ["column", "row_decoder", "replica_column", "timing", "power_switch", "sequencer"],
    "column_read": ["column", "row_decoder", "replica_column", "timing", "power_switch", "sequencer"],
    "bitline": ["column", "row_decoder", "replica_column", "timing"],
    "retention": ["column", "power_switch"],
    "sense_offset": ["row_decoder", "replica_column", "timing"],
    "decoder": ["row_decoder"],
    "read_snm": [],
    "hold_snm": [],
}
NAMES = {"column": "column (bit 0)", "row_decoder": "row decoder", "replica_column": "replica column",
         "timing": "timing block"}
DRAWN = {"rules"}
OWN = {
    "model": "model, from block runs with the drawn blocks extracted; its transistor read as macro",
    "logic": "RTL and model in Icarus",
    "flow": "routed sequencer from the stock flow",
}


def verdict(report_path):
    """The run's verdict line and the time the report was written."""
    report = json.loads(report_path.read_text())
    text = report.get("verdict")
    if not isinstance(text, str) or not text:
        raise ValueError(f"{report_path}: no verdict")
    stamp = datetime.datetime.fromtimestamp(report_path.stat().st_mtime, datetime.timezone.utc)
    return text, stamp


def load(config):
    """A configuration with the files it includes: its [[spec]] rows and drawn cells."""
    rows, drawn = {}, set()
    pending = [ROOT / "signoff" / f"{config}.toml"]
    while pending:
        data = tomllib.loads(pending.pop().read_text())
        include = data.get("include", [])
        for name in [include] if isinstance(include, str) else include:
            pending.append(ROOT / name)
        for row in data.get("spec", []):
            rows[row["about"]] = row["figure"].split(".")[0]
        drawn |= {cell["name"] for cell in data.get("cell", []) if cell.get("layout")}
    return rows, drawn


def netlist(bench, drawn):
    """Which blocks of the bench's netlist were extracted in this configuration."""
    if bench in DRAWN:
        return "drawn block (GDS)"
    if bench in OWN:
        return OWN[bench]
    if bench not in BENCH_BLOCKS:
        raise ValueError(f"bench {bench!r} has no entry in BENCH_BLOCKS")
    extracted = [NAMES[block] for block in BENCH_BLOCKS[bench] if block in drawn]
    if not extracted:
        return "schematic"
    rest = "the rest schematic" if len(extracted) < len(BENCH_BLOCKS[bench]) else "leaf cells schematic"
    return "extracted " + ", ".join(extracted) + "; " + rest


def annotate(table, rows, drawn):
    """Add a Netlist column after Status, from the bench that prints each row's figure."""
    lines = table.strip().splitlines()
    if len(lines) < 2 or not lines[0].startswith("| Row |"):
        raise ValueError("not a results table")
    out = [lines[0] + " Netlist |", lines[1] + "---|"]
    for line in lines[2:]:
        about = line.split("|")[1].strip()
        if about not in rows:
            raise ValueError(f"row {about!r} is in no [[spec]] of the configuration")
        out.append(line + f" {netlist(rows[about], drawn)} |")
    return "\n".join(out)


VERDICTS = {
    "PASS": "every check passed",
    "OPEN": "every failure is an open item of signoff/pending",
}


def block(sections):
    lines = [BEGIN]
    for config, table, verdict_text, stamp in sections:
        lines += [
            f"From `signoff run signoff/{config}.toml` of {stamp:%Y-%m-%d %H:%M} UTC, whose verdict was "
            f"SIGNOFF {verdict_text}: {VERDICTS.get(verdict_text, 'see its report')}. Netlist says "
            "where each figure comes from, and Where gives the corner, temperature and mismatch "
            "samples of the worst value.",
            "",
            table,
            "",
        ]
    lines.append(END)
    return "\n".join(lines)


def main():
    sections = []
    for config in CONFIGS:
        run = ROOT / "build/signoff" / config
        table_path = run / "spec/table.md"
        report_path = run / "report.json"
        for path in (table_path, report_path):
            if not path.is_file():
                print(f"results_table: {path.relative_to(ROOT)} is missing; run signoff first",
                      file=sys.stderr)
                return 1
        try:
            verdict_text, stamp = verdict(report_path)
            rows, drawn = load(config)
            table = annotate(table_path.read_text(), rows, drawn)
        except (ValueError, KeyError, json.JSONDecodeError, tomllib.TOMLDecodeError) as error:
            print(f"results_table: {config}: {error}", file=sys.stderr)
            return 1
        sections.append((config, table, verdict_text, stamp))
        print(f"results_table: {config} run of {stamp:%Y-%m-%d %H:%M} UTC")
    readme_path = ROOT / "README.md"
    readme = readme_path.read_text()
    if readme.count(BEGIN) != 1 or readme.count(END) != 1:
        print("results_table: README.md needs exactly one pair of results markers", file=sys.stderr)
        return 1
    head, rest = readme.split(BEGIN)
    _, tail = rest.split(END)
    readme_path.write_text(head + block(sections) + tail)
    print("results_table: README.md updated")
    return 0


if __name__ == "__main__":
    sys.exit(main())

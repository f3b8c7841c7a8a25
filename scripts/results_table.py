#!/usr/bin/env python3
"""Write the results table of the last sign-off run into README.md."""

import datetime
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build/signoff/fusret"
BEGIN = "<!-- results:begin -->"
END = "<!-- results:end -->"


def verdict(report_path):
    """The run's verdict line and the time the report was written."""
    report = json.loads(report_path.read_text())
    text = report.get("verdict")
    if not isinstance(text, str) or not text:
        raise ValueError(f"{report_path}: no verdict")
    stamp = datetime.datetime.fromtimestamp(report_path.stat().st_mtime, datetime.timezone.utc)
    return text, stamp


def block(table, verdict_text, stamp):
    lines = [
        BEGIN,
        f"From `signoff run signoff/fusret.toml` of {stamp:%Y-%m-%d %H:%M} UTC, whose verdict was "
        f"SIGNOFF {verdict_text}: every failure is an open item of signoff/pending. Every figure is "
        "from the schematic, and Where gives the corner, temperature and mismatch samples of the "
        "worst value.",
        "",
        table.strip(),
        END,
    ]
    return "\n".join(lines)


def main():
    table_path = RUN / "spec/table.md"
    report_path = RUN / "report.json"
    for path in (table_path, report_path):
        if not path.is_file():
            print(f"results_table: {path.relative_to(ROOT)} is missing; run signoff first", file=sys.stderr)
            return 1
    try:
        verdict_text, stamp = verdict(report_path)
    except (ValueError, json.JSONDecodeError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    table = table_path.read_text()
    if not table.startswith("| Row |"):
        print(f"results_table: {table_path} is not a results table", file=sys.stderr)
        return 1
    readme_path = ROOT / "README.md"
    readme = readme_path.read_text()
    if readme.count(BEGIN) != 1 or readme.count(END) != 1:
        print("results_table: README.md needs exactly one pair of results markers", file=sys.stderr)
        return 1
    head, rest = readme.split(BEGIN)
    _, tail = rest.split(END)
    readme_path.write_text(head + block(table, verdict_text, stamp) + tail)
    print(f"results_table: README.md updated from the run of {stamp:%Y-%m-%d %H:%M} UTC")
    return 0


if __name__ == "__main__":
    sys.exit(main())

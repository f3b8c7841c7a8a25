"""Generated netlist tests"""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import gen_netlists  # noqa: E402

COLUMN = (ROOT / "spice" / "column.sp").read_text()


def capacitors(text, subckt):
    body = re.search(rf"^\.subckt {subckt}\b.*?^\.ends {subckt}\b", text, re.M | re.S)
    assert body, f"no subcircuit {subckt}"
    return {fields[0]: (fields[1], fields[2], fields[3]) for fields in
            (line.split() for line in body[0].splitlines()) if fields and fields[0][0] in "Cc"}


def includes(text):
    return re.findall(r"^\.include\s+(\S+)", text, re.M | re.I)


# Check the drawn column and its load copy
def test_column_holds_no_capacitor():
    print("spice/column.sp: capacitors", capacitors(COLUMN, "column"))
    assert capacitors(COLUMN, "column") == {}


def test_load_copy_holds_the_bitline_estimates():
    load = gen_netlists.column_load(COLUMN)
    found = capacitors(load, "column_load")
    print("column_load: capacitors", found)
    ground = f"{gen_netlists.WIRE_BITLINE_FF}f"
    coupling = f"{gen_netlists.WIRE_BITLINE_COUPLING_FF}f"
    assert found == {"Cwire_bl": ("bl", "vss", ground),
                     "Cwire_blb": ("blb", "vss", ground),
                     "Cwire_bl_blb": ("bl", "blb", coupling)}
    assert gen_netlists.WIRE_BITLINE_FF == pytest.approx(10.5)
    assert gen_netlists.WIRE_BITLINE_COUPLING_FF == pytest.approx(5.0)


def test_load_copy_keeps_the_devices():
    load = gen_netlists.column_load(COLUMN)
    devices = [line for line in COLUMN.splitlines() if line.startswith("X")]
    print(f"{len(devices)} instances in the column")
    assert len(devices) == 19
    for line in devices:
        assert line in load


def test_committed_load_copy_is_current():
    assert (ROOT / "spice" / "column_load.sp").read_text() == gen_netlists.column_load(COLUMN)


def test_column_with_a_capacitor_is_refused():
    text = COLUMN.replace(".ends column", "Cstray bl vss 1f\n.ends column")
    with pytest.raises(ValueError, match="capacitor"):
        gen_netlists.column_load(text)


def test_text_without_a_column_is_refused():
    with pytest.raises(ValueError, match="no .subckt column"):
        gen_netlists.column_load("* empty\n")


# Check the leaf includes
def test_column_includes_its_leaves():
    found = includes(COLUMN)
    print("spice/column.sp: includes", found)
    assert found == ["bitcell.sp", "precharge.sp", "write_driver.sp", "sense_amp.sp"]
    for name in found:
        assert (ROOT / "spice" / name).is_file()


def test_load_copy_includes_no_leaf():
    load = gen_netlists.column_load(COLUMN)
    print("column_load: includes", includes(load))
    assert includes(load) == []
    assert "* leaf cells" not in load

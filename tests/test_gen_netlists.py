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
    bitline = {name: found.pop(name) for name in ("Cwire_bl", "Cwire_blb", "Cwire_bl_blb")}
    assert bitline == {"Cwire_bl": ("bl", "vss", ground),
                       "Cwire_blb": ("blb", "vss", ground),
                       "Cwire_bl_blb": ("bl", "blb", coupling)}
    # the rest are the row-wide nets' wire inside the column, one each
    assert sorted(found) == sorted(f"Cwire_{net}" for net in gen_netlists.COLUMN_NETS)
    for net in gen_netlists.COLUMN_NETS:
        assert found[f"Cwire_{net}"] == (net, "vss", f"{gen_netlists.column_wire(net)}f")
    assert gen_netlists.WIRE_BITLINE_FF == pytest.approx(10.5)
    assert gen_netlists.WIRE_BITLINE_COUPLING_FF == pytest.approx(5.0)


def test_load_copy_keeps_the_devices():
    load = gen_netlists.column_load(COLUMN)
    devices = [line for line in COLUMN.splitlines() if line.startswith("X")]
    print(f"{len(devices)} instances in the column")
    assert len(devices) == 19
    for line in devices:
        block = gen_netlists.PERIPHERY.get(line.split()[0])
        if block:
            line = line.replace(" vddp ", f" vddp_{block} ")
        assert line in load


def test_column_wires_are_read_from_an_extraction(tmp_path):
    path = tmp_path / "column.spice"
    path.write_text(".subckt column wl0 se vss\nC1 wl0 vss 1.2f\nC2 se wl0 0.3f\nC3 se vss 17.0f\n.ends\n")
    totals = gen_netlists.extracted_column_wires(path)
    print("column wires", totals)
    assert totals["wl0"] == pytest.approx(1.5)
    assert totals["se"] == pytest.approx(17.3)
    assert totals["wl1"] == 0.0


def test_unreadable_capacitor_is_refused(tmp_path):
    path = tmp_path / "column.spice"
    path.write_text("C1 wl0 vss one_femto\n")
    with pytest.raises(ValueError):
        gen_netlists.extracted_column_wires(path)


def test_top_level_carries_no_wire_that_the_columns_hold():
    top = gen_netlists.fusret()
    for net in gen_netlists.COLUMN_NETS:
        assert not re.search(rf"^Cwire_{net}\s", top, re.M), net


def test_load_copy_feeds_its_periphery_through_ammeters():
    load = gen_netlists.column_load(COLUMN)
    for block in gen_netlists.PERIPHERY.values():
        print(f"column_load: {block} on vddp_{block}")
        assert f"Vam_{block} vddp vddp_{block} 0" in load
        assert re.search(rf"^X\S+ .* vddp_{block} .*{block}$", load, re.M)
    assert not re.search(r"^X(pre|write|sense)\s.*\svddp\s", load, re.M)


def test_top_level_ammeters_carry_no_signal():
    top = gen_netlists.fusret()
    for block, (rail, node) in gen_netlists.AMMETERS.items():
        print(f"fusret: ammeter {block} from {rail} to {node}")
        assert f"Vam_{block} {rail} {node} 0" in top
        # The block's own node is used by the block and its ammeter alone.
        users = [line for line in top.splitlines() if re.search(rf"\s{node}(\s|$)", line)]
        assert len(users) >= 2, users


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


# Check the loads typed as one copy with m
def test_parallel_copy_keeps_every_device_of_the_leaf():
    ports, devices = gen_netlists.leaf_devices("sense_amp")
    connections = {port: port for port in ports}
    lines = gen_netlists.parallel_devices("sense_amp", "Xamp", connections, 15)
    print(f"sense_amp: {len(devices)} devices, {len(lines)} typed with m=15")
    assert len(lines) == len(devices)
    for fields, line in zip(devices, lines):
        typed = line.split()
        assert typed[0] == f"Xamp_{fields[0]}"
        assert typed[5:-1] == fields[5:]
        assert typed[-1] == "m=15"
        for node, port in zip(typed[1:5], fields[1:5]):
            assert node == (port if port in ports else f"Xamp_{port}")


def test_parallel_copy_refuses_a_wrong_port_map():
    with pytest.raises(ValueError):
        gen_netlists.parallel_devices("precharge", "Xpre", {"bl": "bl"}, 15)


def test_parallel_copy_refuses_a_name_that_is_no_instance():
    ports, _ = gen_netlists.leaf_devices("precharge")
    with pytest.raises(ValueError):
        gen_netlists.parallel_devices("precharge", "pre", {p: p for p in ports}, 15)


def test_committed_load_amplifiers_are_current():
    assert (ROOT / "spice" / "sense_amp_loads.sp").read_text() == gen_netlists.sense_amp_loads()

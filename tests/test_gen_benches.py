"""Generated array bench tests"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import gen_benches  # noqa: E402
import gen_netlists  # noqa: E402


def subckt(text, name):
    body = re.search(rf"^\.subckt {name}\b.*?^\.ends {name}\b", text, re.M | re.S)
    assert body, f"no subcircuit {name}"
    return [line.split() for line in body[0].splitlines()[1:-1] if line and line[0] != "*"]


def test_committed_bitline_bench_is_current():
    assert (ROOT / "benches/bitline.sp").read_text() == gen_benches.bitline()


def test_load_columns_are_one_copy_of_fifteen():
    text = gen_benches.bitline()
    instances = re.findall(r"^Xload\S*\s.*$", text, re.M)
    print("bitline bench: load instances", instances)
    assert len(instances) == 1 and instances[0].endswith(" bitline_loads")
    devices = [f for f in subckt(text, "bitline_loads") if f[0][0] in "Xx"]
    leaves = sum(len(gen_netlists.leaf_devices(name)[1])
                 for name in ("precharge", "write_driver", "sense_amp"))
    print(f"bitline_loads: {len(devices)} devices, expected {2 * 16 + leaves}")
    assert len(devices) == 2 * 16 + leaves
    assert all(f[-1] == "m=15" for f in devices)


def test_load_columns_carry_fifteen_times_a_columns_wire():
    caps = {f[0]: f for f in subckt(gen_benches.bitline(), "bitline_loads")
            if f[0][0] in "Cc"}
    for net in gen_netlists.COLUMN_NETS:
        value = float(caps[f"Cwire_{net}"][3].rstrip("f"))
        print(f"{net}: {value} fF against 15 x {gen_netlists.column_wire(net)} fF")
        assert abs(value - 15 * gen_netlists.column_wire(net)) < 1e-6
    assert abs(float(caps["Cwire_bl"][3].rstrip("f")) - 15 * gen_netlists.WIRE_BITLINE_FF) < 1e-6

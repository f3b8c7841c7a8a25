"""Tests of the row decoder netlist and testbench generator."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import gen_row_decoder  # noqa: E402


def predecode_inputs(text, prefix, code):
    """Gate nets of the NAND2 that drives predecoder output prefix+code."""
    gates = re.findall(rf"^x{prefix}{code}gn\d \S+ (\S+) ", text, re.M)
    assert len(gates) == 2, f"{prefix}{code} has {len(gates)} stack devices"
    return gates


def decodes(text, word, address):
    """Switch-level value of word line `word` for `address` with wl_en high."""
    bits = {f"a{bit}": address >> bit & 1 for bit in range(4)}
    bits.update({f"a{bit}_n": 1 - (address >> bit & 1) for bit in range(4)})
    stack = re.findall(rf"^xw{word}n\d \S+ (\S+) ", text, re.M)
    assert len(stack) == 3, f"word {word} has {len(stack)} stack devices"
    values = []
    for net in stack:
        if net == "en":
            values.append(1)
            continue
        prefix, code = net[:2], int(net[2:])
        values.append(int(all(bits[gate] for gate in predecode_inputs(text, prefix, code))))
    return all(values)


def test_every_address_selects_exactly_its_word():
    print("evaluating 16 addresses at switch level")
    text = gen_row_decoder.netlist()
    for address in range(16):
        selected = [word for word in range(16) if decodes(text, word, address)]
        assert selected == [address]


def test_every_word_line_has_an_iso_clamp_and_a_driver():
    text = gen_row_decoder.netlist()
    for word in range(16):
        assert re.search(rf"^xw{word}c wl{word} iso vss vss sg13_lv_nmos", text, re.M)
        assert re.search(rf"^xw{word}dp wl{word} wb{word} vddp", text, re.M)


def test_enable_is_cut_by_iso():
    text = gen_row_decoder.netlist()
    assert re.search(r"^xenn2 en iso vss", text, re.M)
    assert re.search(r"^xenp1 enm iso vddp", text, re.M)


def test_bench_expects_no_rise_with_wl_en_low_or_iso_high():
    text = gen_row_decoder.bench()
    expected = re.search(r"^compose expectlist values (.*)$", text, re.M).group(1).split()
    assert expected == ["1"] * 16 + ["0", "0"]
    words = re.search(r"^compose wordlist values (.*)$", text, re.M).group(1).split()
    assert words[:16] == [str(word) for word in range(16)]


def level(text, source, time):
    """Logic level of a bench PWL source at time, in ns."""
    points = re.search(rf"^v{source} {source}_in 0 pwl\((.*)\)$", text, re.M).group(1).split()
    value = None
    for when, volts in zip(points[::2], points[1::2]):
        if float(when.rstrip("n")) <= time:
            value = volts
    return int(value == "{vdd}")


def test_bench_sequence_drives_every_address():
    print("sampling the bench inputs in every step")
    text = gen_row_decoder.bench()
    addresses = []
    for step, (word, enable, iso) in enumerate(gen_row_decoder.STEPS):
        start = step * gen_row_decoder.PERIOD
        address = sum(level(text, f"a{bit}", start + 0.6) << bit for bit in range(4))
        assert address == word
        assert level(text, "wl_en", start + 1.0) == enable
        assert level(text, "iso", start + 1.0) == iso
        assert level(text, "pre_n", start + 1.0) == enable
        if enable and not iso:
            addresses.append(address)
    assert sorted(addresses) == list(range(16))


def test_bench_loads_each_word_line_with_its_row_of_access_gates():
    text = gen_row_decoder.bench()
    access = gen_row_decoder.gen_benches.access_devices()
    assert not re.search(r"^x\S+ .* bitcell$", text, re.M | re.I)
    for word in range(16):
        gates = re.findall(rf"^X\S+ \S+ wl{word} \S+ 0 (.*)$", text, re.M)
        assert len(gates) == 32
        assert sorted(set(gates)) == sorted({" ".join(fields[5:]) for fields in access})
        assert re.search(rf"^cw{word} wl{word} 0 {gen_row_decoder.WIRE_WORD_FF}f$", text, re.M)


def test_bench_loads_rwl_with_the_replica_column_and_its_wire():
    text = gen_row_decoder.bench()
    assert re.search(r"^\.include \.\./spice/replica_column\.sp$", text, re.M)
    assert re.search(r"^xdut a0 a1 a2 a3 wl_en iso (wl\d+ ){16}rwl vddp 0 row_decoder$", text, re.M)
    assert re.search(r"^x\S+ rwl rbl pre_n vddp 0 replica_column$", text, re.M)
    assert re.search(rf"^c\S+ rwl 0 {gen_row_decoder.gen_netlists.WIRE_ROW_FF}f$", text, re.M)
    assert re.search(r"^xbpre_n pre_n pre_n_in vbench 0 sg13g2_buf_4$", text, re.M)


def test_bench_counts_rwl_among_its_checks():
    text = gen_row_decoder.bench()
    steps = len(gen_row_decoder.STEPS)
    assert f"if done = {steps * 17}" in text
    assert "let peak = vecmax(v(rwl)[first,last])" in text
    assert "if timed = 16" in text
    assert 'echo "rwl_skew_ns = $&skew"' in text
    assert "set num_threads=1" in text


def test_committed_files_are_current():
    print("comparing the committed netlist and testbench with the generator")
    assert gen_row_decoder.main(["--check"]) == 0


@pytest.mark.parametrize("content", [None, "* row decoder\n.subckt row_decoder\n"])
def test_missing_or_garbled_netlist_fails_the_check(tmp_path, content):
    netlist = tmp_path / "row_decoder.sp"
    if content is not None:
        netlist.write_text(content)
    status = gen_row_decoder.main(["--check", "--netlist", str(netlist), "--bench", str(ROOT / "benches" / "decoder.sp")])
    assert status == 1


def test_word_line_wire_is_the_macro_estimate():
    print("the decoder bench's word-line wire equals 16 times a load column's wl0 wire")
    load = (ROOT / "spice/column_load.sp").read_text()
    wire = re.search(r"^Cwire_wl0 wl0 vss (\S+)f$", load, re.M | re.I)
    assert wire and gen_row_decoder.WIRE_WORD_FF == pytest.approx(16 * float(wire[1]), abs=0.05)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    gdstk = pytest.importorskip("gdstk")
    path = tmp_path_factory.mktemp("layout") / "row_decoder.gds"
    print("drawing the row decoder")
    subprocess.run([sys.executable, str(ROOT / "layout" / "row_decoder.py"), "-o", str(path)], check=True)
    library = gdstk.read_gds(str(path))
    cells = {cell.name: cell for cell in library.cells}
    assert "row_decoder" in cells
    return cells["row_decoder"]


def pins(cell):
    """Label text to (layer, x, y) for the labels of the top cell."""
    return {label.text: (label.layer, label.origin[0], label.origin[1]) for label in cell.labels}


def test_every_schematic_port_is_labelled_in_the_top_cell(drawn):
    ports = re.search(r"^\.subckt row_decoder (.*)$", gen_row_decoder.netlist(), re.M).group(1).split()
    assert sorted(pins(drawn)) == sorted(ports)


def test_word_lines_leave_on_metal3_at_the_cell_rows(drawn):
    print("checking 16 word-line pins against the cell rows")
    labels = pins(drawn)
    metal3 = [p.bounding_box() for p in drawn.polygons if (p.layer, p.datatype) == (30, 0)]
    for row in range(16):
        layer, x, y = labels[f"wl{row}"]
        assert layer == 30 and x < 0
        assert y == pytest.approx(1.59 * row + 0.795, abs=0.003)
        assert any(abs(x1) < 1e-6 and y0 < y < y1 for (_, y0), (x1, y1) in metal3)


def test_rwl_stays_clear_of_the_column_tie_rails(drawn):
    layer, _, y = pins(drawn)["rwl"]
    assert layer == 30
    for (x0, y0), (x1, y1) in (p.bounding_box() for p in drawn.polygons if (p.layer, p.datatype) == (30, 0)):
        if x1 > -0.5:
            assert y1 <= 26.13 - 0.21 or y0 >= 26.97 + 0.21


def test_only_word_lines_reach_the_right_edge(drawn):
    for polygon in drawn.polygons:
        (_, _), (x1, _) = polygon.bounding_box()
        if polygon.layer == 30:
            continue
        assert x1 <= -0.34 + 1e-6, f"layer {polygon.layer}/{polygon.datatype} reaches x = {x1}"

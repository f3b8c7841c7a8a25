"""Tests of the row decoder netlist and testbench generator."""

import re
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

"""Results table tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import results_table  # noqa: E402


def test_every_drawn_block_of_the_bench_is_named():
    text = results_table.netlist("bitline", {"column", "row_decoder", "replica_column", "timing"})
    print(text)
    assert text == ("extracted column (bit 0), row decoder, replica column, timing block; "
                    "leaf cells schematic")


def test_a_block_configuration_says_the_rest_is_schematic():
    text = results_table.netlist("bitline", {"timing"})
    print(text)
    assert text == "extracted timing block; the rest schematic"


def test_an_undrawn_block_of_the_bench_leaves_the_rest_schematic():
    text = results_table.netlist("macro", {"column", "row_decoder", "replica_column", "timing"})
    print(text)
    assert text == ("extracted column (bit 0), row decoder, replica column, timing block; "
                    "the rest schematic")


def test_a_bench_with_no_drawn_block_is_schematic():
    assert results_table.netlist("read_snm", {"column"}) == "schematic"


def test_an_unknown_bench_is_refused():
    with pytest.raises(ValueError):
        results_table.netlist("noise", {"column"})


def test_configurations_list_their_drawn_cells():
    rows, drawn = results_table.load("fusret")
    print(sorted(drawn))
    assert drawn == {"column", "row_decoder", "replica_column", "timing"}
    assert rows

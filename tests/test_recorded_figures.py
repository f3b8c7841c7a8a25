"""Tests of the recorded runs' cell check."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import macro_sequence as seq  # noqa: E402
from macro_check import CheckError  # noqa: E402
from recorded_figures import cell_errors, read_cells  # noqa: E402

MOMENT = "49.5n"


def rows(flip=None, drop=None, copy=None):
    """Cell rows holding the initial pattern at one check time."""
    words = seq.initial_words()
    result = [["vdda", MOMENT, "1.2"]]
    for bit in range(seq.BITS):
        for word in range(seq.WORDS):
            one = (words[word] >> bit) & 1
            if (bit, word) == flip:
                one = 1 - one
            if (bit, word) == drop:
                continue
            row = ["cell", MOMENT, str(bit), str(word), f"{one * 1.2:g}"]
            result.append(row)
            if (bit, word) == copy:
                result.append(list(row))
    return result


def test_pattern_held_gives_no_error():
    errors, vdda = cell_errors(rows())
    assert errors == {MOMENT: 0}
    assert vdda == {MOMENT: 1.2}


@pytest.mark.parametrize("cell", [(0, 0), (15, 15)])
def test_one_flipped_cell_is_one_error(cell):
    assert cell_errors(rows(flip=cell)) == ({MOMENT: 1}, {MOMENT: 1.2})


def test_repeated_row_hiding_a_missing_one_fails():
    with pytest.raises(CheckError):
        cell_errors(rows(drop=(3, 4), copy=(3, 5)))


def test_missing_row_fails():
    with pytest.raises(CheckError):
        cell_errors(rows(drop=(7, 7)))


def test_unmeasured_value_fails():
    broken = rows()
    broken[5][4] = "no"
    with pytest.raises(CheckError):
        cell_errors(broken)


def test_garbled_and_missing_files_fail(tmp_path):
    garbled = tmp_path / "cells.txt"
    garbled.write_text("check time bit word volts\ncell 49.5n 0 0\n")
    with pytest.raises(CheckError):
        read_cells(garbled)
    with pytest.raises(CheckError):
        read_cells(tmp_path / "absent.txt")

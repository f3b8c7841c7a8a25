"""Column layout picture tests"""

import os
import subprocess
import sys

import matplotlib.pyplot as plt
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
SCRIPT = os.path.join(ROOT, "scripts", "plot_layout.py")
GDS = os.path.join(ROOT, "build", "layout", "column.gds")


@pytest.fixture(scope="module")
def gds():
    # Build the column through make, which leaves an up-to-date GDS alone
    result = subprocess.run(["make", "layout", f"PYTHON={sys.executable}"], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr, end="")
    assert result.returncode == 0, f"make layout failed:\n{result.stderr}"
    assert os.path.isfile(GDS)
    return GDS


def run_plot(*arguments):
    result = subprocess.run([sys.executable, SCRIPT, *map(str, arguments)], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr, end="")
    return result


def test_column_picture(gds, tmp_path):
    png = tmp_path / "column_layout.png"
    result = run_plot(gds, "column", png)
    assert result.returncode == 0, result.stderr
    assert png.is_file()

    # Check the picture reads along the page and stays small
    height, width = plt.imread(png).shape[:2]
    kilobytes = png.stat().st_size / 1024
    print(f"picture {width} x {height} pixels, {kilobytes:.0f} kB")
    assert 1000 <= width <= 2000
    assert 500 <= height < width
    assert 20 < kilobytes < 300


def test_missing_cell(gds, tmp_path):
    png = tmp_path / "column_layout.png"
    result = run_plot(gds, "no_such_cell", png)
    assert result.returncode != 0
    assert "has no cell no_such_cell" in result.stderr
    assert not png.exists()


def test_missing_files(gds, tmp_path):
    png = tmp_path / "column_layout.png"
    result = run_plot(tmp_path / "missing.gds", "column", png)
    assert result.returncode != 0
    assert "missing.gds is missing" in result.stderr

    result = run_plot(gds, "column", png, "--layers", tmp_path / "missing.lyp")
    assert result.returncode != 0
    assert "missing.lyp are missing" in result.stderr
    assert not png.exists()

"""Sizing table arithmetic tests"""

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import sizing_tables as tables  # noqa: E402

THERMAL = 0.02585


def test_subthreshold_gm_over_id():
    slope = 1.4
    vgs = np.linspace(0.0, 0.3, 301)
    current = 1e-9 * np.exp(vgs / (slope * THERMAL))
    ratio = tables.gm_over_id(current, vgs)
    print(f"subthreshold gm/ID {ratio[150]:.3f} 1/V")
    assert ratio[150] == pytest.approx(1 / (slope * THERMAL), rel=1e-3)


def test_square_law_gm_over_id():
    threshold = 0.4
    vgs = np.linspace(0.5, 1.2, 701)
    current = 2e-4 * (vgs - threshold) ** 2
    ratio = tables.gm_over_id(current, vgs)
    index = np.argmin(np.abs(vgs - 0.9))
    print(f"square-law gm/ID at 0.9 V {ratio[index]:.4f} 1/V")
    assert ratio[index] == pytest.approx(2 / (0.9 - threshold), rel=1e-3)


def test_pmos_sign_is_ignored():
    vgs = np.linspace(0.5, 1.2, 701)
    current = -2e-4 * (vgs - 0.4) ** 2
    assert np.all(tables.gm_over_id(current, vgs)[1:-1] > 0)


def test_output_conductance():
    slope = 0.1
    current = 1e-4
    low = current * (1 + slope * 0.59)
    high = current * (1 + slope * 0.61)
    gds = tables.output_conductance(np.array([low]), np.array([high]), 0.02)
    assert gds[0] == pytest.approx(current * slope, rel=1e-9)
    assert tables.output_conductance(np.array([high]), np.array([low]), 0.02)[0] < 0


def test_charge_delay():
    assert tables.charge_delay(2e-15, 0.6, 1e-4) == pytest.approx(12e-12)
    assert tables.charge_delay(2e-15, 0.6, -1e-4) == pytest.approx(12e-12)


def test_threshold_at_current():
    vgs = np.linspace(0.0, 0.8, 81)
    current = 1e-9 * np.exp(vgs / 0.05)
    level = 1e-9 * np.exp(0.437 / 0.05)
    assert tables.threshold_at_current(current, vgs, level) == pytest.approx(0.437, abs=1e-6)


def test_threshold_outside_sweep_fails():
    vgs = np.linspace(0.0, 0.8, 81)
    current = 1e-9 * np.exp(vgs / 0.05)
    with pytest.raises(ValueError):
        tables.threshold_at_current(current, vgs, 1.0)
    with pytest.raises(ValueError):
        tables.threshold_at_current(current, vgs, 1e-12)


def test_read_table(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text(" v-sweep i(vm0) i(vm1)\n 0.0 1e-9 2e-9\n 0.1 3e-9 4e-9\n")
    table = tables.read_table(str(path))
    assert list(table) == ["v-sweep", "i(vm0)", "i(vm1)"]
    assert table["i(vm1)"][1] == pytest.approx(4e-9)


def test_read_table_garbled_fails(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text(" v-sweep i(vm0) i(vm1)\n 0.0 1e-9\n 0.1 3e-9\n")
    with pytest.raises(ValueError):
        tables.read_table(str(path))
    path.write_text(" v-sweep i(vm0)\n 0.0 abc\n")
    with pytest.raises(ValueError):
        tables.read_table(str(path))


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RuntimeError):
        tables.model_dir()

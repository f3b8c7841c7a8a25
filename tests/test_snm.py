"""SNM extraction tests"""

import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(ROOT, "scripts", "snm.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import snm  # noqa: E402

EDGE = 0.002


def inverter(x, threshold, low=0.0, high=1.0):
    """Steep piecewise-linear inverter switching at threshold."""
    return low + (high - low) * np.clip((threshold + EDGE - x) / (2 * EDGE), 0.0, 1.0)


def butterfly(threshold_q, threshold_qb, points=2001):
    """Curves of inverter qb = f(q) and inverter q = g(qb) on a 1 V rail."""
    sweep = np.linspace(0.0, 1.0, points)
    return (sweep, inverter(sweep, threshold_q)), (sweep, inverter(sweep, threshold_qb))


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=folder)
    return subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


# The lobe near q = 0 is bounded by q < threshold_q and qb > threshold_qb, the lobe
# near q = 1 by q > threshold_q and qb < threshold_qb, so each square side is known.

@pytest.mark.parametrize("threshold_q, threshold_qb, expected", [
    (0.50, 0.50, 0.50),
    (0.35, 0.45, 0.35),
    (0.65, 0.55, 0.35),
    (0.40, 0.30, 0.30),
    (0.70, 0.80, 0.20),
])
def test_known_square(threshold_q, threshold_qb, expected):
    print(f"thresholds {threshold_q} and {threshold_qb}, expecting {expected} V")
    margin = snm.snm(*butterfly(threshold_q, threshold_qb))
    assert margin == pytest.approx(expected, abs=0.005)


def test_smaller_lobe_in_both_orders():
    first = snm.snm(*butterfly(0.30, 0.40))
    second = snm.snm(*butterfly(0.70, 0.60))
    print(f"small lobe first {first:.4f} V, small lobe second {second:.4f} V")
    assert first == pytest.approx(0.30, abs=0.005)
    assert second == pytest.approx(0.30, abs=0.005)


def test_swapped_axes_change_the_answer():
    q_forced, qb_forced = butterfly(0.35, 0.45)
    swapped = (qb_forced[1], qb_forced[0])
    assert snm.snm(q_forced, swapped) < 0.1


def test_scales_with_rail():
    sweep = np.linspace(0.0, 0.6, 2001)
    q_forced = (sweep, inverter(sweep, 0.25, high=0.6))
    qb_forced = (sweep, inverter(sweep, 0.25, high=0.6))
    assert snm.snm(q_forced, qb_forced) == pytest.approx(0.25, abs=0.005)


def weak_inverter(x):
    """Inverter whose middle has a slope of -1.05, as a weak hv pull-up gives at low supply."""
    return np.interp(x, [0.0, 0.3, 0.4, 0.6, 0.7, 1.0], [1.0, 1.0, 0.605, 0.395, 0.0, 0.0])


def sign_changes(q_forced, qb_forced):
    u_a, v_a = snm.rotate(*q_forced)
    u_b, v_b = snm.rotate(qb_forced[1], qb_forced[0])
    u = np.linspace(max(u_a[0], u_b[0]), min(u_a[-1], u_b[-1]), snm.GRID_POINTS)
    gap = np.interp(u, u_a, v_a) - np.interp(u, u_b, v_b)
    gap = gap[gap != 0]
    return int(np.sum(np.sign(gap[:-1]) != np.sign(gap[1:])))


def test_curves_that_touch_near_the_metastable_point():
    # A small ripple on one curve makes it cross the other three times in the middle.
    sweep = np.linspace(0.0, 1.0, 4001)
    ripple = 0.003 * np.sin(2 * np.pi * (sweep - 0.5) / 0.1) * (np.abs(sweep - 0.5) < 0.1)
    clean = ((sweep, weak_inverter(sweep)), (sweep, weak_inverter(sweep)))
    rippled = ((sweep, weak_inverter(sweep)), (sweep, weak_inverter(sweep) + ripple))
    expected = snm.snm(*clean)
    margin = snm.snm(*rippled)
    print(f"crossings {sign_changes(*clean)} clean, {sign_changes(*rippled)} rippled; "
          f"SNM {expected * 1000:.1f} mV clean, {margin * 1000:.1f} mV rippled")
    assert sign_changes(*rippled) >= 3
    assert expected > 0.15
    assert margin == pytest.approx(expected, abs=0.005)


def test_single_lobe_is_zero():
    sweep = np.linspace(0.0, 1.0, 2001)
    q_forced = (sweep, inverter(sweep, 0.5))
    qb_forced = (sweep, 0.9 - 0.1 * sweep)
    assert snm.snm(q_forced, qb_forced) == 0.0


def test_reads_case_files():
    result = run_script(os.path.join(CASES, "snm_steps"))
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    value = float(result.stdout.split("snm_mv =")[1])
    assert value == pytest.approx(350.0, abs=8.0)


@pytest.mark.parametrize("case", ["snm_garbled", "snm_empty", "snm_short", "snm_swapped"])
def test_bad_input_fails(case):
    result = run_script(os.path.join(CASES, case))
    print(result.stderr)
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout
    assert result.stderr.strip()


def test_missing_input_fails(tmp_path):
    result = run_script(str(tmp_path))
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert "snm_mv" not in result.stdout


def test_unset_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout

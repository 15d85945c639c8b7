"""Tests of the read SNM measurement."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import snm_margin  # noqa: E402

SCRIPT = ROOT / "benches" / "snm_margin.py"
CASES = ROOT / "tests" / "cases"
SUPPLY = 1.8


def step_butterfly(threshold_right, threshold_left, points=1801):
    """Two ideal inverters: QB = f(Q) steps at threshold_right, Q = f(QB) at threshold_left."""
    sweep = np.linspace(0.0, SUPPLY, points)
    out_right = np.where(sweep < threshold_right, SUPPLY, 0.0)
    out_left = np.where(sweep < threshold_left, SUPPLY, 0.0)
    return sweep, out_left, out_right


def write_butterfly(path, sweep, out_left, out_right):
    with open(path, "w") as handle:
        handle.write(" v-sweep v(outl) v(outr)\n")
        for row in zip(sweep, out_left, out_right):
            handle.write(" ".join(f"{value:.7e}" for value in row) + "\n")


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)


def test_step_lobes_known_answer():
    print("checking both lobes of a step butterfly")
    lobe_q0, lobe_q1 = snm_margin.lobes(*step_butterfly(0.6, 0.9))

    # Upper left is min(0.6, 1.8 - 0.9), lower right min(1.8 - 0.6, 0.9)
    assert lobe_q0 == pytest.approx(0.6, abs=2e-3)
    assert lobe_q1 == pytest.approx(0.9, abs=2e-3)


def logistic(sweep, threshold, width):
    return SUPPLY / (1 + np.exp((sweep - threshold) / width))


def corner_search(sweep, f_upper, f_left):
    """Side of the largest square in the upper left lobe, found in the plane itself.

    The square's lower left corner sits on Q = f_left(QB) and its upper right
    corner may not pass QB = f_upper(Q); bisect the side from each corner.
    """
    best = 0.0
    for corner in np.linspace(0.0, SUPPLY, 1801):
        left = np.interp(corner, sweep, f_left)
        low, high = 0.0, SUPPLY
        for _ in range(40):
            side = 0.5 * (low + high)
            if corner + side <= np.interp(left + side, sweep, f_upper):
                low = side
            else:
                high = side
        best = max(best, low)
    return best


def test_smooth_curves_symmetric():
    print("checking that a symmetric butterfly gives equal lobes")
    sweep = np.linspace(0.0, SUPPLY, 901)
    out = logistic(sweep, 0.8, 0.05)
    lobe_q0, lobe_q1 = snm_margin.lobes(sweep, out, out)
    assert lobe_q0 == pytest.approx(lobe_q1, abs=1e-6)
    assert lobe_q0 == pytest.approx(corner_search(sweep, out, out), abs=2e-3)


def test_smooth_curves_against_corner_search():
    print("checking an unequal smooth butterfly against a search of squares")
    sweep = np.linspace(0.0, SUPPLY, 901)
    out_right = logistic(sweep, 0.95, 0.06)
    out_left = logistic(sweep, 0.7, 0.04)
    lobe_q0, lobe_q1 = snm_margin.lobes(sweep, out_left, out_right)

    # The lower right lobe is the upper left one with Q and QB swapped
    expected_q0 = corner_search(sweep, out_right, out_left)
    expected_q1 = corner_search(sweep, out_left, out_right)
    print(f"lobes {lobe_q0:.4f} and {lobe_q1:.4f} V, search {expected_q0:.4f} and {expected_q1:.4f} V")
    assert expected_q1 < expected_q0 - 0.1
    assert lobe_q0 == pytest.approx(expected_q0, abs=2e-3)
    assert lobe_q1 == pytest.approx(expected_q1, abs=2e-3)


@pytest.mark.parametrize(
    "threshold_right, threshold_left, expected, smaller",
    [
        (0.6, 0.9, 600.0, "snm_q0_mv"),
        (1.0, 0.5, 500.0, "snm_q1_mv"),
    ],
)
def test_smaller_lobe_picked(tmp_path, threshold_right, threshold_left, expected, smaller):
    print(f"checking that the smaller lobe is reported, expected from {smaller}")
    write_butterfly(tmp_path / "butterfly.txt", *step_butterfly(threshold_right, threshold_left))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["snm_mv"]) == pytest.approx(expected, abs=2.0)
    assert float(figures[smaller]) == pytest.approx(expected, abs=2.0)


def test_missing_lobe_gives_zero():
    print("checking that a monostable butterfly gives 0")
    sweep = np.linspace(0.0, SUPPLY, 901)
    out_right = np.where(sweep < 0.6, SUPPLY, 0.0)
    out_left = np.full_like(sweep, 0.1)
    lobe_q0, lobe_q1 = snm_margin.lobes(sweep, out_left, out_right)
    assert lobe_q0 > 0.4
    assert lobe_q1 == 0.0


def test_simulator_output():
    print("checking a butterfly written by the snm bench at tt")
    sweep, out_left, out_right = snm_margin.read_butterfly(CASES / "butterfly_tt.txt")
    lobe_q0, lobe_q1 = snm_margin.lobes(sweep, out_left, out_right)
    assert lobe_q0 == pytest.approx(lobe_q1, abs=1e-3)
    assert lobe_q0 == pytest.approx(corner_search(sweep, out_right, out_left), abs=2e-3)


def test_sweep_stopped_short_fails(tmp_path):
    print("checking that a butterfly cut off at 1.2 V fails")
    sweep, out_left, out_right = step_butterfly(0.6, 0.9)
    kept = sweep <= 1.2
    write_butterfly(tmp_path / "butterfly.txt", sweep[kept], out_left[kept], out_right[kept])
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout


def test_missing_file_fails(tmp_path):
    print("checking that a missing file fails")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout


@pytest.mark.parametrize(
    "text",
    [
        "",
        " v-sweep v(outl) v(outr)\n 0.0 1.8 1.8\n 0.1 1.7 1.7\n",
        " v-sweep v(outl) v(outr)\n" + "".join(f" {k / 100} 1.8\n" for k in range(100)),
        " v-sweep v(outl) v(outr)\n" + "".join(f" {k / 100} 1.8 x\n" for k in range(100)),
        " v-sweep v(outl) v(outr)\n" + "".join(f" {(k % 50) / 100} 1.8 1.8\n" for k in range(100)),
        " v-sweep v(outl) v(outr)\n" + "".join(f" {k / 100} nan 1.8\n" for k in range(100)),
        " v-sweep v(outl) v(outr)\n" + "".join(f" {k / 100} 1.8 1.8\n" for k in range(181)) + "Note: simulation interrupted\n",
    ],
    ids=["empty", "short", "two_columns", "garbled", "not_increasing", "not_finite", "garbled_tail"],
)
def test_bad_file_fails(tmp_path, text):
    print("checking that a bad file fails")
    (tmp_path / "butterfly.txt").write_text(text)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout

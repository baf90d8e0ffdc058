# ==============================================================================
# test_coverage.py    Tests of the tuning range under mismatch seeds
# ==============================================================================
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
for folder in ("benches", "benches/tuning"):
    sys.path.insert(0, str(ROOT / folder))
sys.path.insert(0, str(ROOT))
from measure import coverage  # noqa: E402
import seeds  # noqa: E402

NOMINAL = (2.70e9, 4.30e9)


def test_worst_takes_highest_slowest_and_lowest_fastest():
    by_seed = {1: (2.80e9, 4.40e9), 2: (2.95e9, 4.10e9), 3: (2.60e9, 4.20e9)}
    found = coverage.worst_range(NOMINAL, by_seed)
    assert found["fmin"] == 2.95e9 and found["fmin_seed"] == 2
    assert found["fmax"] == 4.10e9 and found["fmax_seed"] == 2


def test_worst_in_either_seed_order():
    first = {1: (2.90e9, 4.05e9), 2: (2.75e9, 4.25e9)}
    second = {1: (2.75e9, 4.25e9), 2: (2.90e9, 4.05e9)}
    assert coverage.worst_range(NOMINAL, first)["fmin_seed"] == 1
    assert coverage.worst_range(NOMINAL, second)["fmin_seed"] == 2
    assert coverage.worst_range(NOMINAL, first)["fmax"] == 4.05e9
    assert coverage.worst_range(NOMINAL, second)["fmax"] == 4.05e9


def test_nominal_wins_when_seeds_are_better():
    found = coverage.worst_range(NOMINAL, {1: (2.60e9, 4.50e9)})
    assert (found["fmin"], found["fmin_seed"]) == (NOMINAL[0], None)
    assert (found["fmax"], found["fmax_seed"]) == (NOMINAL[1], None)


def test_margins_sign():
    low, high = coverage.margins_pct(2.91e9, 4.2e9, 3.0e9, 4.0e9)
    assert low == pytest.approx(3.0)
    assert high == pytest.approx(5.0)
    low, high = coverage.margins_pct(3.09e9, 3.8e9, 3.0e9, 4.0e9)
    assert low == pytest.approx(-3.0) and high == pytest.approx(-5.0)


def test_swapped_or_missing_seed_values_fail():
    with pytest.raises(ValueError, match="not below"):
        coverage.worst_range(NOMINAL, {1: (4.3e9, 2.7e9)})
    with pytest.raises(ValueError, match="positive"):
        coverage.worst_range(NOMINAL, {1: (float("nan"), 4.3e9)})
    with pytest.raises(ValueError, match="positive"):
        coverage.worst_range(NOMINAL, {1: (None, 4.3e9)})
    with pytest.raises(ValueError, match="no seeds"):
        coverage.worst_range(NOMINAL, {})


def test_shift_and_spread():
    shifts = coverage.shifts_pct(4.0e9, {1: 4.1e9, 2: 3.9e9, 3: 4.0e9})
    assert shifts == pytest.approx({1: 2.5, 2: -2.5, 3: 0.0})
    assert coverage.three_sigma_pct(shifts) == pytest.approx(3 * 2.5)
    with pytest.raises(ValueError, match="two or more"):
        coverage.three_sigma_pct({1: 1.0})


def test_seed_schedule_runs_slowest_then_fastest():
    plan = seeds.schedule()
    assert [(s["bias"], s["medium"], s["fine"]) for s in plan] == [(0, 31, 64), (15, 0, 0)]
    # three rising edges fit the slow window at 1.45 GHz whatever the phase
    assert plan[0]["window"] * 1.45e9 >= 3
    assert all(s["window"] < s["length"] for s in plan)


def test_report_lines_and_worst():
    table = {(0, 31, 64): 2.70e9, (0, 0, 0): 3.1e9, (15, 31, 64): 3.6e9, (15, 0, 0): 4.30e9}
    by_seed = {seed: (2.70e9 * (1 + 0.01 * k), 4.30e9 * (1 - 0.01 * k))
               for seed, k in zip(range(1, 11), np.linspace(-2, 2, 10))}
    lines, worst = seeds.report(table, by_seed, (2.70e9, 4.30e9), 3.0e9, 4.0e9)
    assert worst["fmin_seed"] == 10 and worst["fmax_seed"] == 10
    assert worst["fmin"] == pytest.approx(2.754e9)
    assert worst["margin_low_pct"] == pytest.approx(100 * (3.0 - 2.754) / 3.0)
    assert sum(line.startswith("#   10") for line in lines) == 1
    assert any("3 sigma" in line for line in lines)


def test_shift_is_taken_from_the_reference_run():
    table = {(0, 31, 64): 2.60e9, (15, 0, 0): 4.40e9}
    by_seed = {1: (2.727e9, 4.257e9), 2: (2.673e9, 4.343e9)}
    lines, _ = seeds.report(table, by_seed, (2.70e9, 4.30e9), 3.0e9, 4.0e9)
    row = next(line for line in lines if line.startswith("#    1")).split()
    assert float(row[3]) == pytest.approx(1.0, abs=0.01)
    assert float(row[5]) == pytest.approx(-1.0, abs=0.01)

# ==============================================================================
# test_lock_windows.py Tests of the lock-window statistics
# ==============================================================================
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
from measure import lock_windows  # noqa: E402


def good():
    return lock_windows.read_windows(CASES / "lock_windows_good.txt")


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_windows_judged_with_lock_high_only():
    found = lock_windows.window_figures(good())
    assert found == {"windows": 4, "run_max": 47, "balance_max": 44, "count_error_max": 2}


def test_a_window_with_lock_low_does_not_count():
    table = good()
    table[0, 5] = 1.0
    found = lock_windows.window_figures(table)
    assert (found["run_max"], found["balance_max"], found["count_error_max"]) == (90, 64, 5)


def test_balance_either_way():
    late = good()[2:3]
    early = late.copy()
    early[0, 2], early[0, 3] = late[0, 3], late[0, 2]
    assert lock_windows.window_figures(late)["balance_max"] == 44
    assert lock_windows.window_figures(early)["balance_max"] == 44


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_several_in_either_order(order):
    parts = [{"windows": 3, "run_max": 40, "balance_max": 12, "count_error_max": 0},
             {"windows": 5, "run_max": 25, "balance_max": 30, "count_error_max": 1}]
    worst = lock_windows.worst_figures([parts[k] for k in order])
    assert worst == {"windows": 8, "run_max": 40, "balance_max": 30, "count_error_max": 1}


def test_exceedances_count_locked_windows_strictly_over():
    runs, balances = lock_windows.exceedances(good(), (41, 40, 47), (36, 35))
    assert runs == {41: 1, 40: 2, 47: 0}
    assert balances == {36: 1, 35: 2}


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name, words", [
    ("lock_windows_ragged.txt", "fields"),
    ("lock_windows_garbled.txt", "unreadable"),
    ("lock_windows_backwards.txt", "do not rise"),
    ("lock_windows_negative.txt", "below zero"),
    ("lock_windows_no_header.txt", "header"),
    ("lock_windows_bad_locked.txt", "neither 0 nor 1"),
])
def test_bad_tables_fail(name, words):
    with pytest.raises(ValueError, match=words):
        lock_windows.read_windows(CASES / name)


def test_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        lock_windows.read_windows(tmp_path / "windows.txt")


def test_no_locked_window_fails():
    table = good()
    table[:, 5] = 0.0
    with pytest.raises(ValueError, match="lock high"):
        lock_windows.window_figures(table)


def test_nothing_to_combine_fails():
    with pytest.raises(ValueError):
        lock_windows.worst_figures([])


def test_wrong_columns_fail():
    with pytest.raises(ValueError, match="columns"):
        lock_windows.window_figures(np.zeros((3, 5)))

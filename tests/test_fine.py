# ==============================================================================
# test_fine.py        Tests of the fine-bank step statistics
# ==============================================================================
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from measure import fine  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
START = 3.5e9


def sweep(steps_pct):
    """Frequencies of codes 0, 1, 2 ... from steps in % of the lower code."""
    frequency = [START]
    for step in steps_pct:
        frequency.append(frequency[-1] * (1 - step / 100))
    return np.array(frequency)


def test_known_steps():
    steps = [0.026, 0.030, 0.022, 0.026]
    found = fine.steps_pct(sweep(steps))
    np.testing.assert_allclose(found, steps, rtol=1e-9)


def test_slower_code_is_a_positive_step():
    assert fine.steps_pct([3.5e9, 3.499e9])[0] > 0
    assert fine.steps_pct([3.499e9, 3.5e9])[0] < 0


def test_worst_steps_in_both_orders():
    steps = [0.02, 0.04, 0.03, -0.01, 0.025, 0.03]
    forward = fine.statistics(np.arange(7), sweep(steps))
    assert forward["step_max_pct"] == pytest.approx(0.04)
    assert forward["step_max_code"] == 1
    assert forward["step_min_pct"] == pytest.approx(-0.01)
    assert forward["step_min_code"] == 3

    backward = fine.statistics(np.arange(7), sweep(steps[::-1]))
    assert backward["step_max_pct"] == pytest.approx(0.04)
    assert backward["step_max_code"] == 4
    assert backward["step_min_pct"] == pytest.approx(-0.01)
    assert backward["step_min_code"] == 2


def test_range_about_the_middle_code():
    # 64 steps of 0.026 %, so each half is near 32 steps
    found = fine.statistics(np.arange(65), sweep([0.026] * 64))
    assert found["step_mean_pct"] == pytest.approx(0.026)
    assert found["fine_range_pct"] == pytest.approx(64 * 0.026, rel=0.01)
    assert found["half_range_pct"] == pytest.approx(32 * 0.026, rel=0.01)


def test_half_range_takes_the_narrower_side():
    steps = [0.03] * 32 + [0.02] * 32
    found = fine.statistics(np.arange(65), sweep(steps))
    assert found["half_range_pct"] == pytest.approx(32 * 0.02, rel=0.01)
    found = fine.statistics(np.arange(65), sweep(steps[::-1]))
    assert found["half_range_pct"] == pytest.approx(32 * 0.02, rel=0.01)


def test_drift_margin():
    assert fine.drift_margin_pct(0.83, 0.8, 0.13) == pytest.approx(0.30)
    with pytest.raises(ValueError):
        fine.drift_margin_pct(0.83, -0.8, 0.13)


def test_bad_sweeps_fail():
    with pytest.raises(ValueError):
        fine.steps_pct([3.5e9])
    with pytest.raises(ValueError):
        fine.steps_pct([3.5e9, np.nan, 3.4e9])
    with pytest.raises(ValueError):
        fine.steps_pct([3.5e9, 0.0])
    with pytest.raises(ValueError, match="codes"):
        fine.statistics([0, 2, 1, 3], sweep([0.02, 0.02, 0.02]))
    with pytest.raises(ValueError, match="length"):
        fine.statistics(np.arange(4), sweep([0.02, 0.02]))


def test_table_round_trip(tmp_path):
    frequencies = sweep([0.026] * 8)
    path = tmp_path / "fine.csv"
    fine.write_table(path, 7, 12, frequencies)
    assert path.read_text().splitlines()[0] == "bias,medium,fine,freq_hz"
    bias, medium, codes, found = fine.read_table(path)
    assert (bias, medium) == (7, 12)
    np.testing.assert_array_equal(codes, np.arange(9))
    np.testing.assert_allclose(found, frequencies, rtol=1e-9)


@pytest.mark.parametrize("name", ["fine_missing_header.csv", "fine_garbled.csv",
                                  "fine_two_bands.csv", "fine_header_only.csv"])
def test_bad_tables_fail(name):
    with pytest.raises(ValueError):
        fine.read_table(CASES / name)


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        fine.read_table(tmp_path / "fine.csv")

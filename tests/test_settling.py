# ==============================================================================
# test_settling.py    Tests of settling time and release steps
# ==============================================================================
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from measure import settling  # noqa: E402

TAU   = 20e-9
FINAL = 2.0e-3
START = 100e-9


def decay(final=FINAL, first=0.0, stop=1e-6):
    # uneven samples, an exponential approach from first to final after START
    steps = np.random.default_rng(3).uniform(0.2e-9, 1.5e-9, 2000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    values = np.where(time < START, first,
                      final + (first - final) * np.exp(-(time - START) / TAU))
    return time, values


def test_settle_time_of_an_exponential():
    time, values = decay()
    found = settling.settle_time(time, values, FINAL, 0.005, START, time[-1])
    assert found == pytest.approx(TAU * np.log(200), rel=0.01)


def test_settle_time_from_above_and_below_alike():
    time, rising = decay(first=0.0)
    _, falling = decay(first=2 * FINAL)
    up = settling.settle_time(time, rising, FINAL, 0.005, START, time[-1])
    down = settling.settle_time(time, falling, FINAL, 0.005, START, time[-1])
    assert up == pytest.approx(down, rel=0.01)


def test_tighter_band_takes_longer():
    time, values = decay()
    loose = settling.settle_time(time, values, FINAL, 0.01, START, time[-1])
    tight = settling.settle_time(time, values, FINAL, 0.001, START, time[-1])
    assert tight - loose == pytest.approx(TAU * np.log(10), rel=0.02)


def test_already_settled_is_zero():
    time, values = decay(first=FINAL)
    assert settling.settle_time(time, values, FINAL, 0.005, START, time[-1]) == 0.0


def test_late_excursion_counts():
    time, values = decay()
    values = values.copy()
    values[(time > 600e-9) & (time < 610e-9)] *= 1.02
    found = settling.settle_time(time, values, FINAL, 0.005, START, time[-1])
    assert 505e-9 < found < 515e-9


def test_never_settled_fails():
    time, values = decay()
    with pytest.raises(ValueError, match="outside"):
        settling.settle_time(time, values, 1.1 * FINAL, 0.005, START, time[-1])


def test_window_outside_wave_fails():
    time, values = decay()
    with pytest.raises(ValueError, match="outside the wave"):
        settling.settle_time(time, values, FINAL, 0.005, START, 2e-6)


def test_garbled_input_fails():
    time, values = decay()
    values = values.copy()
    values[10] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        settling.window_mean(time, values, START, 500e-9)
    clean = np.ones_like(time)
    with pytest.raises(ValueError, match="equal"):
        settling.value_at(time, clean[:-1], 200e-9)
    with pytest.raises(ValueError, match="backwards"):
        settling.value_at(time[::-1], clean, 200e-9)


def test_window_mean_of_a_ramp_and_a_step():
    time = np.linspace(0.0, 4.0, 9)
    assert settling.window_mean(time, 2.0 * time, 1.25, 3.25) == pytest.approx(4.5)
    step = np.where(time < 2.0, 1.0, 3.0)
    assert settling.window_mean(time, step, 0.0, 1.5) == pytest.approx(1.0)
    assert settling.window_mean(time, step, 2.0, 4.0) == pytest.approx(3.0)


def test_largest_deviation_keeps_its_sign():
    time = np.linspace(0.0, 1.0, 101)
    dip = 1.0 - 0.03 * np.exp(-((time - 0.3) / 0.05) ** 2) + 0.01 * (time > 0.8)
    peak = 2.0 - dip
    assert settling.largest_deviation(time, dip, 1.0, 0.0, 1.0) == pytest.approx(-0.03, rel=1e-3)
    assert settling.largest_deviation(time, peak, 1.0, 0.0, 1.0) == pytest.approx(0.03, rel=1e-3)
    assert settling.largest_deviation(time, dip, 1.0, 0.5, 1.0) == pytest.approx(0.01, rel=1e-3)


def test_zero_final_fails():
    time, values = decay()
    with pytest.raises(ValueError, match="final"):
        settling.largest_deviation(time, values, 0.0, START, 500e-9)

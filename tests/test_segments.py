# ==============================================================================
# test_segments.py    Tests of the per-segment frequency
# ==============================================================================
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from measure import segments  # noqa: E402

FIRST  = 3.5e9
SECOND = 3.6e9
SWITCH = 3e-9
STOP   = 6e-9


def stepped(first, second):
    # Uneven steps, with the frequency switched at SWITCH and the phase kept.
    steps = np.random.default_rng(2).uniform(0.5e-12, 3e-12, 5000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < STOP]
    frequency = np.where(time < SWITCH, first, second)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(frequency[:-1] * np.diff(time))))
    return time, 0.25 + 0.2 * np.sin(phase + 0.3)


def test_two_segments_known_frequency():
    time, values = stepped(FIRST, SECOND)
    found = segments.window_frequencies(time, values, 0.25, [(0.5e-9, 2.9e-9), (3.2e-9, 5.9e-9)])
    np.testing.assert_allclose(found, [FIRST, SECOND], rtol=2e-5)


def test_segment_order_follows_windows():
    time, values = stepped(SECOND, FIRST)
    found = segments.window_frequencies(time, values, 0.25, [(3.2e-9, 5.9e-9), (0.5e-9, 2.9e-9)])
    np.testing.assert_allclose(found, [FIRST, SECOND], rtol=2e-5)


def test_level_waveform_followed():
    time, values = stepped(FIRST, FIRST)
    drift = 0.05 * time / STOP
    found = segments.window_frequencies(time, values + drift, 0.25 + drift, [(0.5e-9, 5.5e-9)])
    np.testing.assert_allclose(found, [FIRST], rtol=2e-5)


def test_level_outside_swing_fails():
    time, values = stepped(FIRST, FIRST)
    with pytest.raises(ValueError, match="rising"):
        segments.window_frequencies(time, values, 0.6, [(0.5e-9, 5.5e-9)])


def test_window_outside_wave_fails():
    time, values = stepped(FIRST, FIRST)
    with pytest.raises(ValueError, match="outside"):
        segments.window_frequencies(time, values, 0.25, [(5e-9, 7e-9)])


def test_backward_window_fails():
    time, values = stepped(FIRST, FIRST)
    with pytest.raises(ValueError, match="forward"):
        segments.window_frequencies(time, values, 0.25, [(2e-9, 1e-9)])


def test_garbled_input_fails():
    time, values = stepped(FIRST, FIRST)
    values[100] = np.nan
    with pytest.raises(ValueError):
        segments.window_frequencies(time, values, 0.25, [(0.5e-9, 5.5e-9)])
    with pytest.raises(ValueError):
        segments.window_frequencies([], [], 0.25, [(0.5e-9, 5.5e-9)])
    with pytest.raises(ValueError, match="length"):
        segments.window_frequencies(time, values, values[:-1], [(0.5e-9, 5.5e-9)])

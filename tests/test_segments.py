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


# ------------------------------------------------------------------------------
# Cubic crossings
# ------------------------------------------------------------------------------
def coarse(seed):
    # 3 to 8 ps steps, with a second harmonic so each edge is bent its own way
    steps = np.random.default_rng(seed).uniform(3e-12, 8e-12, 3000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < STOP]
    phase = 2 * np.pi * FIRST * time + 0.3
    return time, 0.25 + 0.2 * np.sin(phase) + 0.05 * np.sin(2 * phase)


@pytest.mark.parametrize("seed", [0, 1, 2])
def test_cubic_crossings_on_coarse_steps(seed):
    time, values = coarse(seed)
    window = [(0.3e-9, 1.3e-9)]
    cubic = segments.window_frequencies(time, values, 0.25, window, interpolation="cubic")
    linear = segments.window_frequencies(time, values, 0.25, window)
    np.testing.assert_allclose(cubic, [FIRST], rtol=2e-6)
    assert abs(cubic[0] / FIRST - 1) < abs(linear[0] / FIRST - 1) / 10


def test_cubic_follows_a_frequency_step():
    time, values = stepped(SECOND, FIRST)
    found = segments.window_frequencies(time, values, 0.25, [(3.2e-9, 5.9e-9), (0.5e-9, 2.9e-9)],
                                        interpolation="cubic")
    np.testing.assert_allclose(found, [FIRST, SECOND], rtol=2e-6)


def test_cubic_keeps_a_crossing_at_the_end():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    difference = np.array([-1.0, 1.0, 2.0, -2.0, -1.0, 1.0])
    np.testing.assert_allclose(segments.cubic_rises(time, difference), [0.5, 4.5])


def test_unknown_interpolation_fails():
    time, values = stepped(FIRST, FIRST)
    with pytest.raises(ValueError, match="interpolation"):
        segments.window_frequencies(time, values, 0.25, [(0.5e-9, 5.5e-9)], interpolation="spline")


def test_cubic_garbled_input_fails():
    time, values = coarse(0)
    values[200] = np.nan
    with pytest.raises(ValueError):
        segments.window_frequencies(time, values, 0.25, [(0.3e-9, 1.3e-9)], interpolation="cubic")

# ==============================================================================
# test_ring_settling.py Tests of the ring settling measurement
# ==============================================================================
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from measure import ring_settling  # noqa: E402

STEP   = 3e-9
STOP   = 12e-9
WINDOW = 1e-9


def ring(before, after, tau, sample=1e-12):
    """A sine whose frequency moves from before to after at STEP with time constant tau."""
    time = np.arange(0.0, STOP, sample)
    since = np.clip(time - STEP, 0.0, None)
    phase = before * np.minimum(time, STEP) + after * since
    if tau > 0:
        phase += (before - after) * tau * (1.0 - np.exp(-since / tau))
    return time, np.sin(2 * math.pi * phase)


@pytest.mark.parametrize("tau", [0.4e-9, 1.0e-9])
@pytest.mark.parametrize("before, after", [(4.0e9, 3.6e9), (3.6e9, 4.0e9)])
def test_time_constant_known(tau, before, after):
    time, node = ring(before, after, tau)
    found = ring_settling.ring_settling(time, node, 0.0, STEP, WINDOW)
    assert found == pytest.approx(tau, rel=0.08)


def test_factor_of_two_is_told_apart():
    time, node = ring(4.0e9, 3.6e9, 0.5e-9)
    short = ring_settling.ring_settling(time, node, 0.0, STEP, WINDOW)
    time, node = ring(4.0e9, 3.6e9, 1.0e-9)
    long = ring_settling.ring_settling(time, node, 0.0, STEP, WINDOW)
    assert 1.8 < long / short < 2.2


def test_immediate_step_reads_under_a_cycle():
    time, node = ring(4.0e9, 3.6e9, 0.0)
    assert ring_settling.ring_settling(time, node, 0.0, STEP, WINDOW) < 0.3e-9


def test_no_step_fails():
    time, node = ring(4.0e9, 4.0e9, 1e-9)
    with pytest.raises(ValueError, match="too little"):
        ring_settling.ring_settling(time, node, 0.0, STEP, WINDOW)


def test_unsettled_ring_fails():
    time, node = ring(4.0e9, 3.6e9, 20e-9)
    with pytest.raises(ValueError):
        ring_settling.ring_settling(time, node, 0.0, STEP, WINDOW)


def test_too_few_edges_fail():
    with pytest.raises(ValueError, match="too few"):
        ring_settling.settling_time([1e-9, 2e-9, 3e-9], 1.5e-9, WINDOW)
    with pytest.raises(ValueError, match="increase"):
        ring_settling.settling_time([1e-9, 2e-9, 2e-9, 3e-9, 4e-9, 5e-9, 6e-9], 3.5e-9, 1e-9)


def test_step_outside_the_edges_fails():
    time, node = ring(4.0e9, 3.6e9, 1e-9)
    with pytest.raises(ValueError, match="inside"):
        ring_settling.ring_settling(time, node, 0.0, STOP - 0.5e-9, WINDOW)


def test_ring_that_swings_after_the_step_fails():
    # 4.0 to 3.2 GHz, then a 60 ns swing of 10 % about the new frequency, as
    # a bias loop that rings would give; a swing read at its turning point
    # would pass
    time = np.arange(0.0, STOP, 1e-12)
    since = np.clip(time - STEP, 0.0, None)
    swing = 0.1 * 3.2e9 * 60e-9 / (2 * math.pi) * (1 - np.cos(2 * math.pi * since / 60e-9))
    phase = 4.0e9 * np.minimum(time, STEP) + 3.2e9 * since - swing
    with pytest.raises(ValueError, match="still moves"):
        ring_settling.ring_settling(time, np.sin(2 * math.pi * phase), 0.0, STEP, WINDOW)

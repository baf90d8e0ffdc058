# ==============================================================================
# ring_settling.py    Frequency settling of a ring after a code step
# ==============================================================================
import math

import numpy as np

from measure import edges

MIN_EDGES = 3
MIN_STEP  = 1e-3                # relative frequency step that can be timed
FINAL_TOLERANCE = 0.02          # of the step, between the last two windows


def window_frequency(rises, start, stop):
    """Mean frequency of the rising edges inside (start, stop)."""
    inside = rises[(rises >= start) & (rises <= stop)]
    if inside.size < MIN_EDGES:
        raise ValueError(f"window ({start:.4e}, {stop:.4e}) holds {inside.size} rising edges, "
                         f"at least {MIN_EDGES} are needed")
    return (inside.size - 1) / (inside[-1] - inside[0])


def settling_time(rises, step_time, window, fraction=math.exp(-1)):
    """Time from step_time until the frequency step is left to within fraction.

    The frequency before the step is the mean over the window that ends at
    step_time, and the final one the mean over the window that ends at the
    last edge, which must agree with the window before it. Each cycle that
    starts after the step gives a frequency at its midpoint, and the first one
    within fraction of the final value is interpolated against the one before
    it (the step itself for the first). With the default fraction a
    first-order response gives its time constant.
    """
    rises = np.asarray(rises, dtype=float)
    if rises.ndim != 1 or rises.size < 2 * MIN_EDGES:
        raise ValueError("too few rising edges to time a step")
    if not np.all(np.isfinite(rises)) or np.any(np.diff(rises) <= 0):
        raise ValueError("edge times must be finite and increase")
    if not 0.0 < fraction < 1.0:
        raise ValueError(f"fraction {fraction} must lie between 0 and 1")
    if not rises[0] < step_time < rises[-1] - 2 * window:
        raise ValueError("the step must lie inside the edges, two windows before the last")

    initial = window_frequency(rises, step_time - window, step_time)
    final = window_frequency(rises, rises[-1] - window, rises[-1])
    if abs(initial - final) < MIN_STEP * final:
        raise ValueError(f"frequency moved {100 * (final / initial - 1):+.3f} %, too little to time")
    earlier = window_frequency(rises, rises[-1] - 2 * window, rises[-1] - window)
    if abs(earlier - final) > FINAL_TOLERANCE * abs(initial - final):
        raise ValueError("the frequency still moves in the last window of the run")

    after = rises[rises >= step_time]
    middles = 0.5 * (after[1:] + after[:-1])
    left = (1.0 / np.diff(after) - final) / (initial - final)

    last_time, last_left = step_time, 1.0
    for instant, value in zip(middles, left):
        if value <= fraction:
            share = (last_left - fraction) / (last_left - value)
            return last_time - step_time + share * (instant - last_time)
        last_time, last_left = instant, value
    raise ValueError("the frequency never came within the fraction of its final value")


def ring_settling(time, node, level, step_time, window, fraction=math.exp(-1)):
    """settling_time on a ring node's crossings of a level (a number or a waveform)."""
    time = np.asarray(time, dtype=float)
    node = np.asarray(node, dtype=float)
    reference = np.full_like(node, float(level)) if np.ndim(level) == 0 else np.asarray(level)
    if reference.shape != node.shape:
        raise ValueError("level waveform and node differ in length")
    rises = edges.crossings(time, node - reference, 0.0, "rise")
    return settling_time(rises, step_time, window, fraction)

# ==============================================================================
# segments.py         Frequency of each code segment on a ring node
# ==============================================================================
import numpy as np

from measure import edges

MIN_EDGES = 3


def window_frequencies(time, values, level, windows):
    """Mean frequency of the rising crossings inside each (start, stop) window.

    level is a number or a waveform sampled with values (for example half of
    vring). Each window must hold at least three rising crossings.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if np.ndim(level) == 0:
        reference = np.full_like(values, float(level))
    else:
        reference = np.asarray(level, dtype=float)
        if reference.shape != values.shape:
            raise ValueError("level waveform and values differ in length")

    # crossings of the difference, so a moving level is followed
    rises = edges.crossings(time, values - reference, 0.0, "rise")

    result = []
    for start, stop in windows:
        if not stop > start:
            raise ValueError(f"window ({start}, {stop}) does not move forward")
        if start < time[0] or stop > time[-1]:
            raise ValueError(f"window ({start}, {stop}) lies outside the wave")
        inside = rises[(rises >= start) & (rises <= stop)]
        if inside.size < MIN_EDGES:
            raise ValueError(f"window ({start}, {stop}) holds {inside.size} rising "
                             f"edges, at least {MIN_EDGES} are needed")
        result.append((inside.size - 1) / (inside[-1] - inside[0]))
    return np.array(result)

# ==============================================================================
# segments.py         Frequency of each code segment on a ring node
# ==============================================================================
import numpy as np

from measure import edges

MIN_EDGES = 3
BISECTIONS = 40


def cubic_rises(time, difference):
    """Rising zero crossings of difference, each from the cubic through four samples.

    A crossing at either end of the wave, with no sample beyond it, keeps the
    straight-line value.
    """
    rises = edges.crossings(time, difference, 0.0, "rise")
    high = difference >= 0.0
    index = np.flatnonzero(np.diff(high.astype(int)) == 1)
    inner = (index >= 1) & (index + 2 < time.size)
    if not np.any(inner):
        return rises

    # cubic in u, where u runs 0 to 1 across the sample pair that crosses
    start = index[inner]
    span = time[start + 1] - time[start]
    points = start[:, None] + np.arange(-1, 3)
    u = (time[points] - time[start][:, None]) / span[:, None]
    powers = u[:, :, None] ** np.arange(4)
    coefficients = np.linalg.solve(powers, difference[points][:, :, None])[:, :, 0]

    # The cubic meets both samples of the pair, so it changes sign between them.
    low, high_u = np.zeros(start.size), np.ones(start.size)
    for _ in range(BISECTIONS):
        middle = (low + high_u) / 2
        value = np.sum(coefficients * middle[:, None] ** np.arange(4), axis=1)
        below = value < 0.0
        low = np.where(below, middle, low)
        high_u = np.where(below, high_u, middle)
    rises[inner] = time[start] + span * (low + high_u) / 2
    return rises


def window_frequencies(time, values, level, windows, interpolation="linear"):
    """Mean frequency of the rising crossings inside each (start, stop) window.

    level is a number or a waveform sampled with values (for example half of
    vring). Each window must hold at least three rising crossings. Crossings
    are placed on a straight line between the two samples, or with
    interpolation="cubic" on the cubic through four.
    """
    if interpolation not in ("linear", "cubic"):
        raise ValueError(f"interpolation must be 'linear' or 'cubic', not {interpolation!r}")
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if np.ndim(level) == 0:
        reference = np.full_like(values, float(level))
    else:
        reference = np.asarray(level, dtype=float)
        if reference.shape != values.shape:
            raise ValueError("level waveform and values differ in length")

    # crossings of the difference, so a moving level is followed
    difference = values - reference
    if interpolation == "cubic":
        rises = cubic_rises(time, difference)
    else:
        rises = edges.crossings(time, difference, 0.0, "rise")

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

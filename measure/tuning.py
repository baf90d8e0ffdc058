# ==============================================================================
# tuning.py           Band coverage and overlap of the DCO codes
# ==============================================================================
import math

FINE_FAST = 0                   # fewest fine cells on, fastest end of a band
FINE_SLOW = 64
MIN_PERIODS = 4                 # whole periods a ring window must hold


def _check(table):
    if not table:
        raise ValueError("empty tuning table")
    for key, value in table.items():
        if len(key) != 3:
            raise ValueError(f"code {key!r} is not (bias, medium, fine)")
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"frequency {value!r} at code {key} is not a positive number")


def _get(table, bias, medium, fine):
    try:
        return table[(bias, medium, fine)]
    except KeyError:
        raise ValueError(f"no frequency at bias {bias}, medium {medium}, fine {fine}") from None


def overlap_pct(slower_top, faster_bottom):
    """Overlap of a slower band's top and a faster band's bottom, in % of the latter.

    Negative is a gap.
    """
    if slower_top <= 0 or faster_bottom <= 0:
        raise ValueError("band edges must be positive frequencies")
    return 100.0 * (slower_top - faster_bottom) / faster_bottom


def bias_span(table, bias, mediums):
    """Slowest and fastest frequency of one bias code over its medium codes."""
    return (_get(table, bias, max(mediums), FINE_SLOW), _get(table, bias, min(mediums), FINE_FAST))


def touching(table, biases, mediums, low, high):
    """Bias codes whose span reaches into low..high."""
    _check(table)
    found = []
    for bias in biases:
        slowest, fastest = bias_span(table, bias, mediums)
        if slowest <= high and fastest >= low:
            found.append(bias)
    return found


def overlaps(table, biases, mediums, bands=None):
    """Every band overlap of the given bias codes, as (kind, bias, medium, pct).

    Medium code m + 1 loads the ring more than m, so band m + 1 is the slower
    one. Bias code b + 1 drives more current, so its slowest band must reach
    below the fastest band of b. bands may hold, for each bias code, the medium
    codes that were measured, and only neighbours within it are compared.
    """
    _check(table)
    mediums = sorted(mediums)
    biases = sorted(biases)
    if len(mediums) < 2:
        raise ValueError("at least two medium codes are needed")
    result = []
    for bias in biases:
        measured = sorted((bands or {}).get(bias, mediums))
        for slower, faster in zip(measured[1:], measured[:-1]):
            if slower != faster + 1:
                continue
            top = _get(table, bias, slower, FINE_FAST)
            bottom = _get(table, bias, faster, FINE_SLOW)
            result.append(("medium", bias, slower, overlap_pct(top, bottom)))
    for lower, upper in zip(biases[:-1], biases[1:]):
        if upper != lower + 1:
            continue
        top = _get(table, lower, mediums[0], FINE_FAST)
        bottom = _get(table, upper, mediums[-1], FINE_SLOW)
        result.append(("bias", upper, mediums[-1], overlap_pct(top, bottom)))
    return result


def smallest_overlap(table, biases, mediums, bands=None):
    found = overlaps(table, biases, mediums, bands)
    if not found:
        raise ValueError("no band pair to compare")
    return min(found, key=lambda item: item[3])


def estimate(table, bias, medium, mediums, fine_share=3.0):
    """Frequency of a band end, interpolated in 1/f between the code's two ends.

    fine_share is the fine range counted in medium steps.
    """
    fast, slow = table[(bias, min(mediums), FINE_FAST)], table[(bias, max(mediums), FINE_SLOW)]
    span = max(mediums) - min(mediums) + fine_share
    return 1 / (1 / fast + (1 / slow - 1 / fast) * (medium - min(mediums)) / span)


def near_band(table, bias, mediums, low, high, guard=0.03, fine_share=3.0):
    """Medium codes whose band, estimated from the ends, reaches low..high.

    A guard band and one neighbour either side keep every pair at the edges.
    """
    chosen = set()
    ordered = sorted(mediums)
    for index, medium in enumerate(ordered):
        top = estimate(table, bias, medium, ordered, fine_share)
        bottom = estimate(table, bias, medium + fine_share, ordered, fine_share)
        if bottom <= high * (1 + guard) and top >= low * (1 - guard):
            chosen.update(ordered[max(0, index - 1):index + 2])
    return sorted(chosen)


def coverage(table, low, high):
    """Lowest and highest frequency, and their margins beyond low and high in %."""
    _check(table)
    fmin = min(table.values())
    fmax = max(table.values())
    return {"fmin": fmin, "fmax": fmax,
            "margin_low_pct": 100.0 * (low - fmin) / low,
            "margin_high_pct": 100.0 * (fmax - high) / high}


# ------------------------------------------------------------------------------
# Ring windows
# ------------------------------------------------------------------------------
def ring_frequency(time, nodes, level, span, minimum=MIN_PERIODS):
    """Mean frequency inside span from the crossings of every ring node.

    nodes maps each node to its samples and level is a number or a waveform
    (half of vring). Each node's rising and falling crossings inside the
    window give whole periods between its first and last crossing, so a
    window of 1.3 periods on the eight nodes of the ring already holds about
    five of them. Fewer than minimum periods in all fails.
    """
    import numpy as np

    from measure import edges

    start, stop = span
    time = np.asarray(time, dtype=float)
    if not stop > start:
        raise ValueError(f"window ({start}, {stop}) does not move forward")
    if time.size < 2 or start < time[0] or stop > time[-1]:
        raise ValueError(f"window ({start}, {stop}) lies outside the wave")
    if not nodes:
        raise ValueError("no ring node given")

    periods, spanned = 0, 0.0
    for name, values in nodes.items():
        values = np.asarray(values, dtype=float)
        reference = values * 0 + np.asarray(level, dtype=float)
        if reference.shape != time.shape:
            raise ValueError(f"node {name} and its level do not match the time axis")
        for edge in ("rise", "fall"):
            found = edges.crossings(time, values - reference, 0.0, edge)
            found = found[(found >= start) & (found <= stop)]
            if found.size >= 2:
                periods += found.size - 1
                spanned += found[-1] - found[0]
    if periods < minimum:
        raise ValueError(f"window ({start}, {stop}) holds {periods} whole periods over "
                         f"the ring nodes, at least {minimum} are needed")
    return periods / spanned


# ------------------------------------------------------------------------------
# Sensitivities
# ------------------------------------------------------------------------------
def relative_slope(first, second, at_first, at_second):
    """(f2 - f1) / mean f / (x2 - x1): a fractional frequency change per unit of x."""
    for value in (first, second):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"frequency {value!r} is not a positive number")
    if not at_second != at_first:
        raise ValueError("the two runs must differ in the swept quantity")
    return (second - first) / (0.5 * (first + second)) / (at_second - at_first)


def modulation(edge_times, tone_hz):
    """Mean frequency and peak frequency deviation at one tone, from edge times.

    Each period between successive edges gives one frequency sample at its
    midpoint. A least-squares fit of a mean, a slow drift and the tone's sine
    and cosine returns (mean, peak deviation), both in Hz.
    """
    import numpy as np

    times = np.asarray(edge_times, dtype=float)
    if times.ndim != 1 or times.size < 9:
        raise ValueError("at least nine edges are needed")
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise ValueError("edge times must be finite and increasing")
    if tone_hz <= 0:
        raise ValueError("the tone must be a positive frequency")
    if (times[-1] - times[0]) * tone_hz < 1.0:
        raise ValueError("the edges must span at least one period of the tone")

    middle = 0.5 * (times[1:] + times[:-1])
    frequency = 1.0 / np.diff(times)
    phase = 2 * np.pi * tone_hz * middle
    centre = middle - middle.mean()
    basis = np.column_stack([np.ones_like(middle), centre, np.sin(phase), np.cos(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, frequency, rcond=None)
    return float(coefficients[0]), float(np.hypot(coefficients[2], coefficients[3]))

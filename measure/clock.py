# ==============================================================================
# clock.py            Duty, I/Q phase and whole-cycle averages
# ==============================================================================
import numpy as np

from measure import edges

MIN_CYCLES = 1


def _cycles(time, values, level, start, stop):
    """Rising edges that bound whole cycles in (start, stop), and the falls between."""
    rises = edges.crossings(time, values, level, "rise")
    falls = edges.crossings(time, values, level, "fall")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < MIN_CYCLES + 1:
        raise ValueError(f"({start:.4g}, {stop:.4g}) holds {rises.size} rising edges, "
                         f"at least {MIN_CYCLES + 1} are needed")
    spacing = np.diff(rises)
    if np.any(np.abs(spacing / np.median(spacing) - 1) > 0.25):
        raise ValueError("rising edges are unevenly spaced; the clock glitches")
    inside = falls[(falls > rises[0]) & (falls < rises[-1])]
    if inside.size != rises.size - 1:
        raise ValueError(f"{inside.size} falling edges between {rises.size} rising edges; "
                         "the clock glitches or is not a clock")
    if np.any((inside <= rises[:-1]) | (inside >= rises[1:])):
        raise ValueError("a cycle holds no falling edge or two")
    return rises, inside


def duty_pct(time, values, level, start, stop):
    """High time over whole cycles, from the first to the last rising edge in the window."""
    if not stop > start:
        raise ValueError(f"window ({start}, {stop}) does not move forward")
    rises, falls = _cycles(time, values, level, start, stop)
    return 100.0 * float(np.sum(falls - rises[:-1]) / (rises[-1] - rises[0]))


def phase_error_deg(time, lead, lag, level, start, stop, edge):
    """Mean delay of lag behind lead beyond a quarter period, in degrees.

    Each edge of lead in the window is paired with the next edge of lag of the
    same direction, and the period is the mean spacing of lead's edges. A
    positive error means that lag is late.
    """
    if not stop > start:
        raise ValueError(f"window ({start}, {stop}) does not move forward")
    first = edges.crossings(time, lead, level, edge)
    second = edges.crossings(time, lag, level, edge)
    first = first[(first >= start) & (first <= stop)]
    if first.size < 2:
        raise ValueError(f"({start:.4g}, {stop:.4g}) holds {first.size} {edge} edges of the "
                         "leading clock, at least 2 are needed")
    period = float(np.mean(np.diff(first)))
    index = np.searchsorted(second, first, side="right")
    if np.any(index >= second.size):
        raise ValueError(f"the lagging clock has no {edge} edge after the last leading one")
    delay = second[index] - first
    if np.any(delay > 0.75 * period) or np.any(delay < 0.0):
        raise ValueError("the lagging clock is not within three quarters of a period")
    return float(np.mean(360.0 * delay / period - 90.0))


def cycle_mean(time, values, clock, level, start, stop):
    """Mean of values over the whole cycles of clock that lie in the window."""
    rises, _ = _cycles(time, clock, level, start, stop)
    return span_mean(time, values, rises[0], rises[-1])


def span_mean(time, values, start, stop):
    """Mean of values from start to stop, by trapezoids with interpolated ends.

    Over exactly one period of a periodic wave it is the whole-cycle mean,
    wherever the span starts.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2:
        raise ValueError("time and values must be equal arrays of two or more samples")
    if not stop > start:
        raise ValueError(f"span ({start}, {stop}) does not move forward")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"span ({start}, {stop}) lies outside the wave")
    inside = (time > start) & (time < stop)
    span_time = np.concatenate(([start], time[inside], [stop]))
    span_values = np.concatenate(([np.interp(start, time, values)], values[inside],
                                  [np.interp(stop, time, values)]))
    area = np.sum(0.5 * (span_values[1:] + span_values[:-1]) * np.diff(span_time))
    return float(area / (stop - start))


def mean_period(time, values, level, start, stop):
    """Mean spacing of the rising crossings inside the window."""
    rises = edges.crossings(time, values, level, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 2:
        raise ValueError(f"({start:.4g}, {stop:.4g}) holds {rises.size} rising edges, "
                         "at least 2 are needed")
    return float((rises[-1] - rises[0]) / (rises.size - 1))


def worst(by_seed, pick):
    """The lowest or highest value of a {seed: value} table, and its seed."""
    if pick not in ("min", "max"):
        raise ValueError(f"pick must be 'min' or 'max', not {pick!r}")
    if not by_seed:
        raise ValueError("no seeds to pick from")
    values = {seed: float(value) for seed, value in by_seed.items()}
    if not all(np.isfinite(list(values.values()))):
        raise ValueError("a seed has a non-finite value")
    choose = min if pick == "min" else max
    seed = choose(values, key=lambda key: (values[key], key))
    return values[seed], seed


def settled_shift(time, slow, error, clock, start, stop, at, floor=0.5e-3):
    """Step that moves slow to where it settles, from the decay of error.

    slow relaxes as error decays with one time constant, so slow plus k times
    error holds still and is the settled value. The means over the first and
    second halves of the whole cycles of clock (rising through zero) in the
    window give k and the decay, and error is carried on to time at.
    An error below floor in both halves is taken as settled.
    Returns the step, k and the time constant.
    """
    time = np.asarray(time, dtype=float)
    rises = edges.crossings(time, np.asarray(clock, dtype=float), 0.0, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    cycles = rises.size - 1
    if cycles < 4:
        raise ValueError(f"({start:.4g}, {stop:.4g}) holds {cycles} whole cycles, at least "
                         "4 are needed")
    half = cycles // 2
    spans = [(rises[0], rises[half]), (rises[half], rises[2 * half])]
    first, second = ([span_mean(time, wave, *span) for span in spans] for wave in (slow, error))
    if max(abs(second[0]), abs(second[1])) < floor:
        return 0.0, None, None
    if second[0] * second[1] <= 0 or abs(second[1]) >= abs(second[0]):
        raise ValueError(f"error goes from {second[0]:.4g} to {second[1]:.4g} and does not "
                         "decay")
    k = (first[1] - first[0]) / (second[0] - second[1])
    if not 0.0 < k < 2.0:
        raise ValueError(f"slow moves {k:.3g} times as far as error falls, not 0 to 2")
    centres = [(low + high) / 2 for low, high in spans]
    constant = (centres[1] - centres[0]) / np.log(second[0] / second[1])
    carried = second[1] * np.exp(-(at - centres[1]) / constant)
    return float(k * carried), float(k), float(constant)

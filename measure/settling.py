# ==============================================================================
# settling.py         Settling time and steps of a sampled waveform
# ==============================================================================
import numpy as np


def _checked(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise ValueError("time and values must be equal one-dimensional arrays of two or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("non-finite sample")
    if np.any(np.diff(time) < 0):
        raise ValueError("time goes backwards")
    return time, values


def _inside(time, start, stop):
    if not stop > start:
        raise ValueError(f"window ({start}, {stop}) does not move forward")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window ({start}, {stop}) lies outside the wave")


def value_at(time, values, at):
    """The waveform linearly interpolated at one time."""
    time, values = _checked(time, values)
    if not time[0] <= at <= time[-1]:
        raise ValueError(f"time {at} lies outside the wave")
    return float(np.interp(at, time, values))


def window_mean(time, values, start, stop):
    """Time average over (start, stop), samples interpolated at both ends."""
    time, values = _checked(time, values)
    _inside(time, start, stop)
    keep = (time > start) & (time < stop)
    t = np.concatenate(([start], time[keep], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[keep],
                        [np.interp(stop, time, values)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def settle_time(time, values, final, tolerance, start, stop):
    """Time from start until values stays within tolerance (relative) of final.

    The wave must end the window inside the band. The last exit from the band
    is interpolated between samples; a wave already inside at start gives 0.
    """
    time, values = _checked(time, values)
    _inside(time, start, stop)
    if final == 0 or not np.isfinite(final):
        raise ValueError(f"final value {final} cannot scale a relative band")
    if not tolerance > 0:
        raise ValueError(f"tolerance {tolerance} must be positive")
    keep = (time > start) & (time < stop)
    t = np.concatenate(([start], time[keep], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[keep],
                        [np.interp(stop, time, values)]))
    error = np.abs(v / final - 1) - tolerance
    if error[-1] > 0:
        raise ValueError(f"wave ends {abs(v[-1] / final - 1) * 100:.3g} % from its final "
                         f"value, outside {tolerance * 100:.3g} %")
    outside = np.nonzero(error > 0)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    fraction = error[last] / (error[last] - error[last + 1])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - start)


def largest_deviation(time, values, final, start, stop):
    """Largest relative distance from final over (start, stop), with its sign."""
    time, values = _checked(time, values)
    _inside(time, start, stop)
    if final == 0 or not np.isfinite(final):
        raise ValueError(f"final value {final} cannot scale a relative deviation")
    keep = (time >= start) & (time <= stop)
    v = np.concatenate(([np.interp(start, time, values)], values[keep],
                        [np.interp(stop, time, values)]))
    deviation = v / final - 1
    return float(deviation[np.argmax(np.abs(deviation))])

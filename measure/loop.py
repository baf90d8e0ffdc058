# ==============================================================================
# loop.py             Phase error, slip and decision checks
# ==============================================================================
import numpy as np


def _edges(name, times):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size == 0:
        raise ValueError(f"{name} holds no edges")
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise ValueError(f"{name} must be finite and increasing")
    return times


def phase_errors(ref_edges, div_edges, period):
    """t_div - t_ref for each reference edge paired within half a period."""
    ref_edges = _edges("ref_edges", ref_edges)
    div_edges = _edges("div_edges", div_edges)
    if not period > 0:
        raise ValueError("period must be positive")

    # nearest divider edge
    after = np.searchsorted(div_edges, ref_edges)
    left = np.clip(after - 1, 0, div_edges.size - 1)
    right = np.clip(after, 0, div_edges.size - 1)
    nearer = np.where(ref_edges - div_edges[left] <= div_edges[right] - ref_edges, left, right)
    errors = div_edges[nearer] - ref_edges
    paired = np.abs(errors) <= period / 2

    # unpaired edges
    outside = (ref_edges < div_edges[0]) | (ref_edges > div_edges[-1])
    lost = ~paired & ~outside
    if np.any(lost):
        raise ValueError(f"no divider edge within half a period of the reference edge "
                         f"at {ref_edges[lost][0]:.6g} s")
    if not np.any(paired):
        raise ValueError("no reference edge has a divider edge")
    if np.unique(nearer[paired]).size != np.count_nonzero(paired):
        raise ValueError("one divider edge pairs with two reference edges")
    return errors[paired]


def hold_error(errors, last=20):
    """Largest magnitude among the last `last` phase errors."""
    errors = np.asarray(errors, dtype=float)
    if last < 1 or errors.size < last:
        raise ValueError(f"{errors.size} phase errors, {last} needed")
    return float(np.max(np.abs(errors[-last:])))


def hold_window(errors, crossing, last=20):
    """First cycle after a zero crossing, and the largest |error| of `last` cycles from it.

    crossing is the interpolated crossing in cycles from the first error, so
    the window starts at the first whole cycle beyond it.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise ValueError("errors must be a finite 1-D array")
    if not (np.isfinite(crossing) and 0 <= crossing < errors.size):
        raise ValueError(f"zero crossing {crossing} lies outside the {errors.size} errors")
    if last < 1:
        raise ValueError("the window needs at least one cycle")
    first = int(np.floor(crossing)) + 1
    if errors.size < first + last:
        raise ValueError(f"{errors.size - first} cycles after the zero crossing at "
                         f"{crossing:.2f}, {last} needed")
    return first, float(np.max(np.abs(errors[first:first + last])))


def settling_cycles(errors, bound):
    """Cycles before the phase error enters `bound` and stays there.

    Returns the index of the first error from which every later error is
    within bound in magnitude, and errors.size when the last one is not.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0:
        raise ValueError("settling_cycles needs a 1-D array of phase errors")
    if not np.all(np.isfinite(errors)):
        raise ValueError("errors must be finite")
    if not bound > 0:
        raise ValueError("bound must be positive")
    outside = np.flatnonzero(np.abs(errors) > bound)
    return int(outside[-1] + 1) if outside.size else 0


def count_errors(div_edges, dco_edges, ratio):
    """Divider periods that do not hold exactly `ratio` DCO rising edges.

    A period runs from one divider edge up to the next, so a DCO edge at the
    same instant as a divider edge counts in the period that edge begins.
    """
    div_edges = _edges("div_edges", div_edges)
    dco_edges = np.asarray(dco_edges, dtype=float)
    if div_edges.size < 2:
        raise ValueError("count_errors needs two or more divider edges")
    if dco_edges.ndim != 1 or not np.all(np.isfinite(dco_edges)) or np.any(np.diff(dco_edges) <= 0):
        raise ValueError("dco_edges must be finite and increasing")
    first = np.searchsorted(dco_edges, div_edges, side="left")
    return int(np.count_nonzero(np.diff(first) != ratio))


def decisions(ref_fall_edges, time, pd_early, vdd):
    """pd_early as 0 or 1 at each falling edge of the reference clock."""
    ref_fall_edges = _edges("ref_fall_edges", ref_fall_edges)
    time = np.asarray(time, dtype=float)
    pd_early = np.asarray(pd_early, dtype=float)
    if time.ndim != 1 or time.shape != pd_early.shape or time.size < 2:
        raise ValueError("time and pd_early must be equal 1-D arrays")
    if not vdd > 0:
        raise ValueError("vdd must be positive")
    if ref_fall_edges[0] < time[0] or ref_fall_edges[-1] > time[-1]:
        raise ValueError("reference edge outside the waveform")

    level = np.interp(ref_fall_edges, time, pd_early)
    undecided = (level > 0.3 * vdd) & (level < 0.7 * vdd)
    if np.any(undecided):
        raise ValueError(f"pd_early undecided ({level[undecided][0]:.3f} V) at "
                         f"{ref_fall_edges[undecided][0]:.6g} s")
    return (level > vdd / 2).astype(int)


def sign_errors(errors, decisions, threshold=2e-12):
    """Reference cycles where the decision opposes a phase error above threshold.

    Early (1) is right when the divided clock leads (error below zero) and
    late (0) is right when it lags.
    """
    errors = np.asarray(errors, dtype=float)
    decisions = np.asarray(decisions)
    if errors.ndim != 1 or errors.size == 0 or errors.shape != decisions.shape:
        raise ValueError(f"{errors.size} errors and {decisions.size} decisions")
    if not np.all(np.isin(decisions, (0, 1))):
        raise ValueError("decisions must be 0 or 1")
    large = np.abs(errors) > threshold
    wrong = ((decisions == 1) & (errors > 0)) | ((decisions == 0) & (errors < 0))
    return int(np.count_nonzero(large & wrong))


def frequency_error_lsb(frequency, target, step):
    """Relative frequency error in fine steps, positive when fast.

    step is the fine step as a fraction of the target frequency.
    """
    values = np.array([frequency, target, step], dtype=float)
    if not np.all(np.isfinite(values)) or target <= 0 or frequency <= 0:
        raise ValueError("frequency and target must be positive and finite")
    if not step > 0:
        raise ValueError("the fine step must be positive")
    return float((frequency - target) / (target * step))


def flip_interval(errors, decisions):
    """Largest error decided early and smallest error decided late.

    A detector without offset flips at zero error, so the pair brackets zero;
    a pair above zero means it decides early for divided clocks that lag.
    """
    errors = np.asarray(errors, dtype=float)
    decisions = np.asarray(decisions)
    if errors.ndim != 1 or errors.size == 0 or errors.shape != decisions.shape:
        raise ValueError(f"{errors.size} errors and {decisions.size} decisions")
    if not np.all(np.isfinite(errors)):
        raise ValueError("errors must be finite")
    if not np.all(np.isin(decisions, (0, 1))):
        raise ValueError("decisions must be 0 or 1")
    if not np.any(decisions == 1) or not np.any(decisions == 0):
        raise ValueError("the errors do not sweep through the detector's zero")
    return float(np.max(errors[decisions == 1])), float(np.min(errors[decisions == 0]))

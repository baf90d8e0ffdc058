# ==============================================================================
# coverage.py         Tuning range under mismatch seeds
# ==============================================================================
import math

import numpy as np


def _positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) \
            or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{what} {value!r} is not a positive frequency")
    return float(value)


def worst_range(nominal, by_seed):
    """Worst lowest and highest frequency over the nominal sweep and the seeds.

    nominal is (fmin, fmax) of the sweep without mismatch, by_seed maps each
    seed to the (slowest, fastest) frequency of its extreme codes. The worst
    fmin is the highest of the lowest frequencies and the worst fmax the
    lowest of the highest, each with where it came from (None for nominal).
    """
    if not by_seed:
        raise ValueError("no seeds")
    low, high = (_positive(value, "nominal") for value in nominal)
    fmin, fmin_seed, fmax, fmax_seed = low, None, high, None
    for seed in sorted(by_seed):
        slowest, fastest = by_seed[seed]
        slowest = _positive(slowest, f"seed {seed} slowest")
        fastest = _positive(fastest, f"seed {seed} fastest")
        if not slowest < fastest:
            raise ValueError(f"seed {seed}: slowest {slowest} is not below fastest {fastest}")
        if slowest > fmin:
            fmin, fmin_seed = slowest, seed
        if fastest < fmax:
            fmax, fmax_seed = fastest, seed
    return {"fmin": fmin, "fmin_seed": fmin_seed, "fmax": fmax, "fmax_seed": fmax_seed}


def margins_pct(fmin, fmax, low, high):
    """Coverage beyond low and beyond high, in % of each."""
    return 100.0 * (low - fmin) / low, 100.0 * (fmax - high) / high


def shifts_pct(nominal, values):
    """Shift of each seed from the nominal frequency at the same codes, in %."""
    base = _positive(nominal, "nominal")
    return {seed: 100.0 * (_positive(value, f"seed {seed}") / base - 1)
            for seed, value in values.items()}


def three_sigma_pct(shifts):
    """Three sample standard deviations of the seeds' shifts, in %."""
    values = np.array(list(shifts.values()), dtype=float)
    if values.size < 2:
        raise ValueError(f"{values.size} seeds give no spread, two or more are needed")
    if not np.all(np.isfinite(values)):
        raise ValueError("a shift is not finite")
    return float(3.0 * np.std(values, ddof=1))

# ==============================================================================
# isf.py              Impulse sensitivity from charge kicks
# ==============================================================================
import numpy as np

from measure import edges

MIN_EDGES = 1


# ------------------------------------------------------------------------------
# Crossing series
# ------------------------------------------------------------------------------
def crossing_series(time, waves, level):
    """Rising and falling crossings of every wave against level, one array each.

    level is a number or a waveform sampled with the waves (half of vring).
    """
    time = np.asarray(time, dtype=float)
    reference = np.broadcast_to(np.asarray(level, dtype=float), time.shape)
    if not waves:
        raise ValueError("no waves to cross")
    series = {}
    for name, values in waves.items():
        values = np.asarray(values, dtype=float)
        if values.shape != time.shape:
            raise ValueError(f"wave {name} differs in length from time")
        for edge in ("rise", "fall"):
            found = edges.crossings(time, values - reference, 0.0, edge)
            if found.size < 2:
                raise ValueError(f"wave {name} has fewer than two {edge} crossings")
            series[f"{name}_{edge}"] = found
    return series


# ------------------------------------------------------------------------------
# One kick
# ------------------------------------------------------------------------------
def kick_shift(series, kick, skip, window):
    """Time shift of the crossings across a kick, and the fit residual.

    Crossings within skip of the kick are left out on both sides, so that the
    amplitude has settled and a steady drift of frequency cancels. Every series
    shares one period and one shift, with an offset of its own, fitted to the
    crossings in [kick - skip - window, kick - skip] and [kick + skip,
    kick + skip + window]. A positive shift means later crossings.
    """
    if skip < 0 or window <= 0:
        raise ValueError("skip must be non-negative and window positive")
    before = (kick - skip - window, kick - skip)
    after = (kick + skip, kick + skip + window)

    rows, times = [], []
    names = sorted(series)
    for column, name in enumerate(names):
        crossings = np.asarray(series[name], dtype=float)
        index = np.arange(crossings.size, dtype=float)
        early = (crossings >= before[0]) & (crossings <= before[1])
        late = (crossings >= after[0]) & (crossings <= after[1])
        if early.sum() < MIN_EDGES or late.sum() < MIN_EDGES:
            raise ValueError(f"series {name} has too few crossings around the kick "
                             f"at {kick:.4e} s")
        for chosen, side in ((early, 0.0), (late, 1.0)):
            for position, value in zip(index[chosen], crossings[chosen]):
                row = np.zeros(len(names) + 2)
                row[column] = 1.0
                row[-2] = position
                row[-1] = side
                rows.append(row)
                times.append(value)

    matrix = np.array(rows)
    times = np.array(times)
    centre = times.mean()
    solution, _, rank, _ = np.linalg.lstsq(matrix, times - centre, rcond=None)
    if rank < matrix.shape[1]:
        raise ValueError("kick fit is singular")
    residual = times - centre - matrix @ solution
    return float(solution[-1]), float(np.sqrt(np.mean(residual ** 2))), float(solution[-2])


def kick_phase(rises, kick, period):
    """Phase of a kick in cycles after the last reference rising crossing."""
    rises = np.asarray(rises, dtype=float)
    earlier = rises[rises <= kick]
    if earlier.size == 0:
        raise ValueError(f"no reference crossing before the kick at {kick:.4e} s")
    return float(((kick - earlier[-1]) / period) % 1.0)


# ------------------------------------------------------------------------------
# Sensitivity over the cycle
# ------------------------------------------------------------------------------
def periodic_interp(phases, values, at):
    """Linear interpolation of samples over one cycle, wrapped at 0 and 1."""
    phases = np.asarray(phases, dtype=float) % 1.0
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.size < 2:
        raise ValueError("phases and values must be equal arrays of two or more samples")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise ValueError("non-finite sensitivity sample")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(np.diff(phases) <= 0):
        raise ValueError("two kicks share one phase")
    wrapped_phases = np.concatenate((phases[-1:] - 1.0, phases, phases[:1] + 1.0))
    wrapped_values = np.concatenate((values[-1:], values, values[:1]))
    return np.interp(np.asarray(at, dtype=float) % 1.0, wrapped_phases, wrapped_values)


def statistics(phases, values, points=4096):
    """Mean and rms of the sensitivity over one cycle."""
    grid = (np.arange(points) + 0.5) / points
    dense = periodic_interp(phases, values, grid)
    return float(dense.mean()), float(np.sqrt(np.mean(dense ** 2)))

# ==============================================================================
# quadrature.py       Trim search, XOR slope and I/Q error floor
# ==============================================================================
import numpy as np

TRIM_BITS = 5
TRIM_MID  = 1 << (TRIM_BITS - 1)
TRIM_TOP  = (1 << TRIM_BITS) - 1
EDGES     = ("clk_i-clk_q rise", "clk_i-clk_q fall", "clk_ib-clk_qb rise", "clk_ib-clk_qb fall")


# ------------------------------------------------------------------------------
# Trim search
# ------------------------------------------------------------------------------
def raised(difference, offset, chop):
    """The search's raise bit: qec_out (difference above the offset) inverted by chop."""
    if not (np.isfinite(difference) and np.isfinite(offset)):
        raise ValueError("XOR difference and offset must be finite")
    return bool(difference > offset) != bool(chop)


def search_pass(raise_at):
    """Codes one pass of successive approximation visits, and its result.

    raise_at(code) gives the raise bit read at a code. A raised code is kept
    as the lower bound, and the next bit is tried above it.
    """
    code, kept, visits = TRIM_MID, 0, []
    for bit in range(TRIM_BITS - 1, -1, -1):
        visits.append(code)
        if raise_at(code):
            kept = code
        if bit:
            code = kept | (1 << (bit - 1))
    return visits, kept


def chosen_code(first, second):
    """Mean of the two passes, rounded up, as the trim logic forms it."""
    for value in (first, second):
        if not 0 <= value <= TRIM_TOP:
            raise ValueError(f"pass result {value} lies outside 0 to {TRIM_TOP}")
    return (first + second + 1) >> 1


def predicted_means(readings, chop, code):
    """Where the two XOR averages settle at code, from the codes read so far.

    readings maps (chop, code) to a reading with the averages q and qb. A line
    through this chop's readings gives them. With one reading the slope is
    taken from the other chop, whose q and qb trade places, and with none the
    other chop's line gives them too. Returns None when no slope is known.
    """
    own = sorted(at for hold, at in readings if hold == chop)
    other = sorted(at for hold, at in readings if hold != chop)
    if not own:
        if len(other) < 2:
            return None
        points = [readings[(1 - chop, at)] for at in other]
        return tuple(float(np.polyval(np.polyfit(other, [point[swap] for point in points], 1),
                                      code))
                     for swap in ("qb", "q"))
    if len(own) >= 2:
        points = [readings[(chop, at)] for at in own]
        return tuple(float(np.polyval(np.polyfit(own, [point[name] for point in points], 1),
                                      code))
                     for name in ("q", "qb"))
    if len(other) < 2:
        return None
    points = [readings[(1 - chop, at)] for at in other]
    slopes = {name: float(np.polyfit(other, [point[swap] for point in points], 1)[0])
              for name, swap in (("q", "qb"), ("qb", "q"))}
    base = readings[(chop, own[0])]
    return tuple(base[name] + slopes[name] * (code - own[0]) for name in ("q", "qb"))


# ------------------------------------------------------------------------------
# Edge errors
# ------------------------------------------------------------------------------
def _edge_values(errors):
    missing = [name for name in EDGES if name not in errors]
    if missing:
        raise ValueError(f"edge errors missing: {', '.join(missing)}")
    values = np.array([errors[name] for name in EDGES], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("an edge error is not finite")
    return values


def worst_edge(errors):
    """Largest edge error in size, signed, and the edge it is on."""
    values = _edge_values(errors)
    index = int(np.argmax(np.abs(values)))
    return float(values[index]), EDGES[index]


def mean_edge(errors):
    return float(np.mean(_edge_values(errors)))


def floor_deg(errors):
    """Least worst-edge error any common shift of the four edges can leave.

    A trim moves every edge alike, so half the spread of the four edge errors
    remains. For one pair it is 180 degrees times the I to Q duty difference.
    """
    values = _edge_values(errors)
    return float((values.max() - values.min()) / 2)


# ------------------------------------------------------------------------------
# Fits over the visited codes
# ------------------------------------------------------------------------------
def _fit(x, y, spread, what):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < 3:
        raise ValueError(f"{what}: at least 3 matching points are needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError(f"{what}: a point is not finite")
    if np.ptp(x) < spread:
        raise ValueError(f"{what}: the points span {np.ptp(x):.3g}, less than {spread:.3g}")
    return float(np.polyfit(x, y, 1)[0])


def xor_slope(phases, differences, chop):
    """XOR difference per degree of mean edge error, sign taken out of chop.

    With chop low a lagging Q raises I xor Q and lowers I xor QB, so the
    difference rises with the error; chop high swaps Q and QB and inverts it.
    Ideal XORs of full swing give vdd/90 per degree.
    """
    slope = _fit(phases, differences, 0.5, "XOR slope")
    return -slope if chop else slope


def xor_null(phases, differences):
    """Mean edge error at which the XOR difference crosses zero, from a line fit."""
    _fit(phases, differences, 0.5, "XOR null")
    slope, intercept = np.polyfit(np.asarray(phases, dtype=float),
                                  np.asarray(differences, dtype=float), 1)
    if slope == 0:
        raise ValueError("XOR null: the difference does not move with the error")
    return float(-intercept / slope)


def slope_deviation(slope, vdd):
    """Fractional distance of an XOR slope from vdd/90 per degree."""
    ideal = vdd / 90.0
    return float(slope / ideal - 1.0)


def trim_step(codes, phases):
    """Degrees of mean edge error per trim code."""
    return _fit(codes, phases, 2, "trim step")


# ------------------------------------------------------------------------------
# Settling and repeat runs
# ------------------------------------------------------------------------------
def approach_gap(below, above):
    """Largest gap between two readings of one code reached from either side.

    below and above map a time after the step to the reading there; the gap
    is taken at every time both hold.
    """
    common = sorted(set(below) & set(above))
    if not common:
        raise ValueError("the two approaches share no reading time")
    gaps = {when: float(above[when] - below[when]) for when in common}
    if not all(np.isfinite(list(gaps.values()))):
        raise ValueError("a reading is not finite")
    return gaps


def largest_move(before, after):
    """Largest change of a per-seed figure between two runs, and its seed."""
    if set(before) != set(after):
        raise ValueError(f"the runs hold different seeds: {sorted(before)} and {sorted(after)}")
    if not before:
        raise ValueError("no seeds to compare")
    moves = {seed: abs(float(after[seed]) - float(before[seed])) for seed in before}
    if not all(np.isfinite(list(moves.values()))):
        raise ValueError("a seed has a non-finite figure")
    seed = max(moves, key=lambda key: (moves[key], key))
    return moves[seed], seed

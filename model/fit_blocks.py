# ==============================================================================
# fit_blocks.py       Model parameters fitted from the model bench's block runs
# ==============================================================================
import math
import textwrap

import numpy as np

BIAS_BITS    = (0, 1, 2, 4, 8)
MEDIUM_BITS  = (1, 2, 4, 8, 16)
BIAS_WEIGHTS = (1, 2, 4, 8)
BASE_RANGE   = (2.0, 20.0)          # base leg in units, searched for the best power law
ALPHA_RANGE  = (0.2, 1.5)
BIT_RATIO    = (1.4, 2.8)           # each medium bit against the one below it
TRIM_MID     = 16
FINE_PRESET  = 32
SEARCH_CYCLES = 16                  # DCO/2 counts a reference cycle and unit of ratio
SEARCH_MARGIN = 2                   # counts a bias code must pass the target by


class FitError(ValueError):
    """Block runs that the ring's equations cannot describe."""


def _positive(name, value):
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise FitError(f"{name} is {value!r}, not a positive number")
    return float(value)


def bias_units(code):
    return sum(weight for k, weight in enumerate(BIAS_WEIGHTS) if (int(code) >> k) & 1)


def medium_load(code, bits):
    return sum(bits[k] for k in range(5) if (int(code) >> k) & 1)


# ------------------------------------------------------------------------------
# Bias levels
# ------------------------------------------------------------------------------
def fit_bias(levels):
    """Power law f = a (base + units) ** alpha through the bias codes of each bit.

    levels maps bias code to the frequency at medium 0 and fine 0. The base leg
    is searched, and a and alpha are fitted in logs for each base.
    """
    missing = [code for code in BIAS_BITS if code not in levels]
    if missing:
        raise FitError(f"bias codes {missing} were not run")
    for code in levels:
        _positive(f"bias {code}", levels[code])
    order = sorted(BIAS_BITS)
    for low, high in zip(order, order[1:]):
        if not levels[high] > levels[low]:
            raise FitError(f"bias {high} runs at {levels[high] / 1e9:.4f} GHz, not above "
                           f"bias {low} at {levels[low] / 1e9:.4f} GHz")

    y = np.log([levels[code] for code in BIAS_BITS])
    best = None
    for base in np.linspace(*BASE_RANGE, 721):
        x = np.log([base + bias_units(code) for code in BIAS_BITS])
        alpha, offset = np.polyfit(x, y, 1)
        residual = float(np.sum((offset + alpha * x - y) ** 2))
        if best is None or residual < best[0]:
            best = (residual, float(base), float(alpha), float(offset))
    _, base, alpha, offset = best
    if not ALPHA_RANGE[0] <= alpha <= ALPHA_RANGE[1]:
        raise FitError(f"bias power law {alpha:.3f} lies outside {ALPHA_RANGE}")
    return {"base": base, "alpha": alpha, "scale": math.exp(offset)}


def bias_level(fit, code):
    return fit["scale"] * (fit["base"] + bias_units(code)) ** fit["alpha"]


# ------------------------------------------------------------------------------
# Medium, fine and trim
# ------------------------------------------------------------------------------
def fit_loads(fastest, mediums, fine_end, trims):
    """Load fractions from one bias code's stepped run.

    fastest is the frequency at medium 0, fine 0 and mid trim; mediums maps
    each medium bit code to its frequency at fine 0; fine_end is the
    frequency at medium 0 and fine 64; trims maps trim codes to frequencies at
    medium 0 and fine 0.
    """
    fastest = _positive("medium 0", fastest)
    bits = []
    for code in MEDIUM_BITS:
        if code not in mediums:
            raise FitError(f"medium code {code} was not run")
        bits.append(fastest / _positive(f"medium {code}", mediums[code]) - 1.0)
    for k, value in enumerate(bits):
        if value <= 0:
            raise FitError(f"medium bit {k} does not slow the ring ({value * 100:+.3f} %)")
    for k in range(1, 5):
        ratio = bits[k] / bits[k - 1]
        if not BIT_RATIO[0] <= ratio <= BIT_RATIO[1]:
            raise FitError(f"medium bit {k} weighs {ratio:.2f} times bit {k - 1}, "
                           f"outside {BIT_RATIO}")
    fine = (fastest / _positive("fine 64", fine_end) - 1.0) / 64.0
    if fine <= 0:
        raise FitError(f"the fine bank does not slow the ring ({fine * 100:+.5f} % a cell)")
    slopes = [(fastest / _positive(f"trim {code}", value) - 1.0) / (code - TRIM_MID)
              for code, value in trims.items() if code != TRIM_MID]
    if not slopes:
        raise FitError("no trim code away from mid code was run")
    return {"bits": bits, "fine": fine, "trim": float(np.mean(slopes))}


def frequency(fit, bias, medium, fine, trim=TRIM_MID):
    """The model's frequency at a code set, as dco_model.sv computes it."""
    load = 1.0 + medium_load(medium, fit["bits"]) + fine * fit["fine"] + (trim - TRIM_MID) * fit["trim"]
    return fit["levels"][int(bias)] / load


def band_codes(fit, target, ratio):
    """Bias and medium codes that the band search takes for a target, fine at its preset.

    Bias is the lowest code whose fastest band, at medium 0, passes the
    target by the search's margin of counts. Medium is then the code whose
    frequency lies nearest the target.
    """
    _positive("target", target)
    need = target * (1.0 + SEARCH_MARGIN / (SEARCH_CYCLES * ratio))
    reaching = [code for code in range(16) if frequency(fit, code, 0, FINE_PRESET) >= need]
    if not reaching:
        raise FitError(f"no bias code reaches {target / 1e9:.3f} GHz")
    bias = reaching[0]
    medium = min(range(32), key=lambda code: abs(math.log(
        frequency(fit, bias, code, FINE_PRESET) / target)))
    return bias, medium, FINE_PRESET


def held_out(fit, runs):
    """Model error in % at each run (bias, medium, fine, trim, Hz) left out of the fit."""
    result = []
    for bias, medium, fine, trim, measured in runs:
        measured = _positive("held-out run", measured)
        model = frequency(fit, bias, medium, fine, trim)
        result.append((bias, medium, fine, trim, measured, model, 100 * (model / measured - 1)))
    return result


# ------------------------------------------------------------------------------
# Quadrature trim, divider and detector
# ------------------------------------------------------------------------------
def trim_phase_slope(lags):
    """Degrees per trim code that trim takes off the lag of Q behind I.

    lags maps trim codes to the measured lag in degrees, so a trim that
    reduces the lag as the code rises gives a positive slope.
    """
    if len(lags) < 2:
        raise FitError("two trim codes are needed for the phase slope")
    codes = np.array(sorted(lags), dtype=float)
    values = np.array([lags[int(code)] for code in codes], dtype=float)
    if not np.all(np.isfinite(values)):
        raise FitError("a trim lag is not finite")
    slope = np.polyfit(codes, values, 1)[0]
    return float(-slope)


def high_cycles(high_time, period):
    """div high time in whole DCO cycles."""
    cycles = _positive("div high time", high_time) / _positive("DCO period", period)
    whole = round(cycles)
    if abs(cycles - whole) > 0.25 or whole < 1:
        raise FitError(f"div is high for {cycles:.2f} DCO cycles, not a whole number")
    return int(whole)


def detector_offset(last_early, first_late):
    """Lag at which the decision flips, mid-way between its two neighbours."""
    if not first_late > last_early:
        raise FitError(f"the detector decides early at {last_early * 1e12:.2f} ps and late at "
                       f"{first_late * 1e12:.2f} ps, so its zero is not bracketed")
    return 0.5 * (last_early + first_late)


def detector_slope(differences, comparator):
    """Quadrature detector figures from XOR average differences on ideal clocks.

    differences maps (phase error in degrees, chop) to xor_q less xor_qb in
    volts, and comparator is the input difference at which qec_out flips.
    Chop turns the slope over. The part of the difference that it does not
    turn over, less the comparator's offset, is the offset in degrees, and
    the part that turns over with the slope is a skew that adds to the
    phase error the detector sees.
    """
    slopes, intercepts = {}, {}
    for chop in (0, 1):
        points = sorted((error, value) for (error, state), value in differences.items()
                        if state == chop)
        if len({error for error, _ in points}) < 2:
            raise FitError(f"two phase errors are needed with chop {'high' if chop else 'low'}")
        errors, values = np.array(points, dtype=float).T
        if not np.all(np.isfinite(values)):
            raise FitError("an XOR difference is not finite")
        slopes[chop], intercepts[chop] = np.polyfit(errors, values, 1)
    if not slopes[0] > 0:
        raise FitError(f"with chop low the XOR difference falls as Q lags "
                       f"({slopes[0] * 1e3:+.3f} mV a degree)")
    if not slopes[1] < 0:
        raise FitError(f"chop high does not turn the XOR difference over "
                       f"({slopes[1] * 1e3:+.3f} mV a degree)")
    ratio = -slopes[1] / slopes[0]
    if not 0.8 <= ratio <= 1.25:
        raise FitError(f"the XOR slope with chop high is {ratio:.2f} times that with chop low")
    slope = (slopes[0] - slopes[1]) / 2
    common = (intercepts[0] + intercepts[1]) / 2
    turned = (intercepts[0] - intercepts[1]) / 2
    if not math.isfinite(comparator):
        raise FitError(f"comparator offset is {comparator!r}")
    return {"mv_per_deg": slope * 1e3, "offset_deg": (common - comparator) / slope,
            "skew_deg": turned / slope, "comparator_mv": comparator * 1e3}


# ------------------------------------------------------------------------------
# Whole set
# ------------------------------------------------------------------------------
def fit_all(runs):
    """Parameter set from the block runs of one corner.

    runs holds bias (code: Hz at medium 0, fine 0), the chosen bias code,
    fastest, mediums, fine_end, trims, lags, supply_dc, supply_ac, tempco (per
    C), latency (ns at 12, 14, 16), high (DCO cycles at 12, 14, 16),
    offset_ps, bias_settle_ns (the bias step with the settle switches
    closed) and qec (detector_slope's figures).
    """
    power = fit_bias({code: runs["bias"][code] for code in BIAS_BITS if code in runs["bias"]})
    loads = fit_loads(runs["fastest"], runs["mediums"], runs["fine_end"], runs["trims"])

    levels = [bias_level(power, code) for code in range(16)]
    fit = dict(loads)
    fit["levels"] = levels
    fit["power"] = power
    for name in ("supply_dc", "supply_ac", "tempco"):
        value = runs[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FitError(f"{name} is {value!r}")
        fit[name] = float(value)
    if len(runs["latency"]) != 3 or len(runs["high"]) != 3:
        raise FitError("restart latency and div high time are needed at 12, 14 and 16")
    fit["latency"] = [_positive("restart latency", value) for value in runs["latency"]]
    fit["high"] = [int(value) for value in runs["high"]]
    fit["offset_ps"] = float(runs["offset_ps"])
    fit["bias_settle_ns"] = _positive("bias settling time", runs["bias_settle_ns"])
    fit["deg_per_lsb"] = trim_phase_slope(runs["lags"])
    for name in ("mv_per_deg", "offset_deg", "skew_deg"):
        value = runs["qec"][name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FitError(f"quadrature detector {name} is {value!r}")
        fit[f"qec_{name}"] = float(value)
    return fit


def render(corner, condition, fit, notes):
    """Parameter include for model_params.sv."""
    rule = "// " + "=" * 78
    lines = [rule, f"// {'fitted_params.svh':<19} Model parameters fitted at {corner}", rule]
    for paragraph in notes:
        lines += ["// " + line for line in textwrap.wrap(paragraph, 76)]
    lines += ["", f'corner_name             = "{corner}";',
              f"vdd_nominal             = {condition['vdd']:.4f};",
              f"temp_nominal            = {condition['temp']:.1f};",
              f"rfac                    = {condition['rfac']:.2f};",
              f"cfac                    = {condition['cfac']:.2f};", ""]
    lines += [f"bias_freq_hz[{code}]{' ' * (8 - len(str(code)))}= {value:.6e};"
              for code, value in enumerate(fit["levels"])]
    lines += [""]
    lines += [f"medium_bit_frac[{k}]      = {value:.6e};" for k, value in enumerate(fit["bits"])]
    lines += ["", f"fine_cell_frac          = {fit['fine']:.6e};",
              f"trim_frac               = {fit['trim']:.6e};",
              f"supply_dc_per_v         = {fit['supply_dc']:.4f};",
              f"supply_100mhz_per_v     = {fit['supply_ac']:.4f};",
              f"tempco_per_c            = {fit['tempco']:.6e};",
              f"bias_settle_ns          = {fit['bias_settle_ns']:.4f};", ""]
    lines += [f"restart_latency_ns[{k}]   = {value:.4f};" for k, value in enumerate(fit["latency"])]
    lines += [f"div_high_cycles[{k}]      = {value};" for k, value in enumerate(fit["high"])]
    lines += ["", f"bbpd_offset_ps          = {fit['offset_ps']:.3f};",
              f"qec_deg_per_lsb         = {fit['deg_per_lsb']:.4f};",
              f"qec_mv_per_deg          = {fit['qec_mv_per_deg']:.4f};",
              f"qec_offset_deg          = {fit['qec_offset_deg']:.4f};",
              f"qec_skew_deg            = {fit['qec_skew_deg']:.4f};",
              f"qec_tau_ns              = {2.0 * condition['rfac'] * condition['cfac']:.3f};", ""]
    return "\n".join(lines)

# ==============================================================================
# transfer.py         Jitter transfer, bandwidth and time error of the model
# ==============================================================================
import math

import numpy as np

HALF_POWER = 1.0 / math.sqrt(2.0)


def _series(name, values, size=None):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise ValueError(f"{name} must hold two or more samples")
    if size is not None and values.size != size:
        raise ValueError(f"{name} holds {values.size} samples, expected {size}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a non-finite sample")
    return values


def peak_to_peak(values):
    """Largest less smallest sample."""
    values = _series("values", values)
    return float(values.max() - values.min())


def tone_phasor(time, values, tone_hz):
    """Complex amplitude of one tone, fitted with a mean and a slow drift.

    time in seconds. A signal a sin(2 pi f t) returns a, and a cos returns
    j a, so the ratio of two phasors is a transfer gain with its phase.
    """
    time = _series("time", time)
    values = _series("values", values, time.size)
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    if not tone_hz > 0:
        raise ValueError("the tone must be a positive frequency")
    if (time[-1] - time[0]) * tone_hz < 1.0:
        raise ValueError("the samples must span at least one period of the tone")
    angle = 2 * np.pi * tone_hz * time
    centre = time - time.mean()
    basis = np.column_stack([np.ones_like(time), centre, np.sin(angle), np.cos(angle)])
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return complex(coefficients[2], coefficients[3])


def transfer_phasors(rows):
    """Complex H at each tone from rows of (tone_hz, time_s, input, output)."""
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 4 or rows.shape[0] < 2:
        raise ValueError("transfer rows must be (tone, time, input, output)")
    if not np.all(np.isfinite(rows)):
        raise ValueError("transfer rows hold a non-finite value")
    result = []
    for tone in np.unique(rows[:, 0]):
        part = rows[rows[:, 0] == tone]
        source = tone_phasor(part[:, 1], part[:, 2], tone)
        if abs(source) == 0:
            raise ValueError(f"no input modulation at {tone:g} Hz")
        result.append((float(tone), tone_phasor(part[:, 1], part[:, 3], tone) / source))
    return result


def transfer_gains(rows):
    """|H| at each tone from rows of (tone_hz, time_s, input, output)."""
    return [(tone, abs(value)) for tone, value in transfer_phasors(rows)]


def loop_gains(phasors, low, high):
    """Gains from the reference (|H|) and from the oscillator (|1 - H|) over low to high.

    phasors is a list of (tone_hz, complex H). Outside the tones the response
    is extended, not measured: below the lowest tone |H| is held and |1 - H|
    falls in proportion to frequency, which a loop with an integral path
    beats; above the highest tone |1 - H| is held and |H| falls in
    proportion to frequency.
    """
    phasors = sorted(((float(tone), complex(value)) for tone, value in phasors),
                     key=lambda pair: pair[0])
    if len(phasors) < 2:
        raise ValueError("two or more tones are needed")
    tones = np.array([tone for tone, _ in phasors])
    values = np.array([value for _, value in phasors])
    if not np.all(np.isfinite(tones)) or not np.all(np.isfinite(values)) or tones[0] <= 0:
        raise ValueError("tones must be positive and responses finite")
    if np.any(np.diff(tones) <= 0):
        raise ValueError("each tone must appear once")
    if not 0 < low < high:
        raise ValueError("the band must run from a positive low to a higher high")
    reference = np.abs(values)
    oscillator = np.abs(1 - values)
    if low < tones[0]:
        tones = np.concatenate([[low], tones])
        reference = np.concatenate([[reference[0]], reference])
        oscillator = np.concatenate([[oscillator[0] * low / tones[1]], oscillator])
    if high > tones[-1]:
        reference = np.concatenate([reference, [reference[-1] * tones[-1] / high]])
        oscillator = np.concatenate([oscillator, [oscillator[-1]]])
        tones = np.concatenate([tones, [high]])
    return tones, oscillator, reference


def bandwidth(gains):
    """Tone where |H| first falls through 1/sqrt(2), interpolated in log frequency.

    gains is a list of (tone_hz, |H|). The lowest tone must pass the input,
    and the crossing must lie inside the tones.
    """
    gains = sorted((float(tone), float(gain)) for tone, gain in gains)
    if len(gains) < 2:
        raise ValueError("two or more tones are needed")
    if any(not math.isfinite(gain) or gain < 0 or tone <= 0 for tone, gain in gains):
        raise ValueError("tones and gains must be positive and finite")
    if gains[0][1] < HALF_POWER:
        raise ValueError(f"the lowest tone ({gains[0][0]:g} Hz) already lies beyond the bandwidth")
    for (f1, g1), (f2, g2) in zip(gains, gains[1:]):
        if g1 >= HALF_POWER > g2:
            share = (math.log(g1) - math.log(HALF_POWER)) / (math.log(g1) - math.log(g2))
            return math.exp(math.log(f1) + share * (math.log(f2) - math.log(f1)))
    raise ValueError(f"the gain stays above 1/sqrt(2) up to {gains[-1][0]:g} Hz")


def zero_crossing(errors, zero=0.0):
    """Cycles from the first error to its first crossing of `zero`, interpolated.

    errors is one phase error a reference cycle, the first at cycle 0. zero
    is the error at which the loop's detector flips, where the loop settles.
    """
    if not math.isfinite(zero):
        raise ValueError("the detector's zero must be finite")
    errors = _series("errors", errors) - zero
    if errors[0] == 0:
        raise ValueError("the first error is zero, so there is no step to correct")
    sign = np.sign(errors[0])
    for k in range(1, errors.size):
        if np.sign(errors[k]) != sign:
            return float(k - 1 + errors[k - 1] / (errors[k - 1] - errors[k]))
    raise ValueError(f"the error keeps its sign over {errors.size} cycles")


def step_errors(step_ps, lsb_ps, kp, ki, cycles, latency=1):
    """Phase errors of a noise-free bang-bang PI loop after a phase step, one a cycle.

    An error above zero (divider late) is decided late and speeds the
    oscillator. Each decision moves the integrator by ki and the code by
    kp on top of it, both in fine steps, and a code held for one reference
    cycle moves the divider edge by lsb_ps a step, `latency` cycles later.
    """
    if not (math.isfinite(step_ps) and step_ps != 0):
        raise ValueError("the step must be finite and non-zero")
    if not (lsb_ps > 0 and kp > 0 and ki > 0):
        raise ValueError("lsb_ps, kp and ki must be positive")
    if cycles < 2 or latency < 0:
        raise ValueError("two or more cycles and a latency of zero or more are needed")
    errors = [float(step_ps)]
    integrator = 0.0
    codes = [0.0] * (latency + 1)
    for _ in range(cycles - 1):
        sign = 1.0 if errors[-1] > 0 else -1.0
        integrator += ki * sign
        codes.append(integrator + kp * sign)
        errors.append(errors[-1] - lsb_ps * codes[-1 - latency])
    return np.array(errors)


def correction_times(model, transistor, zero=0.0):
    """Crossings of `zero` by the model's and the transistor run's phase errors, in cycles.

    Both must start on the same side of it, each from its first cycle.
    """
    times = zero_crossing(model, zero), zero_crossing(transistor, zero)
    if np.sign(model[0] - zero) != np.sign(transistor[0] - zero):
        raise ValueError("the model and the transistor run start on opposite sides of zero")
    return times


def mismatch_pct(model_time, transistor_time):
    """|model - transistors| / transistors, in percent."""
    if not (math.isfinite(model_time) and math.isfinite(transistor_time)):
        raise ValueError("correction times must be finite")
    if model_time <= 0 or transistor_time <= 0:
        raise ValueError("correction times must be positive")
    return 100.0 * abs(model_time - transistor_time) / transistor_time

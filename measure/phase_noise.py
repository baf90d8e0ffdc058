# ==============================================================================
# phase_noise.py      Phase noise, loop shaping and rms jitter
# ==============================================================================
import csv
import math
import pathlib

import numpy as np

BAND_LOW  = 100e3
BAND_HIGH = 125e6


# ------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------
def read_raw(path):
    """Vectors of the first plot of an ASCII ngspice raw file, keyed by name."""
    path = pathlib.Path(path)
    lines = path.read_text().splitlines()
    count = points = None
    names, position = [], 0
    while position < len(lines):
        line = lines[position]
        key = line.split(":", 1)[0].strip().lower()
        if key == "no. variables":
            count = int(line.split(":", 1)[1])
        elif key == "no. points":
            points = int(line.split(":", 1)[1])
        elif key == "flags" and "complex" in line.lower():
            raise ValueError(f"{path}: complex plot, a real one is expected")
        elif key == "variables":
            if count is None:
                raise ValueError(f"{path}: variables listed before their count")
            for offset in range(1, count + 1):
                fields = lines[position + offset].split()
                if len(fields) < 2 or int(fields[0]) != offset - 1:
                    raise ValueError(f"{path}: garbled variable line {position + offset + 1}")
                names.append(fields[1].lower())
            position += count
        elif key == "values":
            position += 1
            break
        position += 1
    else:
        raise ValueError(f"{path}: no values section")
    if not names or not points:
        raise ValueError(f"{path}: no variables or no points")

    values = []
    for line in lines[position:]:
        if line[:1].isalpha():
            break
        values.extend(line.split())
    # each point starts with its own index
    width = len(names) + 1
    if len(values) != width * points:
        raise ValueError(f"{path}: {len(values)} values, expected {width * points}")
    try:
        table = np.array(values, dtype=float).reshape(points, width)
    except ValueError:
        raise ValueError(f"{path}: non-numeric value") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise ValueError(f"{path}: point indices out of order")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")
    return {name: table[:, column + 1] for column, name in enumerate(names)}


def device_densities(vectors, devices):
    """Noise density of each listed device from the per-generator vectors.

    devices are hierarchical names such as xdco.xstage0.nmain_n_lo. A vector
    belongs to a device when it holds the name followed by a separator or its
    end, and vectors of devices not listed are passed over. A device's total vector is used when present, otherwise its
    generators are summed. Densities must be squared (set sqrnoise).
    """
    totals, parts = {}, {}
    for name, values in vectors.items():
        if not name.startswith("onoise") or name in ("onoise_spectrum", "onoise_total"):
            continue
        owners = []
        for device in devices:
            start = name.find(device)
            while start >= 0:
                end = start + len(device)
                before = name[start - 1] if start > 0 else "."
                after = name[end] if end < len(name) else ""
                if not before.isalnum() and not after.isalnum():
                    owners.append((device, name[end:]))
                    break
                start = name.find(device, start + 1)
        if not owners:
            continue
        if len(owners) > 1:
            raise ValueError(f"noise vector {name} matches {len(owners)} devices")
        device, rest = owners[0]
        if rest.strip("._") == "":
            totals[device] = np.asarray(values, dtype=float)
        else:
            parts[device] = parts.get(device, 0.0) + np.asarray(values, dtype=float)
    found = {device: totals.get(device, parts.get(device)) for device in devices
             if device in totals or device in parts}
    return found


def loglog_interp(frequency, density, at):
    """Density at the given frequencies, interpolated on log scales."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.maximum(np.asarray(density, dtype=float), 1e-300)
    at = np.asarray(at, dtype=float)
    if np.any(at < frequency[0] * 0.999) or np.any(at > frequency[-1] * 1.001):
        raise ValueError("frequency outside the noise sweep")
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(density)))


# ------------------------------------------------------------------------------
# Oscillator phase noise
# ------------------------------------------------------------------------------
def free_running(offset, carrier, sensitivity_sq, density):
    """L(f) of a current noise density through a sensitivity, as a ratio per Hz.

    sensitivity_sq is the squared time shift per unit charge (s/C)^2 and
    density the one-sided current noise (A^2/Hz). The timing error then walks
    with a two-sided density of sensitivity_sq * density / 2 / (2 pi f)^2, and
    L(f) is the two-sided phase density at the carrier.
    """
    offset = np.asarray(offset, dtype=float)
    omega = 2 * math.pi * carrier
    return omega ** 2 * sensitivity_sq * np.asarray(density) / (2 * (2 * math.pi * offset) ** 2)


def reference_noise(offset, carrier, sigma, rate):
    """L(f) at the output of white timing jitter sigma sampled at rate."""
    offset = np.asarray(offset, dtype=float)
    return np.full_like(offset, (2 * math.pi * carrier) ** 2 * sigma ** 2 / rate)


def accumulated_jitter(offset, carrier, noise, span):
    """Timing error of the free-running oscillator over span, from its 1/f^2 part.

    The reading is taken at the highest offset, where white noise dominates.
    """
    offset = np.asarray(offset, dtype=float)
    level = float(np.asarray(noise)[-1]) * offset[-1] ** 2 / carrier ** 2
    return math.sqrt(level * span)


# ------------------------------------------------------------------------------
# Loop shaping and integration
# ------------------------------------------------------------------------------
def first_order(offset, bandwidth):
    """Stand-in loop: first-order high-pass to the DCO, low-pass to the reference."""
    ratio = np.asarray(offset, dtype=float) / bandwidth
    dco = ratio / np.sqrt(1 + ratio ** 2)
    reference = 1 / np.sqrt(1 + ratio ** 2)
    return dco, reference


def read_transfer(path):
    """Loop gains from a CSV with frequency_hz, dco_gain and reference_gain."""
    path = pathlib.Path(path)
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        wanted = ("frequency_hz", "dco_gain", "reference_gain")
        if reader.fieldnames is None or any(name not in reader.fieldnames for name in wanted):
            raise ValueError(f"{path}: needs the columns {', '.join(wanted)}")
        rows = []
        for number, row in enumerate(reader, start=2):
            try:
                rows.append([float(row[name]) for name in wanted])
            except (TypeError, ValueError):
                raise ValueError(f"{path}:{number}: garbled row") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)) or np.any(table[:, 0] <= 0) or np.any(table[:, 1:] < 0):
        raise ValueError(f"{path}: non-finite, negative or zero value")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: frequencies must rise")
    return table[:, 0], table[:, 1], table[:, 2]


def gain_at(frequency, gain, at):
    """Loop gain at the given offsets, interpolated on log scales."""
    frequency = np.asarray(frequency, dtype=float)
    at = np.asarray(at, dtype=float)
    if at.min() < frequency[0] * 0.999 or at.max() > frequency[-1] * 1.001:
        raise ValueError("the loop response does not span the integration band")
    floor = np.maximum(np.asarray(gain, dtype=float), 1e-30)
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(floor)))


def rms_jitter(offset, noise, carrier, low=BAND_LOW, high=BAND_HIGH):
    """rms timing jitter in seconds from L(f) as a ratio per Hz.

    The band is integrated on a fine logarithmic grid with L interpolated on
    log scales, and the result is sqrt(2 * integral) / (2 pi f0).
    """
    offset = np.asarray(offset, dtype=float)
    noise = np.asarray(noise, dtype=float)
    if offset.shape != noise.shape or offset.size < 2:
        raise ValueError("offset and noise must be equal arrays of two or more points")
    if not (np.all(np.isfinite(noise)) and np.all(noise >= 0)):
        raise ValueError("phase noise must be finite and not negative")
    if np.any(np.diff(offset) <= 0):
        raise ValueError("offsets must rise")
    if offset[0] > low * 1.001 or offset[-1] < high * 0.999:
        raise ValueError("phase noise does not span the integration band")
    if carrier <= 0:
        raise ValueError("carrier must be positive")
    grid = np.geomspace(low, high, 4001)
    floor = np.maximum(noise, 1e-300)
    dense = np.exp(np.interp(np.log(grid), np.log(offset), np.log(floor)))
    area = np.trapezoid(dense, grid)
    return math.sqrt(2 * area) / (2 * math.pi * carrier)


def dbc(noise):
    return 10 * np.log10(np.maximum(np.asarray(noise, dtype=float), 1e-300))


# ------------------------------------------------------------------------------
# Time series
# ------------------------------------------------------------------------------
def synthesize(offset, noise, carrier, rate, count, seed):
    """Timing error samples (s) at rate whose spectrum follows L(f), seeded.

    L is a ratio per Hz on rising offsets. Nothing is put below the lowest
    offset, and the series is periodic in count samples, so a run longer than
    count may wrap around it.
    """
    offset = np.asarray(offset, dtype=float)
    noise = np.asarray(noise, dtype=float)
    if offset.shape != noise.shape or offset.size < 2 or np.any(np.diff(offset) <= 0):
        raise ValueError("offset and noise must be equal arrays of rising offsets")
    if not (np.all(np.isfinite(noise)) and np.all(noise >= 0)):
        raise ValueError("phase noise must be finite and not negative")
    if count < 4 or count % 2 or not rate > 0 or not carrier > 0:
        raise ValueError("count must be even and rate and carrier positive")
    step = rate / count
    bins = np.arange(1, count // 2) * step
    if bins[-1] > offset[-1] * 1.001:
        raise ValueError("phase noise does not reach half the sample rate")
    floor = np.maximum(noise, 1e-300)
    density = np.where(bins < offset[0] * 0.999, 0.0,
                       np.exp(np.interp(np.log(np.maximum(bins, offset[0])), np.log(offset),
                                        np.log(floor))))
    one_sided = 2 * density / (2 * math.pi * carrier) ** 2
    amplitude = np.sqrt(2 * one_sided * step)
    angle = np.random.default_rng(seed).uniform(0, 2 * math.pi, bins.size)
    spectrum = np.zeros(count // 2 + 1, dtype=complex)
    spectrum[1:count // 2] = count / 2 * amplitude * np.exp(1j * angle)
    return np.fft.irfft(spectrum, count)


def band_rms(samples, rate, low=BAND_LOW, high=BAND_HIGH):
    """rms of a sampled series with only its content from low to high kept."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 16 or not np.all(np.isfinite(samples)):
        raise ValueError("samples must be a finite series of 16 or more")
    if not 0 < low < high or not rate > 0:
        raise ValueError("the band must run from a positive low to a higher high")
    if low < 2 * rate / samples.size:
        raise ValueError(f"{samples.size} samples at {rate:g} Hz cannot resolve {low:g} Hz")
    spectrum = np.fft.rfft(samples - samples.mean())
    frequency = np.fft.rfftfreq(samples.size, 1 / rate)
    spectrum[(frequency < low) | (frequency > high)] = 0
    return float(np.sqrt(np.mean(np.fft.irfft(spectrum, samples.size) ** 2)))

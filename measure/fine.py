# ==============================================================================
# fine.py             Fine-bank step and range statistics
# ==============================================================================
import csv
import pathlib

import numpy as np

HEADER = ("bias", "medium", "fine", "freq_hz")


def steps_pct(frequencies):
    """Step from each code to the next, in % of the lower code's frequency.

    A step is positive when the higher code is slower, because a higher fine
    code switches in more load.
    """
    frequency = np.asarray(frequencies, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2:
        raise ValueError("steps need the frequencies of two or more codes")
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise ValueError("frequencies must be finite and positive")
    return 100.0 * (frequency[:-1] - frequency[1:]) / frequency[:-1]


def statistics(codes, frequencies):
    """Largest and smallest step, mean step and range of a code sweep.

    codes must run 0, 1, 2 ... in order. The range and the half ranges are
    taken about the middle code, where the loop sits after the band search.
    """
    codes = np.asarray(codes)
    frequency = np.asarray(frequencies, dtype=float)
    if codes.shape != frequency.shape:
        raise ValueError("codes and frequencies differ in length")
    if codes.size < 3 or not np.array_equal(codes, np.arange(codes.size)):
        raise ValueError("codes must run from 0 upwards in steps of one, three or more")
    steps = steps_pct(frequency)

    # worst steps, with the lower code of each
    largest = int(np.argmax(steps))
    smallest = int(np.argmin(steps))

    # range about the middle code
    middle = frequency[codes.size // 2]
    up = 100.0 * (frequency[0] - middle) / middle
    down = 100.0 * (middle - frequency[-1]) / middle
    return {
        "step_max_pct": float(steps[largest]),
        "step_max_code": largest,
        "step_min_pct": float(steps[smallest]),
        "step_min_code": smallest,
        "step_mean_pct": float(np.mean(steps)),
        "fine_range_pct": up + down,
        "half_range_pct": min(up, down),
    }


def drift_margin_pct(half_range_pct, medium_step_pct, count_pct):
    """Fine range left for drift after the worst band-search residual.

    The band search can end half a medium step plus one count from the target.
    """
    if medium_step_pct <= 0 or count_pct < 0:
        raise ValueError("the medium step must be positive and the count error not negative")
    return half_range_pct - (medium_step_pct / 2 + count_pct)


# ------------------------------------------------------------------------------
# Code table
# ------------------------------------------------------------------------------
def write_table(path, bias, medium, frequencies):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(HEADER)
        for code, frequency in enumerate(frequencies):
            writer.writerow([bias, medium, code, f"{frequency:.9e}"])


def read_table(path):
    """Bias, medium, fine codes and frequencies of one sweep in a fine.csv."""
    path = pathlib.Path(path)
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or tuple(field.strip() for field in rows[0]) != HEADER:
        raise ValueError(f"{path}: header must be {','.join(HEADER)}")

    values = []
    for number, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        if len(row) != len(HEADER):
            raise ValueError(f"{path}:{number}: {len(row)} fields, expected {len(HEADER)}")
        try:
            bias, medium, fine = (int(field) for field in row[:3])
            frequency = float(row[3])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a code and frequency row") from None
        values.append((bias, medium, fine, frequency))
    if not values:
        raise ValueError(f"{path}: no data rows")

    # one band only
    table = np.array(values, dtype=float)
    if np.unique(table[:, 0]).size != 1 or np.unique(table[:, 1]).size != 1:
        raise ValueError(f"{path}: more than one bias or medium code")
    return int(table[0, 0]), int(table[0, 1]), table[:, 2].astype(int), table[:, 3]

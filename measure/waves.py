# ==============================================================================
# waves.py            ngspice wrdata and measure log readers
# ==============================================================================
import pathlib
import re

import numpy as np

MEASURE_LINE = re.compile(
    r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)")


def read_wrdata(path):
    """Vectors of one wrdata file (wr_singlescale, wr_vecnames), keyed by name."""
    path = pathlib.Path(path)
    lines = path.read_text().splitlines()
    if not lines or not lines[0].strip():
        raise ValueError(f"{path}: empty file or blank header")

    # header
    names = lines[0].split()
    if names[0].lower() != "time":
        raise ValueError(f"{path}: first column is {names[0]!r}, not time")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated vector name in header")

    # rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} values, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric value") from None
    if not rows:
        raise ValueError(f"{path}: no data rows")

    # checks
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: time goes backwards")
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def read_measures(log_text, names=()):
    """Every `name = number` line of an ngspice log, the last one winning."""
    found = {}
    for line in log_text.splitlines():
        match = MEASURE_LINE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))

    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise ValueError(f"measure missing or failed: {', '.join(missing)}")
    return found


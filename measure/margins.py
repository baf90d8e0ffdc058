# ==============================================================================
# margins.py          Row margins of two sign-off runs side by side
# ==============================================================================
import csv
import math
import pathlib
import tomllib

FIELDS = ["row", "where", "value", "unit", "netlist"]


def read_rows(limits_path):
    """Rows of a limits file as {name: row}, in file order."""
    with open(limits_path, "rb") as handle:
        table = tomllib.load(handle)
    rows = {}
    for row in table.get("spec", []):
        if "min" not in row and "max" not in row:
            raise ValueError(f"row {row.get('name')!r} has neither min nor max")
        rows[row["name"]] = row
    if not rows:
        raise ValueError(f"{limits_path} holds no [[spec]] rows")
    return rows


def read_values(path):
    """Figures of a values.csv as {(row, corner): [values]}.

    The corner is the first word of the 'where' column; the rest (such as
    wire=2.0) names the sweep point and is kept apart by the caller's choice
    of file.
    """
    path = pathlib.Path(path)
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != FIELDS:
            raise ValueError(f"{path}: header {header!r}, expected {FIELDS!r}")
        values = {}
        for number, line in enumerate(reader, start=2):
            if len(line) != len(FIELDS):
                raise ValueError(f"{path}:{number}: {len(line)} fields, expected {len(FIELDS)}")
            row, where, text = line[0], line[1].split(), line[2]
            if not row or not where:
                raise ValueError(f"{path}:{number}: empty row or place")
            value = float(text)
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: value {text!r} is not finite")
            values.setdefault((row, where[0]), []).append(value)
    if not values:
        raise ValueError(f"{path}: no figures")
    return values


def margin(row, value):
    """Distance to the nearer limit, positive when met, in the row's unit."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides)


def worst(row, values):
    """The value of a row with the least margin."""
    if not values:
        raise ValueError(f"row {row['name']!r} has no values")
    return min(values, key=lambda value: margin(row, value))


def compare(rows, base, study, corners):
    """One line for each row and corner that either run holds.

    A row that one run has and the other lacks is kept with None in its
    place, so a bench that failed to print in either run shows as missing.
    """
    lines = []
    for name, row in rows.items():
        for corner in corners:
            first = base.get((name, corner))
            second = study.get((name, corner))
            if first is None and second is None:
                continue
            line = {"row": name, "corner": corner, "unit": row.get("unit", ""),
                    "stretch": bool(row.get("stretch", False)),
                    "base": None, "study": None,
                    "base_margin": None, "study_margin": None, "moved": None}
            if first is not None:
                line["base"] = worst(row, first)
                line["base_margin"] = margin(row, line["base"])
            if second is not None:
                line["study"] = worst(row, second)
                line["study_margin"] = margin(row, line["study"])
            if first is not None and second is not None:
                line["moved"] = line["study_margin"] - line["base_margin"]
            lines.append(line)
    return lines


def status(line):
    if line["study"] is None:
        return "not run"
    met = "met" if line["study_margin"] >= 0 else "missed"
    return met + " (stretch)" * line["stretch"]

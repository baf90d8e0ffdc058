# ==============================================================================
# corners.py          Corner table read from the locked limits
# ==============================================================================
import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "rhoquad.limits.toml"


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def parse_overrides(items):
    """KEY=VALUE strings to a dict of floats, keyed by vdd, temp or a corner param."""
    known = {"vdd", "temp"}
    for entry in corners().values():
        known.update(entry.get("params", {}))
    found = {}
    for item in items:
        key, sep, text = item.partition("=")
        key = key.strip()
        if not sep or not key:
            raise ValueError(f"override {item!r} is not KEY=VALUE")
        if key not in known:
            raise ValueError(f"override {key!r} is none of {sorted(known)}")
        if key in found:
            raise ValueError(f"override {key!r} given twice")
        try:
            found[key] = float(text)
        except ValueError:
            raise ValueError(f"override {item!r} has no number") from None
    return found


def corner(name, **overrides):
    table = corners()
    if name not in table:
        raise KeyError(f"unknown corner {name!r}, expected one of {sorted(table)}")
    chosen = dict(table[name])
    chosen["params"] = dict(chosen.get("params", {}))
    for key, value in overrides.items():
        if key in ("vdd", "temp"):
            chosen[key] = float(value)
        else:
            chosen["params"][key] = float(value)
    return chosen

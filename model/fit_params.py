#!/usr/bin/env python3
# ==============================================================================
# fit_params.py       Model parameter sets fitted from block runs
# ==============================================================================
"""Fit the block models' parameter set of one corner from block runs."""
import argparse
import csv
import math
import pathlib
import re
import sys
import textwrap

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
CORNERS = ("tt", "ss", "ss_cold", "ff", "ff_hot")

# ------------------------------------------------------------------------------
# Corner conditions
# ------------------------------------------------------------------------------
CONDITIONS = {
    "tt":      {"vdd": 0.700, "temp": 25.0,  "cfac": 1.0, "rfac": 1.0},
    "ss":      {"vdd": 0.665, "temp": 100.0, "cfac": 1.2, "rfac": 1.2},
    "ss_cold": {"vdd": 0.665, "temp": 0.0,   "cfac": 1.2, "rfac": 1.2},
    "ff":      {"vdd": 0.735, "temp": 0.0,   "cfac": 0.8, "rfac": 0.8},
    "ff_hot":  {"vdd": 0.735, "temp": 100.0, "cfac": 0.8, "rfac": 0.8},
}

# ------------------------------------------------------------------------------
# First-cut transistor figures
# ------------------------------------------------------------------------------
# Locked codes and fine steps are the loop bench's oscillator trials in the
# Rhoquad overview, section 2. The fastest codes at ss, ss_cold and tt and the
# supply and temperature figures are the design review's measurements of the
# first landed design (findings 14, 15, 16 and 21).
BASE_UNITS = 4.5
MEDIUM_STEP = 0.008
MEDIUM_WEIGHTS = (1.0, 2.0, 4.0, 8.0, 15.8)

FIRST_CUT_POINTS = {
    "tt": [(15, 0, 0.0, 5.84e9), (4, 5, 19.52, 3.5e9)],
    "ss": [(15, 0, 0.0, 4.15e9), (14, 2, 16.69, 4.0e9)],
    "ss_cold": [(15, 0, 0.0, 3.717e9)],
    "ff": [(0, 24, 15.51, 3.0e9)],
}
FIRST_CUT_FINE_STEP = {"tt": 0.000195, "ss": 0.000220, "ff": 0.000187}
FIRST_CUT_SUPPLY_DC = {"ss": 3.0, "ff": 4.3}
FIRST_CUT_SUPPLY_100MHZ = {"ss": 1.09, "ff": 3.19}
FIRST_CUT_TEMPCO = (4.15e9 / 3.717e9 - 1.0) / 100.0

# ------------------------------------------------------------------------------
# Divider and detectors
# ------------------------------------------------------------------------------
# Restart latency from release to the first div rising edge at 12, 14 and 16
# (design review, finding 18). The div high time of three, three and four div2
# periods has no bench figure yet. The detector offset is the bbpd bench's
# bound, and the trim step is 0.158 degrees per 2 fF of complementary load
# (design review, finding 10) at 6 fF a code.
RESTART_LATENCY_NS = (2.27, 1.96, 1.73)
DIV_HIGH_CYCLES = (6, 6, 8)
BBPD_OFFSET_PS = 0.65
QEC_DEG_PER_LSB = 0.474


def read_rows(path, columns):
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not set(columns) <= set(reader.fieldnames):
            raise ValueError(f"{path}: expected columns {', '.join(columns)}")
        rows = []
        for number, row in enumerate(reader, start=2):
            try:
                values = tuple(float(row[name]) for name in columns)
            except (TypeError, ValueError):
                raise ValueError(f"{path}:{number}: unreadable row {row}") from None
            if not all(math.isfinite(value) for value in values):
                raise ValueError(f"{path}:{number}: non-finite value")
            rows.append(values)
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def read_named(path):
    values = {}
    with open(path, newline="") as handle:
        for number, row in enumerate(csv.reader(handle), start=1):
            if not row or row[0] == "name":
                continue
            try:
                values[row[0].strip()] = float(row[1])
            except (IndexError, ValueError):
                raise ValueError(f"{path}:{number}: unreadable row {row}") from None
    return values


CARRIED = {"supply_dc": "supply_dc_per_v", "supply_ac": "supply_100mhz_per_v",
           "tempco": "tempco_per_c"}


def read_carried(path):
    """Supply, temperature and restart figures of an earlier generated set."""
    text = pathlib.Path(path).read_text()
    values = {}
    for key, name in CARRIED.items():
        found = re.search(rf"^{name}\s*=\s*(\S+);", text, re.M)
        try:
            values[key] = float(found.group(1))
        except (AttributeError, ValueError):
            raise ValueError(f"{path}: no readable {name}") from None
    latency = re.findall(r"^restart_latency_ns\[(\d)\]\s*=\s*(\S+);", text, re.M)
    if [index for index, _ in latency] != ["0", "1", "2"]:
        raise ValueError(f"{path}: expected restart_latency_ns[0] to [2]")
    try:
        values["latency"] = tuple(float(value) for _, value in latency)
    except ValueError:
        raise ValueError(f"{path}: unreadable restart latency") from None
    found = re.search(r"\S*dco\S*\.csv", text.replace("\n// ", " "))
    values["source"] = found.group(0) if found else "an unnamed DCO run"
    return values


def medium_total(code, bits):
    return sum(bits[i] for i in range(5) if (int(code) >> i) & 1)


def divisor(medium, fine, bits, fine_frac):
    return 1.0 + medium_total(medium, bits) + fine * fine_frac


# ------------------------------------------------------------------------------
# Fit of tuning runs
# ------------------------------------------------------------------------------
def fit_tuning(rows, fine_rows):
    """Gauss-Newton on log frequency: one level per bias code, five medium bits, one fine cell."""
    biases = sorted({int(row[0]) for row in rows + fine_rows})
    index = {bias: k for k, bias in enumerate(biases)}
    data = np.array(rows + fine_rows, dtype=float)
    count = len(biases) + 6
    guess = np.zeros(count)
    for bias in biases:
        fastest = data[data[:, 0] == bias, 3].max()
        guess[index[bias]] = math.log(fastest)
    guess[len(biases):len(biases) + 5] = [MEDIUM_STEP * w for w in MEDIUM_WEIGHTS]
    guess[-1] = 0.0002

    for _ in range(50):
        residual = np.zeros(len(data))
        jacobian = np.zeros((len(data), count))
        for n, (bias, medium, fine, freq) in enumerate(data):
            bits = guess[len(biases):len(biases) + 5]
            total = divisor(medium, fine, bits, guess[-1])
            residual[n] = math.log(freq) - (guess[index[int(bias)]] - math.log(total))
            jacobian[n, index[int(bias)]] = 1.0
            for i in range(5):
                if (int(medium) >> i) & 1:
                    jacobian[n, len(biases) + i] = -1.0 / total
            jacobian[n, -1] = -fine / total
        step, *_ = np.linalg.lstsq(jacobian, residual, rcond=None)
        guess += step
        if np.max(np.abs(step)) < 1e-12:
            break

    levels = {bias: math.exp(guess[index[bias]]) for bias in biases}
    bits = [float(value) for value in guess[len(biases):len(biases) + 5]]
    return levels, bits, float(guess[-1])


def fill_bias_levels(levels):
    """Power law in leg current for bias codes that no run measured."""
    known = sorted(levels)
    if len(known) >= 2:
        x = np.log([BASE_UNITS + b for b in known])
        y = np.log([levels[b] for b in known])
        alpha, offset = np.polyfit(x, y, 1)
    else:
        alpha = first_cut_alpha()
        offset = math.log(levels[known[0]]) - alpha * math.log(BASE_UNITS + known[0])
    return [levels.get(b, math.exp(offset + alpha * math.log(BASE_UNITS + b))) for b in range(16)], alpha


# ------------------------------------------------------------------------------
# First-cut set
# ------------------------------------------------------------------------------
def first_cut_alpha():
    (b1, m1, f1, hz1), (b2, m2, f2, hz2) = FIRST_CUT_POINTS["tt"]
    bits = [MEDIUM_STEP * w for w in MEDIUM_WEIGHTS]
    fine = FIRST_CUT_FINE_STEP["tt"] * (1 + medium_total(m2, bits))
    level1 = hz1 * divisor(m1, f1, bits, fine)
    level2 = hz2 * divisor(m2, f2, bits, fine)
    return math.log(level1 / level2) / math.log((BASE_UNITS + b1) / (BASE_UNITS + b2))


def first_cut(corner):
    cond = CONDITIONS[corner]
    source = "ss" if corner == "ss_cold" else "ff" if corner == "ff_hot" else corner
    bits = [MEDIUM_STEP * w * cond["cfac"] for w in MEDIUM_WEIGHTS]
    step = FIRST_CUT_FINE_STEP.get(source, FIRST_CUT_FINE_STEP["tt"])
    alpha = first_cut_alpha()
    notes = []

    points = FIRST_CUT_POINTS.get(corner)
    scale = 1.0
    if points is None:
        points = FIRST_CUT_POINTS[source]
        scale = 1.0 + FIRST_CUT_TEMPCO * (cond["temp"] - CONDITIONS[source]["temp"])
        notes.append(f"levels are the {source} fit moved by the temperature coefficient "
                     f"to {cond['temp']:.0f} C (an estimate, no run at this corner)")
    fine = step * (1 + medium_total(points[-1][1], bits))
    offsets = [math.log(hz * divisor(m, f, bits, fine)) - alpha * math.log(BASE_UNITS + b)
               for b, m, f, hz in points]
    offset = sum(offsets) / len(offsets) + math.log(scale)
    levels = [math.exp(offset + alpha * math.log(BASE_UNITS + b)) for b in range(16)]

    checks = []
    for b, m, f, hz in FIRST_CUT_POINTS.get(corner, []):
        model = levels[b] / divisor(m, f, bits, fine)
        checks.append((b, m, f, hz, model))

    supply_dc = FIRST_CUT_SUPPLY_DC.get(source)
    supply_ac = FIRST_CUT_SUPPLY_100MHZ.get(source)
    if supply_dc is None:
        supply_dc = sum(FIRST_CUT_SUPPLY_DC.values()) / 2
        supply_ac = sum(FIRST_CUT_SUPPLY_100MHZ.values()) / 2
        notes.append("supply sensitivity is the mean of the ss and ff figures (not run at tt)")
    if source not in FIRST_CUT_FINE_STEP:
        notes.append("fine step is the tt figure (no trial at this corner)")
    notes.append("medium bits are the 0.8 % step scaled by cfac, weights 1, 2, 4, 8 and 15.8 LSB")
    notes.append(f"bias levels follow (4.5 + code) to the power {alpha:.3f}, fitted at tt")
    return {
        "levels": levels, "bits": bits, "fine": fine, "supply_dc": supply_dc,
        "supply_ac": supply_ac, "tempco": FIRST_CUT_TEMPCO, "checks": checks,
        "notes": notes, "first_cut": True,
        "source": "the first cut's transistor figures in the Rhoquad design notes, "
                  "section 2.2, the results of the Rhoquad overview, section 2, and the "
                  "Design review of the Rhoquad plan, findings 14 to 21",
    }


def from_runs(tuning, fine, dco, carried=None):
    rows = read_rows(tuning, ("bias", "medium", "fine", "freq_hz"))
    fine_rows = read_rows(fine, ("bias", "medium", "fine", "freq_hz")) if fine else []
    named = read_named(dco) if dco else {}
    if carried:
        named = {name: carried[key] * (100.0 if key == "tempco" else 1.0)
                 for key, name in (("supply_dc", "supply_sensitivity_dc"),
                                   ("supply_ac", "supply_sensitivity_100mhz"),
                                   ("tempco", "temperature_coefficient_pct_per_c"))}
    held = rows[1::7] if len(rows) > 20 else []
    used = [row for row in rows if row not in held]
    levels, bits, fine_frac = fit_tuning(used, fine_rows)
    full, alpha = fill_bias_levels(levels)
    checks = [(int(b), int(m), f, hz, full[int(b)] / divisor(m, f, bits, fine_frac))
              for b, m, f, hz in held]
    notes = [f"{len(used)} tuning rows and {len(fine_rows)} fine rows fitted, "
             f"{len(held)} tuning rows held out", f"bias power law {alpha:.3f}"]
    if carried:
        notes.append("supply and temperature figures and restart latencies carried from "
                     f"the previous set, which took them from {carried['source']}")
    missing = [name for name in ("supply_sensitivity_dc", "supply_sensitivity_100mhz",
                                 "temperature_coefficient_pct_per_c") if name not in named]
    if missing:
        raise ValueError(f"{dco}: missing {', '.join(missing)}")
    return {
        "levels": full, "bits": bits, "fine": fine_frac,
        "supply_dc": named["supply_sensitivity_dc"],
        "supply_ac": named["supply_sensitivity_100mhz"],
        "tempco": named["temperature_coefficient_pct_per_c"] / 100.0,
        "checks": checks, "notes": notes,
        "source": "; ".join(f"{bench} {path}" for bench, path in
                            (("the tuning bench", tuning), ("the fine bench", fine),
                             ("the DCO bench", dco)) if path),
        "latency": carried["latency"] if carried else None,
    }


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
def render(corner, fit, latency):
    cond = CONDITIONS[corner]
    rule = "// " + "=" * 78
    header = ["Generated by model/fit_params.py. Do not edit; rerun the script."]
    if fit.get("first_cut"):
        header.append(f"Fitted from {fit['source']}.")
    else:
        header.append(f"Fitted from schematic runs of {fit['source']}. Those run "
                      "folders are not kept in the repository.")
    header += [f"{note[0].upper()}{note[1:]}." for note in fit["notes"]]
    lines = [rule, f"// {corner + '.svh':<19} Model parameters at {corner}", rule]
    for paragraph in header:
        lines += ["// " + line for line in textwrap.wrap(paragraph, 76)]
    lines += ["", f'corner_name             = "{corner}";',
              f"vdd_nominal             = {cond['vdd']:.3f};",
              f"temp_nominal            = {cond['temp']:.1f};",
              f"rfac                    = {cond['rfac']:.2f};",
              f"cfac                    = {cond['cfac']:.2f};", ""]
    lines += [f"bias_freq_hz[{b}]{' ' * (8 - len(str(b)))}= {hz:.6e};"
              for b, hz in enumerate(fit["levels"])]
    lines += [""]
    lines += [f"medium_bit_frac[{i}]      = {value:.6e};" for i, value in enumerate(fit["bits"])]
    lines += ["", f"fine_cell_frac          = {fit['fine']:.6e};",
              "trim_frac               = 0.0;",
              f"supply_dc_per_v         = {fit['supply_dc']:.4f};",
              f"supply_100mhz_per_v     = {fit['supply_ac']:.4f};",
              f"tempco_per_c            = {fit['tempco']:.6e};", ""]
    lines += [f"restart_latency_ns[{i}]   = {value:.3f};" for i, value in enumerate(latency)]
    lines += [f"div_high_cycles[{i}]      = {value};" for i, value in enumerate(DIV_HIGH_CYCLES)]
    lines += ["", f"bbpd_offset_ps          = {BBPD_OFFSET_PS:.3f};",
              f"qec_deg_per_lsb         = {QEC_DEG_PER_LSB:.3f};",
              f"qec_tau_ns              = {2.0 * cond['rfac'] * cond['cfac']:.3f};", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True, choices=CORNERS)
    parser.add_argument("--tuning")
    parser.add_argument("--fine")
    parser.add_argument("--dco")
    parser.add_argument("--latency", type=float, nargs=3, metavar=("X12", "X14", "X16"),
                        help="div678 restart latency in ns at each ratio")
    parser.add_argument("--carry", metavar="SVH",
                        help="take the supply, temperature and restart figures from an "
                             "earlier set in place of --dco and --latency")
    parser.add_argument("--carry-latency", metavar="SVH",
                        help="take only the restart latencies from an earlier set")
    parser.add_argument("--out", default=str(HERE / "params"))
    args = parser.parse_args(argv)

    if args.carry and (args.dco or args.latency or args.carry_latency):
        parser.error("--carry replaces --dco and --latency")
    if args.latency and args.carry_latency:
        parser.error("--latency and --carry-latency exclude each other")
    if bool(args.tuning) != bool(args.dco or args.carry) or (args.fine and not args.tuning):
        parser.error("--tuning and --dco (or --carry) go together, and --fine needs them")
    try:
        carried = read_carried(args.carry) if args.carry else None
        fit = from_runs(args.tuning, args.fine, args.dco, carried) if args.tuning \
            else first_cut(args.corner)
        if args.carry_latency:
            earlier = read_carried(args.carry_latency)
            fit["latency"] = earlier["latency"]
            fit["notes"].append(f"restart latencies carried from the earlier set "
                                f"{args.carry_latency}, which took them from the div678 bench")
    except (OSError, ValueError) as error:
        print(f"fit_params: {error}", file=sys.stderr)
        return 1

    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{args.corner}.svh"
    latency = tuple(args.latency) if args.latency else fit.get("latency") or RESTART_LATENCY_NS
    if args.latency:
        fit["notes"].append("restart latencies from the div678 bench at this corner")
    elif not fit.get("latency"):
        fit["notes"].append("restart latencies are the first cut's (design review, finding 18)")
    path.write_text(render(args.corner, fit, latency))
    for bias, medium, fine, measured, model in fit["checks"]:
        print(f"check bias {bias} medium {medium} fine {fine:.2f}: "
              f"run {measured / 1e9:.4f} GHz, model {model / 1e9:.4f} GHz, "
              f"error {100 * (model / measured - 1):+.3f} %")
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

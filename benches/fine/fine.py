#!/usr/bin/env python3
# ==============================================================================
# fine.py             Fine-bank step bench on the DCO
# ==============================================================================
"""Fine bench: all 65 fine codes stepped on the DCO at one corner.

Under signoff it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in
$SIGNOFF_DIR; standalone it builds the same files with --corner.
"""
import argparse
import math
import os
import pathlib
import re
import resource
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE.parent / "tuning"))
sys.path.insert(0, str(HERE.parent.parent))
import deck as dco_deck  # noqa: E402
import sim  # noqa: E402
from measure import fine, segments, waves  # noqa: E402

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------
# At tt the 1.5 ns segments, measured over their last 1.0 ns, came within
# 0.0011 % of 3 ns segments measured over 2.5 ns at every code, and every
# step within 0.0016 %. Crossings are placed on a cubic through four
# samples: with it a 4 ps maximum step moved no step by more than 0.0012 %
# from a 3 ps run at tt (bias 6, medium 15, schematic), where straight lines
# moved one by 0.0025 %. Remeasured with cubic crossings, the 3 ps runs at tt
# and the 2 ps run at ff (schematic) gave every step within 0.0003 % with a
# 0.9 ns window after the same 0.5 ns settle, but up to 0.0014 % with a
# 0.4 ns settle, and a 7 ns warm-up moved the step from code 0 by 0.0006 %.
TARGET        = 3.5e9
CODES         = 65              # fine codes 0 to 64
WARMUP        = 7.0e-9          # ring and buffer bias settle from the latched start
SETTLE        = 0.5e-9          # after each code step
WINDOW        = 0.9e-9          # 3.15 periods at the target, stretched for a slower band
BIAS_RUN      = (2.5e-9, 0.0, 1.5e-9)      # one code: run and window, down to 2 GHz
FIRST_BIAS    = 7               # the walk starts mid-range
MEDIUM_RUN    = (3.0e-9, 2.0e-9, 1.5e-9)   # 1.5 ns segments read the medium step 1.9 % high
EDGE          = 20e-12          # control edges
DRIVE         = f"{dco_deck.FINE_OHMS:g}"   # also read by the loop decks
MAX_STEP      = 4e-12           # 5 ps stalled at tt, 3 and 4 ps at ff
MEDIUM_MID    = 16
BASE_UNITS    = 4.5             # base leg of the bias array, in unit legs
BIAS_POWER    = 0.54            # frequency against leg current, tuning fits 0.50 to 0.55
MEDIUM_SPAN   = 2               # medium codes tried either side of the estimate
MEDIUM_RATIO  = 0.006           # frequency step of one medium code, for the estimate only
TRIM_MID      = 16
COUNT_PCT     = 100.0 / 768     # one count of 128 reference cycles at divide by 12
NODES         = ("p0", "p1", "p2", "p3", "n0", "n1", "n2", "n3")
BUFFERS       = {"p0": "clk_i", "p2": "clk_q", "n0": "clk_ib", "n2": "clk_qb",
                 "p1": "dclk", "n1": "dummy1", "p3": "dummy2", "n3": "dummy3"}
LADDER        = (("1e-14", MAX_STEP), ("1e-14", 3e-12), ("1e-14", 2.5e-12), ("1e-14", 2e-12),
                 ("1e-18", 2e-12))


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------
def setup(args):
    folder = args.dir or sim.ROOT / "build" / "fine" / args.corner
    rundir, name, vdd, _, header, cells = sim.bench_inputs(
        args.corner, folder, sim.corners.parse_overrides(args.set))
    sim.prepare(rundir, header, cells)
    return rundir, name, vdd


# ------------------------------------------------------------------------------
# Decoder and wiring
# ------------------------------------------------------------------------------
def decoder(code):
    """fine_en as the row and column thermometer of the loop logic sets it."""
    row, column = code // 8, code % 8
    return [r < row or (r == row and k < column) for r in range(8) for k in range(8)]


def dco_ports(text):
    """Ports of the dco subcircuit, continuation lines joined."""
    found = re.search(r"(?ims)^\.subckt\s+dco\s+(.*?)^(?!\+)", text)
    if not found:
        raise RuntimeError("spice/dco.sp holds no .subckt dco")
    return found.group(1).replace("+", " ").split()


def check_rotation(text):
    """Cell k must load node k mod 8, in phase order."""
    cells = dict(re.findall(r"(?im)^Xfine(\d+)\s+(\S+)", text))
    if len(cells) != 64:
        raise RuntimeError(f"spice/dco.sp holds {len(cells)} fine cells, expected 64")
    wrong = [k for k in range(64) if cells.get(str(k), "").lower() != NODES[k % 8]]
    if wrong:
        raise RuntimeError(f"fine cells {wrong} do not load node k mod 8")


def port_net(port):
    if port == "vdd":
        return "avdd"
    if port == "vss":
        return "0"
    if re.fullmatch(r"(bias\d|m\d|en\d+|enb\d+|t\d|tb\d|[pn][0-3]|vring|settle)", port):
        return port
    raise RuntimeError(f"dco port {port!r} has no net in the fine bench")


def wrap(words, width=76):
    lines, line = [], "+"
    for word in words:
        if len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def line_levels(settings, vdd):
    """Level of every control line in each segment."""
    levels = {}
    for index, (bias, medium, code) in enumerate(settings):
        bits = {f"bias{k}": (bias >> k) & 1 for k in range(4)}
        bits.update({f"m{k}": (medium >> k) & 1 for k in range(5)})
        for k, on in enumerate(decoder(code)):
            bits[f"en{k}"] = dco_deck.FINE_HIGH if on else dco_deck.FINE_LOW
            bits[f"enb{k}"] = dco_deck.FINE_LOW if on else dco_deck.FINE_HIGH
        for name, bit in bits.items():
            levels.setdefault(name, []).append(vdd * bit)
    return levels


def drive(name, values, warmup, segment, ohms=None):
    """A control line held, or stepped at the segment boundaries.

    Fine lines always go through the shared fine drive. A held bias or
    medium line is a plain level, because the source resistance on the few
    fins of a bias switch gate stalled the time step at ff.
    """
    fine_line = name.startswith("en")
    if all(value == values[0] for value in values):
        if fine_line:
            return dco_deck.fine_line(f"d_{name}", name, f"{values[0]:g}", ohms) + "\n"
        return f"Vd_{name} {name} 0 {values[0]:g}\n"
    points = [f"0 {values[0]:g}"]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            start = warmup + (index - 1) * segment
            points.append(f"{start:.4e} {values[index - 1]:g} "
                          f"{start + EDGE:.4e} {values[index]:g}")
    source = "pwl(" + " ".join(points) + ")"
    if fine_line:
        return dco_deck.fine_line(f"d_{name}", name, source, ohms) + "\n"
    return f"Vd_{name} drv_{name} 0 {source}\nRd_{name} drv_{name} {name} {DRIVE}\n"


def windows(count, warmup, segment, window):
    ends = [warmup + index * segment for index in range(count)]
    return [(end - window, end) for end in ends]


def deck(settings, vdd, dco_text, warmup, segment, ohms=None):
    """The dco with its eight buffers and loads, stepped through settings."""
    stop = warmup + (len(settings) - 1) * segment + 10e-12
    parts = [f"* Fine bench, {len(settings)} code segments",
             ".include header.spice", ".include cells.spice",
             ".include $ROOT/spice/dco.sp", "", "Vdd avdd 0 {vdd}", ""]

    # codes through the register and decoder outputs
    parts.append("* controls")
    for name, values in line_levels(settings, vdd).items():
        parts.append(drive(name, values, warmup, segment, ohms))
    trim = {f"t{k}": (TRIM_MID >> k) & 1 for k in range(5)}
    trim.update({f"tb{k}": ((31 - TRIM_MID) >> k) & 1 for k in range(5)})
    parts += [f"Vd_{name} {name} 0 {vdd * bit:g}" for name, bit in trim.items()]

    # oscillator, buffers and loads as in rhoquad
    ports = [port_net(port) for port in dco_ports(dco_text)]
    if "settle" in ports:
        parts.append("Vd_settle settle 0 0")
    parts += ["", "* oscillator", "Xdco", wrap(ports), "+ dco", "", "* buffers and loads"]
    parts += [f"Xbuf_{node} {node} {out} avdd 0 clkbuf" for node, out in BUFFERS.items()]
    parts += [f"Cspine_{out} {out} 0 {{25f*cfac}}" for out in ("clk_i", "clk_q", "clk_ib", "clk_qb")]
    parts += [f"Cload_{out} {out} 0 {{0.5f*wire*cfac}}" for out in ("dummy1", "dummy2", "dummy3")]
    parts.append("Cload_dclk dclk 0 {2f*cfac}")

    # latched start, each p node equal to its n node
    high = 0.45 * vdd / 0.7
    start = {"p0": 0, "n0": 0, "p2": 0, "n2": 0, "p1": high, "n1": high, "p3": high, "n3": high}
    parts += [""] + [f".ic v({node})={value:.3g}" for node, value in start.items()]

    parts.append(f"""
.options method=trap klu chgtol=1e-14
.tran 1p {stop:.6e} 0 {MAX_STEP:.3e}
.control
set wr_singlescale
set wr_vecnames
run
let half = v(vring)/2
wrdata segments.txt v(p1) half
.endc
.end
""")
    return "\n".join(parts)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
TRAN   = re.compile(r"(?m)^(\.tran \S+ \S+ 0) \S+$")
CHARGE = re.compile(r"chgtol=\S+")
STALL  = re.compile(r"(?i)timestep too small; time = (\S+?),")


def sweep_timing(frequency, settle=SETTLE, window=WINDOW):
    """Warm-up, segment and window of the sweep near frequency."""
    window = window * max(1.0, TARGET / frequency)
    return WARMUP, settle + window, window


def simulate(rundir, tag, settings, vdd, log, timing, ohms=None, first=0, ladder=LADDER):
    """Run one stepped transient from rung first of the ladder.

    Returns the frequency of each segment and the rung that ran through.
    """
    folder = rundir / tag
    folder.mkdir(parents=True, exist_ok=True)
    for item in (".spiceinit", "header.spice", "cells.spice"):
        (folder / item).write_text((rundir / item).read_text())

    # the dco is read afresh for every run
    dco_text = (sim.ROOT / "spice" / "dco.sp").read_text()
    check_rotation(dco_text)
    text = deck(settings, vdd, dco_text, *timing[:2], ohms)

    # A stalled step is repeated with a smaller maximum step, and last with a
    # tight charge tolerance, as in the loop bench.
    # A stall on the closing step to the stop time, after the last window,
    # keeps the wave that wrdata still writes: at tt and ss_cold the 11 ns
    # medium run stalled exactly there at 4 ps, whatever the stop time.
    spans = windows(len(settings), *timing)
    wave = folder / "segments.txt"
    for number, (charge, max_step) in enumerate(ladder[first:], start=first):
        placed = sim.place_deck(CHARGE.sub(f"chgtol={charge}", TRAN.sub(
            lambda found: f"{found.group(1)} {max_step:.3e}", text)), folder)
        wave.unlink(missing_ok=True)
        before = cpu_minutes()
        try:
            sim.run_ngspice(placed, folder)
            break
        except RuntimeError as error:
            if "timestep too small" not in str(error).lower():
                raise
            stall = STALL.search(str(error))
            stalled = float(stall.group(1)) if stall else None
            if stalled is not None and stalled >= spans[-1][1] and wave.exists():
                log(f"{tag}: time step stalled at {stalled * 1e9:.3f} ns, after the last "
                    f"window, with a {max_step * 1e12:g} ps maximum step; the wave is kept")
                break
            if number == len(ladder) - 1:
                raise
            where = f" at {stalled * 1e9:.3f} ns" if stall else ""
            log(f"{tag}: time step stalled{where} with chgtol={charge} and a "
                f"{max_step * 1e12:g} ps maximum step, {cpu_minutes() - before:.2f} "
                f"CPU-min lost, repeated")

    data = waves.read_wrdata(folder / "segments.txt")
    log(f"{tag}: {data['time'].size} time points at a {max_step * 1e12:g} ps maximum "
        f"step, {cpu_minutes() - before:.2f} CPU-min")
    return segments.window_frequencies(data["time"], data["v(p1)"], data["half"], spans,
                                       interpolation="cubic"), number


def bias_guess(frequency, target, code=15):
    """Bias code that the ring's power law puts at the target, from a measured code."""
    units = (BASE_UNITS + code) * (target / frequency) ** (1.0 / BIAS_POWER) - BASE_UNITS
    return min(max(round(units), 0), 15)


def find_codes(rundir, vdd, log, ohms=None, ladder=LADDER):
    """Bias and medium codes nearest the target.

    Bias codes are tried in separate runs, because a bias step inside one
    transient left the ring up to 40 % slow for over a nanosecond at tt. The
    power-law guess from bias 7 is usually within one code, so two or three
    runs find the code where a bisection took five.
    Medium codes settle within a segment, so they are stepped. Once a run
    stalls, the runs after it start from the rung that ran through, because
    at ff every run stalled at the first rung and repeated most of its length.
    Returns the codes, the medium step and that rung.
    """
    half = CODES // 2
    cache = {}
    rung = 0

    def bias_frequency(bias):
        nonlocal rung
        if bias not in cache:
            try:
                found, rung = simulate(rundir, f"bias{bias}", [(bias, MEDIUM_MID, half)], vdd,
                                       log, BIAS_RUN, ohms, rung, ladder)
                cache[bias] = found[-1]
            except ValueError as error:
                # under 2 GHz a window holds too few edges, far below the target
                if "rising edges" not in str(error):
                    raise
                cache[bias] = 0.0
            log(f"bias {bias:2d}, medium {MEDIUM_MID}, fine {half}: {cache[bias] / 1e9:.4f} GHz")
        return cache[bias]

    # lowest bias code at or above the target, walked from the power-law guess,
    # then the nearer of it and the one below
    # A ring that stays below the target at bias 15 is still measured there,
    # with the fastest medium codes, because the fine step is judged at every corner.
    start = bias_frequency(FIRST_BIAS)
    bias = bias_guess(start, TARGET, FIRST_BIAS) if start > 0 else 15
    if bias_frequency(bias) >= TARGET:
        while bias > 0 and bias_frequency(bias - 1) >= TARGET:
            bias -= 1
    else:
        while bias < 15 and bias_frequency(bias) < TARGET:
            bias += 1
        if bias_frequency(bias) < TARGET:
            log(f"bias 15 at medium {MEDIUM_MID} is below {TARGET / 1e9:g} GHz")
    if bias > 0 and abs(math.log(max(bias_frequency(bias - 1), 1.0) / TARGET)) \
            < abs(math.log(bias_frequency(bias) / TARGET)):
        bias -= 1

    # medium codes about the estimate, moved once if they miss the target
    guess = MEDIUM_MID + round(math.log(cache[bias] / TARGET) / MEDIUM_RATIO)
    for attempt in range(2):
        low = min(max(guess - MEDIUM_SPAN, 0), 31 - 2 * MEDIUM_SPAN)
        mediums = list(range(low, low + 2 * MEDIUM_SPAN + 1))
        settings = [(bias, medium, half) for medium in mediums]
        found, rung = simulate(rundir, f"medium{attempt}", settings, vdd, log, MEDIUM_RUN,
                               ohms, rung, ladder)
        log(f"bias {bias}, fine {half}, medium codes: "
            + " ".join(f"{m}:{value / 1e9:.4f}" for m, value in zip(mediums, found)) + " GHz")
        if np.any(np.diff(found) >= 0):
            raise RuntimeError("the medium bank does not slow the oscillator at every code")
        inside = found[-1] <= TARGET <= found[0]
        if inside or mediums[0] == 0 and TARGET > found[0] or mediums[-1] == 31 and TARGET < found[-1]:
            break
        ratio = math.log(found[0] / found[-1]) / (len(mediums) - 1)
        guess = mediums[MEDIUM_SPAN] + round(math.log(found[MEDIUM_SPAN] / TARGET) / ratio)
    else:
        raise RuntimeError(f"no medium code near {TARGET / 1e9:g} GHz at bias {bias}")
    index = int(np.argmin(np.abs(np.log(found / TARGET))))

    # medium step from the chosen code, or into it at the end of the window
    upper = min(index, len(mediums) - 2)
    medium_step = 100.0 * (found[upper] - found[upper + 1]) / found[upper]
    return bias, mediums[index], medium_step, found[index], rung


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60.0


def plot(path, name, frequencies, steps, bias, medium):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    codes = np.arange(len(frequencies))
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5.5))
    top.plot(codes, np.asarray(frequencies) / 1e9, ".-")
    top.set_ylabel("frequency (GHz)")
    top.set_title(f"Fine bank at {name}, bias {bias}, medium {medium} (transistors, schematic)")
    bottom.bar(codes[:-1] + 0.5, steps, width=0.8)
    bottom.axhline(0.05, color="red", linestyle="--", label="limit 0.05 %")
    bottom.axhline(0.0, color="black", linewidth=0.8)
    bottom.set_xlabel("fine code")
    bottom.set_ylabel("step to next code (%)")
    bottom.legend(loc="upper right")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def run(args):
    rundir, name, vdd = setup(args)

    def log(text):
        print(f"# {text}", flush=True)

    log(f"corner {name}, vdd {vdd} V")
    ladder = dco_deck.corner_rungs(name, LADDER, step=lambda rung: rung[1])
    bias, medium, medium_step, frequency, rung = find_codes(rundir, vdd, log, args.fine_ohms,
                                                            ladder)
    log(f"codes nearest {TARGET / 1e9:g} GHz: bias {bias}, medium {medium} "
        f"(medium step {medium_step:.3f} %)")

    # every fine code in one transient
    settings = [(bias, medium, code) for code in range(CODES)]
    timing = sweep_timing(frequency, args.settle * 1e-9, args.window * 1e-9)
    log(f"sweep segments {timing[1] * 1e9:.3f} ns, measured over their last "
        f"{timing[2] * 1e9:.3f} ns")
    frequencies, _ = simulate(rundir, "fine_sweep", settings, vdd, log, timing, args.fine_ohms,
                              rung, ladder)
    fine.write_table(rundir / "fine.csv", bias, medium, frequencies)
    figures = fine.statistics(np.arange(CODES), frequencies)
    steps = fine.steps_pct(frequencies)
    log("steps (%): " + " ".join(f"{value:.4f}" for value in steps))
    log(f"largest step {figures['step_max_pct']:.4f} % from code {figures['step_max_code']}, "
        f"smallest {figures['step_min_pct']:.4f} % from code {figures['step_min_code']}")
    margin = fine.drift_margin_pct(figures["half_range_pct"], medium_step, COUNT_PCT)

    if args.plot:
        plot(args.plot, name, frequencies, steps, bias, medium)

    results = {
        "freq_ghz": frequencies[CODES // 2] / 1e9,
        "bias_code": bias,
        "medium_code": medium,
        "step_max_pct": figures["step_max_pct"],
        "step_min_pct": figures["step_min_pct"],
        "step_mean_pct": figures["step_mean_pct"],
        "fine_range_pct": figures["fine_range_pct"],
        "half_range_pct": figures["half_range_pct"],
        "medium_step_pct": medium_step,
        "drift_margin_pct": margin,
        "cpu_minutes": cpu_minutes(),
    }
    for key, value in results.items():
        print(f"{key} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir")
    parser.add_argument("--plot")
    parser.add_argument("--settle", type=float, default=SETTLE * 1e9,
                        help="settling after each fine code step in ns, for a settling check")
    parser.add_argument("--window", type=float, default=WINDOW * 1e9,
                        help="measured end of each segment in ns at the target, for a check")
    parser.add_argument("--fine-ohms", type=float,
                        help="fine line drive in ohms for a comparison run, 0 for ideal "
                             "levels (standalone only)")
    sim.add_overrides(parser)
    args = parser.parse_args(argv)
    if os.environ.get("SIGNOFF_DIR") and (args.plot or args.fine_ohms is not None):
        parser.error("--plot and --fine-ohms are for standalone runs only")
    return run(args)


if __name__ == "__main__":
    sys.exit(main())

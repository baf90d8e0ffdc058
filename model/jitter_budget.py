#!/usr/bin/env python3
# ==============================================================================
# jitter_budget.py    Random-jitter estimate from ISF and device noise
# ==============================================================================
"""Random-jitter budget: ISF by charge kicks, device noise by .noise, loop shaping.

Every figure is an estimate from simulated sensitivities and device noise,
because ngspice has no periodic noise analysis and its devices are silent in
transient. Standalone it builds the corner's header and cells with --corner
and --dir; under signoff it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
"""
import argparse
import concurrent.futures
import csv
import math
import pathlib
import re
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "benches" / "tuning"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import deck  # noqa: E402
import sim  # noqa: E402
from measure import isf, phase_noise, waves  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
# Codes nearest 3.5 GHz at fine 32, read from the tuning tables of each corner
# (schematic). The run measures its own frequency.
CODES = {"tt":      (8, 28, 32),
         "ss":      (15, 23, 32),
         "ss_cold": (14, 23, 32),
         "ff":      (2, 16, 32),
         "ff_hot":  (2, 17, 32)}
TARGET          = 3.5e9
ESTIMATE_TOLERANCE = 0.05       # kicks walk the cycle only near the frequency that placed them
STEPS_PER_CYCLE = 200
WARMUP_CYCLES   = 7
# 16 kicks in place of 32 saved 65 of 173 CPU-seconds at tt and moved the
# phase noise at 1 MHz by 0.01 dB and the DCO's jitter a reference cycle by
# 0.1 % (bias 6, medium 16, fine 32, schematic).
KICKS           = 16
KICK_SPACING    = 4 + 9 / 16    # cycles, 9/16 walks the kicks over every 16th of the cycle
KICK_WINDOW     = 1.5           # cycles fitted on each side
KICK_CHARGE     = 2e-15         # about 2 % of a node's swing charge
LINEAR_FACTOR   = 2
KICK_RISE       = 2e-12
KICK_FLAT       = 6e-12
VRING_KICKS     = 2
VRING_SPACING   = 8.5           # cycles, vring settles with its own time constant
VRING_CHARGE    = 20e-15        # 5 mV on the ring supply
BIAS_POINTS     = 16
NOISE_SWEEP     = "dec 10 1e5 2e10"
REF_RATE        = 250e6
REF_SLEW        = 0.8 * 0.4 / 40e-12   # reference source, 0.4 V pp with 40 ps edges
DIV_EDGE        = 30e-12               # 10 to 90 % of a div edge, assumed, not measured
RETRIES         = ("klu", "", "chgtol=1e-18")
SOURCE_OPTIONS  = f".options {deck.SOURCE_FIRST}"   # source stepping first
NODES           = ("p0", "p1", "p2", "p3", "n0", "n1", "n2", "n3")
GROUPS          = ("ring", "latch", "bias_array", "bias_ref", "medium", "fine", "trim",
                   "buffers")
GROUP_TITLES    = {"ring": "ring stages", "latch": "cross-coupled pairs",
                   "bias_array": "bias array", "bias_ref": "bias_ref",
                   "medium": "medium banks", "fine": "fine bank", "trim": "trim cells",
                   "buffers": "clock buffers", "reference": "reference path"}
TRIM_NODES      = {"i": "p0", "ib": "n0", "q": "p2", "qb": "n2",
                   "d1": "p1", "d2": "n1", "d3": "p3", "d4": "n3"}
OFFSETS         = np.geomspace(phase_noise.BAND_LOW, phase_noise.BAND_HIGH, 121)
SUBCKT          = re.compile(r"(?ims)^\.subckt\s+(\S+)[^\n]*(?:\n\+[^\n]*)*\n(.*?)^\.ends")
INCLUDE         = re.compile(r"(?im)^\.include\s+(\S+)\s*$")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def child_cpu():
    return deck.child_cpu_seconds()


def run_deck(rundir, tag, text, ladder=RETRIES, cpu=None):
    """One ngspice run in its own folder, repeated down the solver ladder."""
    folder = pathlib.Path(rundir) / tag
    folder.mkdir(parents=True, exist_ok=True)
    for item in (".spiceinit", "header.spice", "cells.spice"):
        (folder / item).write_text((pathlib.Path(rundir) / item).read_text())
    start = child_cpu()
    for number, options in enumerate(ladder):
        attempt = text.replace(".options method=trap", f".options method=trap {options}")
        placed = sim.place_deck(attempt, folder)
        try:
            sim.run_ngspice(placed, folder)
            break
        except RuntimeError as error:
            if "Timestep too small" not in str(error) or number == len(ladder) - 1:
                raise
            (folder / f"stalled{number}.log").write_text((folder / "run.log").read_text())
            print(f"# {tag}: time step stalled under '{options or 'default'}', repeated",
                  flush=True)
    used = child_cpu() - start
    if cpu is not None:
        cpu[tag] = used
    return folder


# ------------------------------------------------------------------------------
# Kick transient
# ------------------------------------------------------------------------------
def kick_plan(period):
    """Kick times (centre) and charges on p0 and on vring, and the run length."""
    skip = (KICK_SPACING - KICK_WINDOW) / 2
    first = (WARMUP_CYCLES + skip + KICK_WINDOW) * period
    # two doubled kicks half a cycle apart, so that one meets a large sensitivity
    node = [(first, LINEAR_FACTOR * KICK_CHARGE),
            (first + 5.5 * period, LINEAR_FACTOR * KICK_CHARGE)]
    moment = first + (5.5 + KICK_SPACING) * period
    for _ in range(KICKS):
        node.append((moment, KICK_CHARGE))
        moment += KICK_SPACING * period
    # a kick of no charge shows the floor of the measurement
    null = moment
    vring_skip = (VRING_SPACING - KICK_WINDOW) / 2
    moment += (skip + KICK_WINDOW + vring_skip) * period
    vring = []
    for _ in range(VRING_KICKS):
        vring.append((moment, VRING_CHARGE))
        moment += VRING_SPACING * period
    stop = moment - VRING_SPACING * period + (vring_skip + KICK_WINDOW + 0.5) * period
    return node, vring, stop, skip, vring_skip, null


def pulse_train(name, node, kicks):
    """Current pulses into node, each carrying its charge."""
    points = ["0 0"]
    for centre, charge in kicks:
        level = charge / (KICK_FLAT + KICK_RISE)
        begin = centre - KICK_FLAT / 2 - KICK_RISE
        for moment, value in ((begin, 0), (begin + KICK_RISE, level),
                              (begin + KICK_RISE + KICK_FLAT, level),
                              (begin + 2 * KICK_RISE + KICK_FLAT, 0)):
            points.append(f"{moment:.6e} {value:.6e}")
    return f"I{name} 0 {node} PWL({' '.join(points)})\n"


def code_lines(codes, length, vdd):
    schedule = [dict(bias=codes[0], medium=codes[1], fine=codes[2], length=length)]
    return deck.code_sources(schedule, vdd)[0]


def kick_deck(codes, vdd, period):
    node_kicks, vring_kicks, stop, _, _, _ = kick_plan(period)
    step = period / STEPS_PER_CYCLE
    vectors = " ".join(f"v({name})" for name in NODES) + " v(vring)"
    text = (f"* DCO charge kicks for the impulse sensitivity\n"
            f".include header.spice\n.include cells.spice\n.include $ROOT/spice/dco.sp\n\n"
            f"Vdd avdd 0 {vdd:g}\n{code_lines(codes, stop, vdd)}\n{deck.oscillator()}\n"
            f"* charge kicks\n{pulse_train('kick_node', 'p0', node_kicks)}"
            f"{pulse_train('kick_vring', 'vring', vring_kicks)}\n"
            f"* balanced start\n{deck.kick_start()}\n"
            f".options method=trap\n{SOURCE_OPTIONS}\n"
            f".tran {step:.4e} {stop:.6e} 0 {step:.4e}\n"
            f".control\nset wr_singlescale\nset wr_vecnames\nrun\n"
            f"wrdata kicks.txt {vectors}\n.endc\n.end\n")
    return text, node_kicks, vring_kicks


def sensitivity(table, node_kicks, vring_kicks, period_estimate):
    """ISF of p0 and the vring sensitivity from the kick transient."""
    time_axis = table["time"]
    level = table["v(vring)"] / 2
    series = isf.crossing_series(time_axis, {name: table[f"v({name})"] for name in NODES},
                                 level)
    _, _, _, skip, vring_skip, null = kick_plan(period_estimate)

    # period over the warm-up's last cycles
    rises = series["p0_rise"]
    settled = rises[(rises > (WARMUP_CYCLES - 3) * period_estimate)
                    & (rises < node_kicks[0][0] - (skip + KICK_WINDOW) * period_estimate)]
    if settled.size < 3:
        raise ValueError("too few settled cycles before the first kick")
    period = float(np.mean(np.diff(settled)))
    if abs(period / period_estimate - 1) > ESTIMATE_TOLERANCE:
        raise ValueError(f"the ring runs at {1e-9 / period:.4f} GHz, beyond "
                         f"{100 * ESTIMATE_TOLERANCE:g} % of the {1e-9 / period_estimate:.4f} GHz "
                         "that placed the kicks")

    results = []
    for centre, charge in node_kicks:
        shift, residual, _ = isf.kick_shift(series, centre, skip * period,
                                            KICK_WINDOW * period)
        phase = isf.kick_phase(rises, centre, period)
        results.append((phase, shift / charge, residual, shift))
    phases = np.array([row[0] for row in results[2:]])
    values = np.array([row[1] for row in results[2:]])

    # the doubled kick against the single-charge ISF at its own phase
    singles = [float(isf.periodic_interp(phases, values, row[0])) for row in results[:2]]
    chosen = int(np.argmax(np.abs(singles)))
    linear = results[chosen][1] / singles[chosen] - 1

    floor, _, _ = isf.kick_shift(series, null, skip * period,
                                 KICK_WINDOW * period)

    vring = []
    for centre, charge in vring_kicks:
        shift, residual, _ = isf.kick_shift(series, centre, vring_skip * period,
                                            KICK_WINDOW * period)
        vring.append((isf.kick_phase(rises, centre, period), shift / charge, residual))

    # how much of a vring response the node kicks' shorter skip catches
    early = [isf.kick_shift(series, centre, skip * period, KICK_WINDOW * period)[0] / charge
             for centre, charge in vring_kicks]
    caught = float(np.mean(early) / np.mean([row[1] for row in vring]))
    return dict(caught=caught, period=period, phases=phases, values=values, linear=linear,
                linear_phase=results[chosen][0],
                residual=max(row[2] for row in results), node_rows=results, floor=floor,
                vring=vring, vring_value=float(np.mean([row[1] for row in vring])),
                series=series)


def bias_points(table, node_kicks, period, skip):
    """Node voltages at BIAS_POINTS phases of the last settled cycle before the kicks."""
    time_axis = table["time"]
    level = table["v(vring)"] / 2
    rises = isf.crossing_series(time_axis, {"p0": table["v(p0)"]}, level)["p0_rise"]
    latest = node_kicks[0][0] - (skip + KICK_WINDOW) * period - period
    start = rises[rises <= latest]
    if start.size == 0:
        raise ValueError("no settled cycle before the kicks")
    points = []
    for index in range(BIAS_POINTS):
        moment = start[-1] + index * period / BIAS_POINTS
        row = {name: float(np.interp(moment, time_axis, table[f"v({name})"]))
               for name in NODES + ("vring",)}
        row["phase"] = index / BIAS_POINTS
        points.append(row)
    return points


# ------------------------------------------------------------------------------
# Device noise
# ------------------------------------------------------------------------------
def subcircuits(text, seen=None):
    """Device lines of every subcircuit in text and its includes, keyed by name."""
    seen = set() if seen is None else seen
    found = {}
    for match in INCLUDE.finditer(text):
        path = pathlib.Path(match.group(1).replace("$ROOT", str(ROOT)))
        if path.suffix == ".sp" and path not in seen and path.exists():
            seen.add(path)
            found.update(subcircuits(path.read_text(), seen))
    for match in SUBCKT.finditer(text):
        body = re.sub(r"\n\+", " ", match.group(2))
        lines = [line.split("$", 1)[0].split() for line in body.splitlines()]
        found[match.group(1).lower()] = [words for words in lines
                                         if words and words[0][0] not in "*.$"]
    return found


def noisy_devices(cells_text, top):
    """Hierarchical names of every transistor and resistor below the top instances."""
    table = subcircuits(cells_text + f"\n.include {ROOT / 'spice' / 'dco.sp'}\n")
    names = []

    def walk(prefix, cell):
        if cell not in table:
            raise ValueError(f"subcircuit {cell} not found")
        for words in table[cell]:
            kind = words[0][0].lower()
            if kind == "x":
                walk(f"{prefix}.{words[0].lower()}", words[-1].lower())
            elif kind in "nr":
                names.append(f"{prefix}.{words[0].lower()}")

    for instance, cell in top:
        walk(instance, cell)
    return names


def stage_outputs(stage):
    if stage == 3:
        return {"p": "n0", "n": "p0"}
    return {"p": f"p{stage + 1}", "n": f"n{stage + 1}"}


def classify(device):
    """Group, ring node and the path that the device's noise current takes."""
    parts = device.split(".")
    if parts[0].startswith("xbuf_"):
        return "buffers", parts[0][5:], "node"
    if parts[0] != "xdco" or len(parts) < 3:
        raise ValueError(f"device {device} is outside the oscillator")
    block, name = parts[1], parts[2]
    found = re.fullmatch(r"xstage([0-3])", block)
    if found:
        kind = re.fullmatch(r"n(main|latch)_([np])_(lo|hi)", name)
        if not kind:
            raise ValueError(f"unknown ring device {device}")
        group = "ring" if kind.group(1) == "main" else "latch"
        node = stage_outputs(int(found.group(1)))[kind.group(2)]
        # the pmos takes its current from vring, the nmos returns it to vss
        return group, node, "node_vring" if kind.group(3) == "hi" else "node"
    if block == "xbias":
        return "bias_array", None, "vring"
    if block == "xref":
        return "bias_ref", None, "vring"
    if block.startswith("xmedium_"):
        return "medium", block[8:], "node"
    found = re.fullmatch(r"xfine(\d+)", block)
    if found:
        return "fine", NODES[int(found.group(1)) % 8], "node"
    if block.startswith("xtrim_") and block[6:] in TRIM_NODES:
        return "trim", TRIM_NODES[block[6:]], "node"
    raise ValueError(f"device {device} has no noise group")


def hold_lines(point):
    lines = ["* ring held at one point of its cycle"]
    for name in NODES + ("vring",):
        lines.append(f"Vhold_{name} {name} 0 DC {point[name]:.6f}")
    # noiseless sum of the held nodes' currents
    previous = "0"
    for index, name in enumerate(NODES):
        out = "sum_ring" if index == len(NODES) - 1 else f"sum{index}"
        lines.append(f"Hsum_{name} {out} {previous} Vhold_{name} 1")
        previous = out
    lines.append("Hsum_vring sum_vring 0 Vhold_vring 1")
    return "\n".join(lines) + "\n"


def noise_deck(codes, vdd, point, output):
    return (f"* DCO device noise at phase {point['phase']:.4f}\n"
            f".include header.spice\n.include cells.spice\n.include $ROOT/spice/dco.sp\n\n"
            f"Vdd avdd 0 DC {vdd:g} AC 1\n{code_lines(codes, 1e-9, vdd)}\n"
            f"{deck.oscillator()}\n{hold_lines(point)}\n{SOURCE_OPTIONS}\n"
            f".control\nset sqrnoise\nset filetype=ascii\n"
            f"noise v({output}) vdd {NOISE_SWEEP} 1\n"
            f"setplot noise1\nwrite noise.raw\n.endc\n.end\n")


def device_noise(rundir, codes, vdd, points, cpu, jobs=1):
    """Current noise of every device at each bias point, into the nodes and into vring."""
    cells = (pathlib.Path(rundir) / "cells.spice").read_text()
    top = [("xdco", "dco")] + [(f"xbuf_{node}", "clkbuf") for node in NODES]
    devices = noisy_devices(cells, top)

    def one(index, point, output):
        tag = f"noise{index:02d}_{output[4:]}"
        folder = run_deck(rundir, tag, noise_deck(codes, vdd, point, output), ladder=("",))
        vectors = phase_noise.read_raw(folder / "noise.raw")
        densities = phase_noise.device_densities(vectors, devices)
        if len(densities) < 0.9 * len(devices):
            raise ValueError(f"{tag}: noise of {len(densities)} of {len(devices)} "
                             f"devices found")
        return densities, vectors["frequency"]

    plan = [(index, point, output) for index, point in enumerate(points)
            for output in ("sum_ring", "sum_vring")]
    start = child_cpu()
    with concurrent.futures.ThreadPoolExecutor(max(1, jobs)) as pool:
        done = list(pool.map(lambda job: one(*job), plan))
    cpu[f"{len(plan)} noise runs"] = child_cpu() - start
    results = [{} for _ in points]
    for (index, _, output), (densities, frequency) in zip(plan, done):
        results[index][output[4:]] = densities
    return devices, frequency, results


# ------------------------------------------------------------------------------
# Oscillator phase noise by source
# ------------------------------------------------------------------------------
def dco_phase_noise(carrier, sens, devices, frequency, noise, points):
    """White and low-frequency parts of L(f) for each group, as ratios per Hz."""
    h_vring = sens["vring_value"]
    white = {group: np.zeros_like(OFFSETS) for group in GROUPS}
    low = {group: np.zeros_like(OFFSETS) for group in GROUPS}
    ratios = []
    for device in devices:
        group, node, path = classify(device)
        mean_white, mean_low = 0.0, np.zeros_like(OFFSETS)
        for point, found in zip(points, noise):
            side = "vring" if path == "vring" else "ring"
            if device not in found[side]:
                if group in ("ring", "latch", "bias_array"):
                    raise ValueError(f"no noise found for {device}")
                continue
            density = found[side][device]
            if path == "vring":
                h = h_vring
            else:
                lag = NODES.index(node) / 8
                h = float(isf.periodic_interp(sens["phases"], sens["values"],
                                              point["phase"] - lag))
                if path == "node_vring":
                    h -= h_vring
                    if device in found["vring"]:
                        ratios.append(phase_noise.loglog_interp(
                            frequency, found["vring"][device], [carrier])[0]
                            / max(phase_noise.loglog_interp(frequency, density, [carrier])[0],
                                  1e-300))
            high = phase_noise.loglog_interp(frequency, density, [carrier])[0]
            offset_density = phase_noise.loglog_interp(frequency, density, OFFSETS)
            mean_white += h ** 2 * high / len(points)
            mean_low += h * np.sqrt(np.maximum(offset_density - high, 0.0)) / len(points)
        white[group] += phase_noise.free_running(OFFSETS, carrier, mean_white, 1.0)
        low[group] += phase_noise.free_running(OFFSETS, carrier, mean_low ** 2, 1.0)
    ratio = float(np.median(ratios)) if ratios else float("nan")
    return white, low, ratio


# ------------------------------------------------------------------------------
# Reference path
# ------------------------------------------------------------------------------
def reference_decks(vdd):
    common = ".include header.spice\n.include cells.spice\n\n"
    receiver = (f"* refrx noise at its self-biased point\n{common}"
                f"Vdd avdd 0 DC {vdd:g}\n"
                f"Vref ref_src 0 DC 0 AC 1\nRref ref_src ref_in 50\n"
                f"Xrx ref_in ref_clk avdd 0 refrx\n"
                f"Vdiv div_src 0 DC {vdd / 2:g}\nRdiv div_src div 50\n"
                f"Vdivb divb_src 0 DC {vdd / 2:g}\nRdivb divb_src div_b 50\n"
                f"Xpd ref_clk div div_b pd_early pd_late avdd 0 bbpd\n"
                f".control\nset sqrnoise\nset filetype=ascii\n"
                f"noise v(xrx.slice) vref {NOISE_SWEEP} 1\n"
                f"setplot noise1\nwrite noise.raw\n.endc\n.end\n")
    detector = (f"* bbpd noise in its evaluate phase, inputs balanced\n{common}"
                f"Vdd avdd 0 DC {vdd:g}\n"
                f"Vclk clk_src 0 DC {vdd:g}\nRclk clk_src ref_clk 50\n"
                f"Vdiv div_src 0 DC {vdd / 2:g} AC 1\nRdiv div_src div 50\n"
                f"Vdivb divb_src 0 DC {vdd / 2:g}\nRdivb divb_src div_b 50\n"
                f"Xpd ref_clk div div_b pd_early pd_late avdd 0 bbpd\n"
                f".control\nset sqrnoise\nset filetype=ascii\n"
                f"noise v(xpd.drain_div,xpd.drain_div_b) vdiv {NOISE_SWEEP} 1\n"
                f"setplot noise1\nwrite noise.raw\n.endc\n.end\n")
    return receiver, detector


def input_referred(vectors, devices):
    """rms input noise over the band where the gain is within 3 dB of its peak."""
    frequency = vectors["frequency"]
    densities = phase_noise.device_densities(vectors, devices)
    if len(densities) != len(devices):
        raise ValueError(f"noise of {len(densities)} of {len(devices)} devices found "
                         f"in the reference path")
    output = sum(densities.values())
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = vectors["onoise_spectrum"] / vectors["inoise_spectrum"]
    gain = np.where(np.isfinite(gain), gain, 0.0)
    band = gain >= gain.max() / 2
    if band.sum() < 2:
        raise ValueError("the reference path's gain has no band")
    referred = output[band] / gain[band]
    return math.sqrt(np.trapezoid(referred, frequency[band])), frequency[band]


def reference_jitter(rundir, vdd, cpu):
    receiver, detector = reference_decks(vdd)
    cells = (pathlib.Path(rundir) / "cells.spice").read_text()
    figures = {}
    for tag, text, top, slew in (("refrx_noise", receiver, [("xrx", "refrx")], REF_SLEW),
                                 ("bbpd_noise", detector, [("xpd", "bbpd")],
                                  2 * 0.8 * vdd / DIV_EDGE)):
        folder = run_deck(rundir, tag, text, ladder=("",), cpu=cpu)
        vectors = phase_noise.read_raw(folder / "noise.raw")
        devices = noisy_devices(cells, top)
        sigma_v, band = input_referred(vectors, devices)
        figures[tag] = (sigma_v / slew, sigma_v, band[0], band[-1])
    return figures


# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------
def closed_loop(offsets, carrier, sources, reference, transfer):
    """Shaped L(f) and rms jitter of each source and of the total.

    sources maps a name to the DCO's free-running L(f) of that source, and
    reference is the output L(f) of the reference path before shaping.
    transfer is (frequency, dco_gain, reference_gain): the loop's magnitude
    response from the DCO's phase and from the reference's phase to the output.
    Every L(f) is a ratio per Hz on offsets.
    """
    frequency, dco_gain, reference_gain = transfer
    to_dco = phase_noise.gain_at(frequency, dco_gain, offsets) ** 2
    to_reference = phase_noise.gain_at(frequency, reference_gain, offsets) ** 2
    shaped = {name: np.asarray(noise) * to_dco for name, noise in sources.items()}
    shaped["reference"] = np.asarray(reference) * to_reference
    jitter = {name: phase_noise.rms_jitter(offsets, noise, carrier)
              for name, noise in shaped.items()}
    total = sum(shaped.values())
    return shaped, jitter, phase_noise.rms_jitter(offsets, total, carrier)


def largest(jitter):
    """Name of the source with the most jitter."""
    if not jitter:
        raise ValueError("no sources")
    return max(jitter, key=lambda name: jitter[name])


def read_sources(folder):
    """Carrier, free-running L(f) by source and reference L(f) of an earlier run."""
    folder = pathlib.Path(folder)
    with open(folder / "jitter_dco.csv", newline="") as handle:
        values = {row["name"]: float(row["value"]) for row in csv.DictReader(handle)}
    if "carrier_hz" not in values:
        raise ValueError(f"{folder}: carrier_hz missing")
    with open(folder / "phase_noise.csv", newline="") as handle:
        reader = csv.DictReader(handle)
        columns = {name: [] for name in reader.fieldnames or []}
        for row in reader:
            for name in columns:
                columns[name].append(float(row[name]))
    if "frequency_hz" not in columns or "reference" not in columns:
        raise ValueError(f"{folder}: phase_noise.csv lacks frequency_hz or reference")
    offsets = np.array(columns.pop("frequency_hz"))
    reference = np.array(columns.pop("reference"))
    sources = {name: np.array(values_) for name, values_ in columns.items()}
    return values["carrier_hz"], offsets, sources, reference


# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
def plot(path, offsets, sources, shaped, carrier, corner, transfer_note):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(8.4, 4.2), dpi=100)
    for name, noise in sources.items():
        if np.max(noise) > 0:
            axes.semilogx(offsets, phase_noise.dbc(noise), lw=1,
                          label=GROUP_TITLES.get(name, name))
    axes.semilogx(offsets, phase_noise.dbc(sum(sources.values())), "k", lw=2,
                  label="DCO free-running")
    axes.semilogx(offsets, phase_noise.dbc(shaped["reference"]), "k:", lw=1,
                  label="reference path, in loop")
    axes.semilogx(offsets, phase_noise.dbc(sum(shaped.values())), "k--", lw=2,
                  label=f"total in loop ({transfer_note})")
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise by source, {corner}, {carrier / 1e9:.3f} GHz "
                   f"(estimate, schematic)", fontsize=9)
    axes.set_ylim(bottom=max(axes.get_ylim()[0], -200))
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5))
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def write_tables(rundir, carrier, sens, offsets, sources, reference, figures):
    with open(rundir / "isf.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["kick", "phase", "fs_per_fc", "residual_fs", "node"])
        for number, row in enumerate(sens["node_rows"]):
            writer.writerow([number, f"{row[0]:.5f}", f"{row[1]:.6g}",
                             f"{row[2] * 1e15:.4g}", "p0"])
        for number, row in enumerate(sens["vring"]):
            writer.writerow([f"v{number}", f"{row[0]:.5f}", f"{row[1]:.6g}",
                             f"{row[2] * 1e15:.4g}", "vring"])
    with open(rundir / "phase_noise.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        names = list(sources)
        writer.writerow(["frequency_hz"] + names + ["reference"])
        for index, offset in enumerate(offsets):
            writer.writerow([f"{offset:.6e}"] + [f"{sources[name][index]:.6e}" for name in names]
                            + [f"{reference[index]:.6e}"])
    with open(rundir / "jitter_dco.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["name", "value"])
        writer.writerow(["carrier_hz", f"{carrier:.9e}"])
        for name, value in figures.items():
            writer.writerow([name, f"{value:.6g}"])


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def measure_dco(corner, folder, codes=None, jobs=1):
    """Run the kick transient, the noise points and the reference path at a corner."""
    rundir, name, vdd, _ = deck.setup(corner, folder)
    if codes is None:
        if name not in CODES:
            raise SystemExit(f"no codes for corner {name!r}")
        codes = CODES[name]
    return (pathlib.Path(rundir), name) + measure(pathlib.Path(rundir), vdd, codes, jobs)


def measure(rundir, vdd, codes, jobs=1, target=TARGET):
    """Kicks, noise points and reference path in a prepared run folder.

    The kicks are placed in cycles of target, so it must be near the codes'
    own frequency.
    """
    cpu = {}

    # kicks
    estimate = 1 / target
    text, node_kicks, vring_kicks = kick_deck(codes, vdd, estimate)
    kicks_folder = run_deck(rundir, "kicks", text, cpu=cpu)
    table = waves.read_wrdata(kicks_folder / "kicks.txt")
    sens = sensitivity(table, node_kicks, vring_kicks, estimate)
    carrier = 1 / sens["period"]
    _, _, _, skip, _, _ = kick_plan(estimate)
    points = bias_points(table, node_kicks, sens["period"], skip)

    # noise
    devices, frequency, noise = device_noise(rundir, codes, vdd, points, cpu, jobs)
    white, low, ratio = dco_phase_noise(carrier, sens, devices, frequency, noise, points)
    reference = reference_jitter(rundir, vdd, cpu)
    sigma_ref = math.hypot(reference["refrx_noise"][0], reference["bbpd_noise"][0])
    reference_l = phase_noise.reference_noise(OFFSETS, carrier, sigma_ref, REF_RATE)

    sources = {group: white[group] + low[group] for group in GROUPS}
    h_dc, h_rms = isf.statistics(sens["phases"], sens["values"])
    total = sum(sources.values())
    figures = {
        "carrier_ghz": carrier / 1e9,
        "isf_dc_fs_per_fc": h_dc,
        "isf_rms_fs_per_fc": h_rms,
        "vring_fs_per_fc": sens["vring_value"],
        "isf_linearity_pct": 100 * sens["linear"],
        "kick_residual_fs": sens["residual"] * 1e15,
        "null_kick_fs": sens["floor"] * 1e15,
        "vring_caught_pct": 100 * sens["caught"],
        "pmos_vring_ratio": ratio,
        "pn_1mhz_dbc": float(phase_noise.dbc(np.interp(np.log(1e6), np.log(OFFSETS), total))),
        "pn_10mhz_dbc": float(phase_noise.dbc(np.interp(np.log(1e7), np.log(OFFSETS), total))),
        "pn_white_1mhz_dbc": float(phase_noise.dbc(np.interp(
            np.log(1e6), np.log(OFFSETS), sum(white.values())))),
        "refrx_jitter_ps": reference["refrx_noise"][0] * 1e12,
        "bbpd_jitter_ps": reference["bbpd_noise"][0] * 1e12,
        "reference_jitter_ps": sigma_ref * 1e12,
        "dco_cycle_jitter_ps": phase_noise.accumulated_jitter(
            OFFSETS, carrier, sum(white.values()), 1 / REF_RATE) * 1e12,
    }
    figures["detector_input_jitter_ps"] = math.hypot(figures["dco_cycle_jitter_ps"],
                                                     figures["reference_jitter_ps"])
    write_tables(rundir, carrier, sens, OFFSETS, sources, reference_l, figures)
    details = dict(codes=codes, sens=sens, reference=reference, cpu=cpu, white=white, low=low)
    return carrier, sources, reference_l, figures, details


def loop_response(path, bandwidth_mhz, offsets):
    """(frequency, dco_gain, reference_gain) from a CSV, or a first-order stand-in, and a note."""
    if path:
        print(f"# loop response read from {path}")
        return phase_noise.read_transfer(path), "measured loop"
    wide = np.geomspace(offsets[0], offsets[-1], 200)
    print(f"# loop response: a first-order stand-in of {bandwidth_mhz:g} MHz, "
          f"not the measured loop")
    return ((wide,) + phase_noise.first_order(wide, bandwidth_mhz * 1e6),
            f"stand-in, first order {bandwidth_mhz:g} MHz")


def report(figures, carrier, sources, reference, offsets, transfer, details):
    """Print the budget through one loop response; returns the shaped noise and figures."""
    shaped, jitter, total = closed_loop(offsets, carrier, sources, reference, transfer)
    if details is not None:
        sens = details["sens"]
        codes = details["codes"]
        print(f"# codes: bias {codes[0]}, medium {codes[1]}, fine {codes[2]}")
        print(f"# ISF from {KICKS} kicks of {KICK_CHARGE * 1e15:g} fC on p0, "
              f"{VRING_KICKS} of {VRING_CHARGE * 1e15:g} fC on vring, "
              f"{STEPS_PER_CYCLE} steps a cycle")
        print(f"# linearity: {LINEAR_FACTOR:g} x charge at phase {sens['linear_phase']:.3f} "
              f"against the single-charge ISF there")
        for tag, (sigma, sigma_v, low, high) in details["reference"].items():
            print(f"# {tag}: {sigma_v * 1e6:.1f} uV rms input noise over "
                  f"{low / 1e6:.3g} to {high / 1e9:.3g} GHz, {sigma * 1e12:.4f} ps")
        for tag, seconds in details["cpu"].items():
            print(f"# cpu {tag}: {seconds / 60:.2f} min")
    print(f"# largest source in the loop: {GROUP_TITLES.get(largest(jitter), largest(jitter))}")
    figures = dict(figures)
    for group, value in jitter.items():
        figures[f"rj_{group}_ps"] = value * 1e12
    figures["rj_rms_ps"] = total * 1e12
    return shaped, figures


def worst_ratio(by_ratio, name="rj_rms_ps"):
    """Ratio whose figures hold the largest value of name."""
    if not by_ratio:
        raise ValueError("no ratios")
    return max(by_ratio, key=lambda ratio: by_ratio[ratio][name])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir")
    parser.add_argument("--transfer", help="CSV of frequency_hz, dco_gain, reference_gain")
    parser.add_argument("--bandwidth-mhz", type=float, default=5.0,
                        help="first-order stand-in loop when no --transfer is given")
    parser.add_argument("--dco-noise", help="folder of an earlier run, instead of simulating")
    parser.add_argument("--ratios", type=int, nargs="+", choices=(12, 14, 16),
                        help="run at the codes of each ratio's output frequency, found by "
                             "bias and stepped runs at the corner")
    parser.add_argument("--transfers", metavar="DIR",
                        help="with --ratios, a model bench folder holding transfer_xN.csv")
    parser.add_argument("--plot", nargs="?", const="", default=None)
    parser.add_argument("--jobs", type=int, default=1, help="noise runs side by side")
    args = parser.parse_args(argv)
    if args.ratios and (args.dco_noise or args.transfer):
        parser.error("--ratios measures its own noise and takes --transfers")

    cpu_start = child_cpu()
    if args.ratios:
        return by_ratio(args, cpu_start)
    if args.dco_noise:
        rundir, name = pathlib.Path(args.dco_noise), args.corner
        carrier, offsets, sources, reference = read_sources(rundir)
        figures, details = {"carrier_ghz": carrier / 1e9}, None
        print(f"# DCO and reference noise read from the earlier run in {rundir}")
    else:
        folder = args.dir or ROOT / "build" / "jitter" / args.corner
        rundir, name, carrier, sources, reference, figures, details = measure_dco(
            args.corner, folder, jobs=args.jobs)
        offsets = OFFSETS

    transfer, note = loop_response(args.transfer, args.bandwidth_mhz, offsets)
    shaped, figures = report(figures, carrier, sources, reference, offsets, transfer, details)
    print("# every jitter and phase-noise figure is an estimate (schematic, ISF and .noise)")
    figures["cpu_minutes"] = (child_cpu() - cpu_start) / 60
    for key, value in figures.items():
        print(f"{key} = {value:.4g}")

    if args.plot is not None:
        path = pathlib.Path(args.plot or ROOT / "doc" / "plots" / f"phase_noise_{name}.png")
        plot(path, offsets, sources, shaped, carrier, name, note)
        print(f"# plot: {path}")
    return 0


def by_ratio(args, cpu_start):
    """The budget at the codes of each ratio's output frequency, and the worst of them."""
    sys.path.insert(0, str(ROOT / "benches" / "model"))
    import model  # noqa: E402

    folder = pathlib.Path(args.dir or ROOT / "build" / "jitter" / args.corner)
    rundir, name, vdd, _ = deck.setup(args.corner, folder)
    rundir = pathlib.Path(rundir).resolve()
    header, cells = (rundir / "header.spice").read_text(), (rundir / "cells.spice").read_text()
    search = sim.prepare(rundir / "codes", header, cells)
    bands = model.search_codes(search, vdd, args.jobs,
                               lambda text: print(f"# {text}", flush=True))
    print(f"# cpu code search: {(child_cpu() - cpu_start) / 60:.2f} min", flush=True)

    found = {}
    for ratio in args.ratios:
        print(f"# x{ratio}, {ratio * REF_RATE / 1e9:.1f} GHz", flush=True)
        place = sim.prepare(rundir / f"x{ratio}", header, cells)
        start = child_cpu()
        carrier, sources, reference, figures, details = measure(place, vdd, bands[ratio],
                                                                args.jobs, ratio * REF_RATE)
        path = pathlib.Path(args.transfers) / f"transfer_x{ratio}.csv" if args.transfers \
            else None
        transfer, note = loop_response(path, args.bandwidth_mhz, OFFSETS)
        shaped, figures = report(figures, carrier, sources, reference, OFFSETS, transfer,
                                 details)
        figures["cpu_minutes"] = (child_cpu() - start) / 60
        found[ratio] = figures
        if args.plot is not None:
            path = place / "phase_noise.png"
            if ratio == 14:
                path = pathlib.Path(args.plot or ROOT / "doc" / "plots" / f"phase_noise_{name}.png")
            plot(path, OFFSETS, sources, shaped, carrier, name, note)
            print(f"# plot: {path}")

    print("# every jitter and phase-noise figure is an estimate (schematic, ISF and .noise)")
    names = ("carrier_ghz", "isf_rms_fs_per_fc", "pn_1mhz_dbc", "dco_cycle_jitter_ps",
             "rj_bias_ref_ps", "rj_ring_ps", "rj_rms_ps", "cpu_minutes")
    print(f"# {'ratio':<6}" + "".join(f"{key:>20}" for key in names))
    for ratio, figures in found.items():
        print(f"# x{ratio:<5}" + "".join(f"{figures[key]:>20.4g}" for key in names))
    for ratio, figures in found.items():
        for key, value in figures.items():
            print(f"{key}_x{ratio} = {value:.4g}")
    worst = worst_ratio(found)
    print(f"rj_rms_ps = {found[worst]['rj_rms_ps']:.4g}")
    print(f"worst_ratio = {worst}")
    print(f"cpu_minutes = {(child_cpu() - cpu_start) / 60:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ==============================================================================
# model.py            Block runs, fitted model and model figures
# ==============================================================================
"""Model bench: block runs at the corner, the model fitted to them, then the model.

Under signoff it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in
$SIGNOFF_DIR; standalone it builds the same files with --corner and --dir.
"""
import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import threading

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent.parent
for folder in (ROOT, ROOT / "benches", ROOT / "benches" / "tuning", ROOT / "benches" / "dividers",
               ROOT / "benches" / "detector", ROOT / "benches" / "fine", ROOT / "model"):
    sys.path.insert(0, str(folder))
sys.path.insert(0, str(ROOT / "benches" / "quadrature"))
import corners  # noqa: E402
import deck  # noqa: E402
import detector  # noqa: E402
import fit_blocks  # noqa: E402
import jitter_budget  # noqa: E402
import restart  # noqa: E402
import quadrature  # noqa: E402
import sim  # noqa: E402
from measure import (clock, edges, lock_windows, loop, phase_noise, ring_settling,  # noqa: E402
                     transfer, tuning, waves)

# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------
HELD_BIAS     = (6, 15)                  # bias codes run but left out of the fit
FIRST         = 3.0e-9                   # bias run from the operating point
NOMINAL       = 4.0e-9                   # the stepped run's first segment
SEGMENT       = 1.5e-9                   # after a code step, fine flips included
WINDOW        = 1.0e-9                   # measured at each segment's end
SLOW_SEGMENT  = (2.5e-9, 2.0e-9)         # length and window, slowest band, 1.5 GHz at ss_cold
TARGET        = 3.5e9
TARGET_RATIO  = 14
MID_CODES     = (16, 32)                 # medium and fine that place the stepped run's bias
HELD_MEDIUM   = (11, 26)
HELD_FINE     = 32
TRIMS         = (0, 31)
SUPPLY_STEP   = 0.010                    # V
TEMP_STEP     = 10.0                     # C either side, held within 0 to 100 C
RIPPLE_PEAK   = 0.010                    # V, measured; the model is fed 2 mV
RIPPLE_TONE   = 100e6
RIPPLE_SETTLE = 3.0e-9
RIPPLE_CYCLES = 1
RIPPLE_TAIL   = 1.0e-9                   # so that the edges span a whole ripple period
SETTLE_SOURCE = re.compile(r"(?m)^Vsettle settle 0 .*$")

# bias step of the band search's first two trials, settle switches closed
BIAS_STEP     = (8, 4)
BIAS_FINE     = 32                       # fine preset of the band step
BIAS_BEFORE   = 3.0e-9
BIAS_AFTER    = 6.0e-9
TEMP_LINE     = re.compile(r"(?im)^\.temp\s+\S+\s*$")

# divider chain at each ratio, restart released at four DCO phases
RATIOS        = (12, 14, 16)
PHASES        = 4
TRIAL         = 3.5e-9                   # release to release, latency up to 2.45 ns at ss
HOLD          = 0.6e-9
TAIL          = 5.0e-9                   # after the last release, for the div high time
RELEASE_FIRST = 1.0e-9
# 2 ps in place of 1 ps took the x12 run at tt from 18.5 to 10.2 CPU-seconds
# and moved its latency bounds by 0.4 ps at most.
DIVIDER_STEP  = 2e-12

# detector zero in the loop's context, a short form of the detector bench
DETECT_FIND   = 18e-9
DETECT_LEAD   = 5e-12
DETECT_DRIFT  = 1e-12
DETECT_CYCLES = 10

# quadrature detector alone on ideal clocks, copies at set phase errors
QEC_RATE      = 3.5e9
QEC_ERRORS    = (-4.0, 0.0, 4.0)         # degrees of Q lag beyond 90
QEC_EDGE      = 20e-12                   # 10 to 90 %
QEC_SETTLE    = 2                        # periods before the window
QEC_WINDOW    = 1                        # whole periods averaged
QEC_STEP      = 2e-12
# The nominal comparator is symmetric, so a copy given exactly no input stays
# balanced. At ff such a copy ran for minutes in ever smaller steps, so
# neither grid holds zero.
QEC_COARSE    = tuple(np.arange(-5e-3, 5.1e-3, 2e-3))
QEC_FINE      = 6                        # copies at the middles of equal parts of the bracket
QEC_OFFSET_STEPS = (20e-12, 10e-12, 5e-12)

# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------
REF_PERIOD    = 4e-9
# cold starts at every ratio for each seed of the DCO's noise series, by DCO
# phase and release delay (ns)
COLD_STARTS   = {7: ((0.0, 0.0), (0.25, 0.9), (0.5, 1.9), (0.75, 2.9)),
                 8: ((0.125, 0.45), (0.375, 1.4), (0.625, 2.4), (0.875, 2.59))}
COLD_LIMIT    = 5000                     # reference cycles to settled lock
WATCH_CYCLES  = 500                      # lock pin watched after each settled lock
RELOCK_RATIO  = 14                       # its starts go on to MODE writes to 16 and 12
RELOCKS       = 2
RIPPLE_MODEL  = 0.002                    # V peak, the specification's ripple
RIPPLE_SAMPLES = 8000                    # 0.125 ns apart, 1 us quiet and 1 us with ripple
TONE_LOW      = 0.25e6
TONES         = 9                        # octaves from TONE_LOW
TONE_KNEE     = 4e6                      # below it the tone's amplitude grows as 1/f
NOISE_SAMPLES = 65536                    # reference cycles of the DCO's noise series
# Locked runs of 2^20 reference cycles after a settled cold start, each on its
# own noise series of as many samples, at x12, whose decisions had about twice
# the long runs and wide balances of x14 and x16 in locked runs at ff_hot
# (design notes section 4.1.1)
HELD_RATIO    = 12
HELD_SEEDS    = (31, 32, 33, 34)
HELD_CYCLES   = 1 << 20
MODEL_SOURCES = ["model_params.sv", "refrx_model.sv", "dco_model.sv", "div_model.sv",
                 "bbpd_model.sv", "edge_counter_model.sv", "qec_model.sv", "rhoquad_model.sv",
                 "noise_series.sv"]
HUNG_SECONDS  = 900
RESULT_LINE   = re.compile(r"^result (\w+) ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")
ASSERT_LINE   = re.compile(r"^assert \S.*$")


class BenchError(RuntimeError):
    """A run that gave no figure."""


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------
def setup(corner, folder):
    """Run folder, corner name, supply, temperature and passive spread."""
    rundir, name, vdd, temp, header, cells = sim.bench_inputs(corner, folder)
    sim.prepare(rundir, header, cells)
    return pathlib.Path(rundir).resolve(), name, corner_condition(name, vdd, temp)


def corner_condition(name, vdd, temp):
    """Supply, temperature and passive spread of a corner, signoff's where it sets them."""
    params = corners.corner(name)["params"]
    return {"vdd": vdd, "temp": temp,
            "rfac": float(os.environ.get("SIGNOFF_RFAC", params["rfac"])),
            "cfac": float(os.environ.get("SIGNOFF_CFAC", params["cfac"]))}


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


PARTS_LOCK = threading.Lock()


def timed(parts, group, function, *args):
    """function(*args), its reaped CPU seconds added to parts[group].

    The split is exact only when runs go one at a time, because a reaped
    process counts for whichever run is timing when it ends.
    """
    start = children_cpu()
    try:
        return function(*args)
    finally:
        used = children_cpu() - start
        with PARTS_LOCK:
            parts[group] = parts.get(group, 0.0) + used


# ------------------------------------------------------------------------------
# DCO decks
# ------------------------------------------------------------------------------
def segment(bias, medium, fine_code, length, trim=16, window=WINDOW):
    return {"bias": bias, "medium": medium, "fine": fine_code, "trim": trim, "length": length,
            "window": window}


def dco_run(rundir, tag, schedule, vdd, vectors="v(p1) v(vring)", supply=None, header=None):
    text, starts, _ = deck.deck(f"model bench, {tag}", schedule, vdd, "wave.txt",
                                supply_lines=supply, vectors=vectors)
    folder, _ = deck.run(rundir, tag, source_first(text), header)
    found = deck.frequencies(folder, "wave.txt", starts, schedule, WINDOW)
    return folder, starts, found


def source_first(text):
    """The deck with source stepping as its first operating-point method.

    On the bias 0 run (schematic) that saved 5 CPU-seconds at tt and at ss and
    moved p1 by at most 30 uV.
    """
    if text.count(".options method=trap") != 1:
        raise BenchError("the deck must hold exactly one '.options method=trap' line")
    return text.replace(".options method=trap", f".options method=trap {deck.SOURCE_FIRST}")


def hold_settle(text, schedule, starts, vdd):
    """The deck with the settle switches held closed, as in the bias half of the band search."""
    if len(SETTLE_SOURCE.findall(text)) != 1:
        raise BenchError("the dco deck must drive settle from exactly one source Vsettle")
    closed = deck._pwl("settle", "settle", [1] * len(schedule), starts, vdd)
    return SETTLE_SOURCE.sub(closed, text)


def bias_step_run(rundir, vdd):
    """Time constant of the ring's frequency after a bias step with the switches closed."""
    schedule = [segment(BIAS_STEP[0], 0, BIAS_FINE, BIAS_BEFORE),
                segment(BIAS_STEP[1], 0, BIAS_FINE, BIAS_AFTER)]
    text, starts, _ = deck.deck("model bench, bias step with the settle switches closed",
                                schedule, vdd, "wave.txt")
    folder, _ = deck.run(rundir, "bias_step",
                         source_first(hold_settle(text, schedule, starts, vdd)))
    data = waves.read_wrdata(folder / "wave.txt")
    found = deck.frequencies(folder, "wave.txt", starts, schedule, WINDOW)
    try:
        tau = ring_settling.ring_settling(data["time"], data["v(p1)"], data["v(vring)"] / 2,
                                     starts[1], WINDOW)
    except ValueError as error:
        raise BenchError(f"bias step: {error}") from None
    return tau, found


def with_temp(rundir, temp):
    header = (rundir / "header.spice").read_text()
    if len(TEMP_LINE.findall(header)) != 1:
        raise BenchError("the corner header must hold exactly one .temp line")
    return TEMP_LINE.sub(f".temp {temp:g}", header)


def bias_run(rundir, vdd, bias):
    """Fastest band of a bias code, and its slowest as a held-out check."""
    schedule = [segment(bias, 0, 0, FIRST),
                segment(bias, 31, 64, SLOW_SEGMENT[0], window=SLOW_SEGMENT[1])]
    _, _, found = dco_run(rundir, f"bias{bias}", schedule, vdd)
    return bias, found


def quadrature_lag(data, start, stop):
    """Lag of Q (p2) behind I (p0) in degrees, on ring nodes at vring/2."""
    level = data["v(vring)"] / 2
    inphase = edges.crossings(data["time"], data["v(p0)"] - level, 0.0, "rise")
    quadrature = edges.crossings(data["time"], data["v(p2)"] - level, 0.0, "rise")
    inphase = inphase[(inphase >= start) & (inphase <= stop)]
    if inphase.size < 3:
        raise BenchError(f"fewer than three I edges from {start:.3e} to {stop:.3e} s")
    period = np.mean(np.diff(inphase))
    lags = []
    for instant in inphase[:-1]:
        later = quadrature[quadrature > instant]
        if later.size == 0:
            raise BenchError("no Q edge after an I edge")
        lags.append((later[0] - instant) / period * 360.0)
    return float(np.mean(lags))


def stepped_run(rundir, vdd, bias):
    """Medium bits, fine ends and trim ends stepped at one bias code."""
    medium, middle = MID_CODES
    schedule = [segment(bias, medium, middle, NOMINAL), segment(bias, 0, 0, SEGMENT)]
    schedule += [segment(bias, code, 0, SEGMENT) for code in fit_blocks.MEDIUM_BITS]
    schedule += [segment(bias, code, 0, SEGMENT) for code in HELD_MEDIUM]
    schedule += [segment(bias, 0, 64, SEGMENT), segment(bias, 0, HELD_FINE, SEGMENT)]
    schedule += [segment(bias, 0, 0, SEGMENT, trim) for trim in TRIMS]
    folder, starts, found = dco_run(rundir, "stepped", schedule, vdd,
                                    vectors="v(p0) v(p1) v(p2) v(vring)")
    data = waves.read_wrdata(folder / "wave.txt")
    lags = {}
    for start, item in zip(starts, schedule):
        if item["medium"] == 0 and item["fine"] == 0:
            stop = start + item["length"]
            lags[item["trim"]] = quadrature_lag(data, stop - WINDOW, stop)
    return list(zip(schedule, found)), lags


def supply_deck(codes, vdd, level, stop):
    """The DCO at fixed codes on vdd at level, with 100 MHz ripple from RIPPLE_SETTLE.

    The ripple run and the shorter supply and temperature runs share this
    form, so their steps match up to RIPPLE_SETTLE and the frequency over the
    window before it compares exactly.
    """
    supply = f"Vdd avdd 0 SIN({level:g} {RIPPLE_PEAK:g} {RIPPLE_TONE:g} {RIPPLE_SETTLE:.3e})\n"
    text, _, _ = deck.deck("model bench, fixed codes on a rippled supply",
                           [segment(*codes, stop)], vdd, "wave.txt", supply_lines=supply)
    return source_first(text)


def ring_rises(folder):
    data = waves.read_wrdata(folder / "wave.txt")
    return edges.crossings(data["time"], data["v(p1)"] - data["v(vring)"] / 2, 0.0, "rise")


def window_frequency(rises, start, stop):
    """Mean frequency of the rising edges inside a window."""
    inside = rises[(rises >= start) & (rises <= stop)]
    if inside.size < 3:
        raise BenchError(f"fewer than three ring edges from {start:.3e} to {stop:.3e} s")
    return (inside.size - 1) / (inside[-1] - inside[0])


def quiet_run(rundir, tag, codes, vdd, level, header=None):
    """Frequency before the ripple starts, on vdd at level or at another temperature."""
    folder, _ = deck.run(rundir, tag, supply_deck(codes, level, level, RIPPLE_SETTLE), header)
    return window_frequency(ring_rises(folder), RIPPLE_SETTLE - WINDOW, RIPPLE_SETTLE)


def ripple_run(rundir, tag, codes, vdd):
    """Frequency before the ripple, and the peak deviation per volt of the ripple."""
    stop = RIPPLE_SETTLE + RIPPLE_CYCLES / RIPPLE_TONE + RIPPLE_TAIL
    folder, _ = deck.run(rundir, tag, supply_deck(codes, vdd, vdd, stop))
    rises = ring_rises(folder)
    mean, peak = tuning.modulation(rises[rises >= RIPPLE_SETTLE], RIPPLE_TONE)
    return window_frequency(rises, RIPPLE_SETTLE - WINDOW, RIPPLE_SETTLE), peak / mean / RIPPLE_PEAK


# ------------------------------------------------------------------------------
# Divider and detector decks
# ------------------------------------------------------------------------------
def releases(ratio):
    period = REF_PERIOD / ratio
    return [RELEASE_FIRST + k * (TRIAL + period / PHASES) for k in range(PHASES)]


def divider_deck(ratio):
    """The divider chain of the restart bench, four release phases and a tail."""
    fdco = ratio / REF_PERIOD
    sel0, sel1 = restart.SELECT[ratio]
    levels = {0: "vss", 1: "vdd"}
    points = []
    for k, instant in enumerate(releases(ratio)):
        if k:
            points += [(instant - HOLD, "{vdd}"), (instant - HOLD + restart.EDGE, "0")]
        points += [(instant, "0"), (instant + restart.EDGE, "{vdd}")]
    pwl = " ".join(f"{instant:.5e} {level}" for instant, level in points)
    stop = releases(ratio)[-1] + TAIL
    return f"""divider restart latency and div high time, divide by {ratio}
.include header.spice
.include cells.spice

Vsupply  vdd  0  {{vdd}}
Vground  vss  0  0

* ring node p1 as a sine about the middle of its swing
Vring    ring_drive vss  SIN({restart.SWING / 2:g} {restart.SWING / 2:g} {fdco:.6e})
Rring    ring_drive p1   300
Cp1      p1         vss  {{0.5f*wire*cfac}}
Vrestart restart_drive vss PWL(0 0 {pwl})
Rref     ref_clk    vss  50
Cref     ref_clk    vss  {{0.5f*wire*cfac}}

* logic output driving div_restart
Nrst_n   div_restart restart_drive vss vss nmos_lvt l=20n nfin=2
Nrst_p   div_restart restart_drive vdd vdd pmos_lvt l=20n nfin=2
Crestart div_restart vss {{0.5f*wire*cfac}}

* divider chain as in the rhoquad level, the detector held in precharge
Xbuf     p1 dclk vdd vss  clkbuf
.ic v(xbuf.xin)={{0.4*vdd}} v(xbuf.slice)={{0.4*vdd}}
Xdiv2    dclk div_restart half half_b vdd vss  div2
Xdiv     half {levels[sel0]} {levels[sel1]} div_restart div div_b vdd vss  div678
Xpd      ref_clk div div_b pd_early pd_late vdd vss  bbpd

.options method=trap
.tran {DIVIDER_STEP:.0e} {stop:.5e} 0 {DIVIDER_STEP:.0e}

.control
set noaskquit
set wr_singlescale
set wr_vecnames
run
wrdata chain.txt v(div_restart) v(dclk) v(div)
.endc

.end
"""


def run_deck(rundir, tag, text):
    folder = rundir / tag
    folder.mkdir(parents=True, exist_ok=True)
    for item in (".spiceinit", "header.spice", "cells.spice"):
        shutil.copy(rundir / item, folder / item)
    sim.run_ngspice(sim.place_deck(text, folder), folder)
    return folder


def divider_run(rundir, vdd, ratio):
    """Restart latency span and div high time at one ratio."""
    folder = run_deck(rundir, f"divider{ratio}", divider_deck(ratio))
    data = waves.read_wrdata(folder / "chain.txt")
    time = data["time"]
    released = edges.crossings(time, data["v(div_restart)"], vdd / 2, "fall")
    clock = edges.crossings(time, data["v(dclk)"], vdd / 2, "rise")
    rises = edges.crossings(time, data["v(div)"], vdd / 2, "rise")
    falls = edges.crossings(time, data["v(div)"], vdd / 2, "fall")
    if len(released) != PHASES:
        raise BenchError(f"divide by {ratio}: {len(released)} restart releases, expected {PHASES}")
    found = []
    for instant in released:
        after = rises[rises > instant]
        if after.size == 0 or after[0] - instant > TRIAL - HOLD:
            raise BenchError(f"divide by {ratio}: no div rise within a trial of the release "
                             f"at {instant:.4e} s")
        catch = clock[clock > instant][0]
        found.append((catch - instant, after[0] - catch))
    low, high = restart.latency_bounds(np.array(found), REF_PERIOD / ratio)
    last = rises[rises > released[-1]][0]
    later = falls[falls > last]
    if later.size == 0:
        raise BenchError(f"divide by {ratio}: div does not fall after its last rise")
    cycles = fit_blocks.high_cycles(later[0] - last, REF_PERIOD / ratio)
    return ratio, low, high, cycles


def detector_run(rundir, vdd, ratio):
    """Lags either side of the detector's flip, from a drifting divided clock."""
    folders = []
    for tag in ("detector_find", "detector_sweep"):
        folder = rundir / tag
        folder.mkdir(parents=True, exist_ok=True)
        for item in (".spiceinit", "header.spice", "cells.spice"):
            shutil.copy(rundir / item, folder / item)
        folders.append(folder)
    _, ref, div = detector.simulate(folders[0], source_first(detector.deck(
        vdd, ratio, detector.FIRST, 0.0, DETECT_FIND)), vdd)
    landed = loop.phase_errors(ref, div, REF_PERIOD)[-1]

    delay = detector.FIRST - landed - DETECT_LEAD
    stop = 1e-9 + (DETECT_CYCLES + 3) * REF_PERIOD
    table, ref, div = detector.simulate(folders[1], source_first(detector.deck(
        vdd, ratio, delay, DETECT_DRIFT, stop)), vdd)
    inside = ref[(ref > div[0] - REF_PERIOD / 2) & (ref < div[-1] - REF_PERIOD / 2)]
    errors = loop.phase_errors(inside, div, REF_PERIOD)
    falls = edges.crossings(table["time"], table["v(ref_clk)"], vdd / 2, "fall")
    capture = [falls[falls > instant][0] for instant in inside]
    decided = loop.decisions(capture, table["time"], table["v(pd_early)"], vdd)
    return loop.flip_interval(errors, decided), list(zip(errors, decided))


def qec_timing():
    """Measuring window and stop time of the detector run."""
    period = 1 / QEC_RATE
    window = (QEC_SETTLE * period, (QEC_SETTLE + QEC_WINDOW) * period)
    return window, window[1] + 2 * QEC_EDGE


def clock_source(name, node, delay, vdd):
    """Ideal clock rising at delay after zero; a clock that starts high starts so."""
    period = 1 / QEC_RATE
    delay %= period
    levels = f"0 {vdd:g}"
    if delay >= period / 2:
        levels, delay = f"{vdd:g} 0", delay - period / 2
    ramp = QEC_EDGE / 0.8
    return (f"V{name} {node} 0 PULSE({levels} {delay:.6e} {ramp:.4e} {ramp:.4e} "
            f"{period / 2 - ramp:.6e} {period:.6e})")


def qec_copies():
    return [(error, chop) for chop in (0, 1) for error in QEC_ERRORS]


def qec_deck(vdd):
    """qec_detect copies on ideal quadrature clocks, each held in one chop state.

    The XOR outputs load their RC averages, so the means move while the
    averages charge (about 10 ns). Each copy therefore starts with its
    averages at the ideal XOR means of its own phase error and chop state.
    """
    period = 1 / QEC_RATE
    _, stop = qec_timing()
    lines = ["* model bench, quadrature detector on ideal clocks",
             ".include header.spice", ".include cells.spice", "",
             f"Vdd avdd 0 {vdd:g}", "Vclk clk 0 0",
             clock_source("i", "i", 0.0, vdd), clock_source("ib", "ib", period / 2, vdd), ""]
    for error in QEC_ERRORS:
        lag = (90.0 + error) / 360.0 * period
        tag = QEC_ERRORS.index(error)
        lines += [f"* Q late by {error:+g} degrees",
                  clock_source(f"q{tag}", f"q{tag}", lag, vdd),
                  clock_source(f"qb{tag}", f"qb{tag}", lag + period / 2, vdd)]
    for k, (error, chop) in enumerate(qec_copies()):
        tag = QEC_ERRORS.index(error)
        lines.append(f"Xqec{k} i q{tag} ib qb{tag} clk {'avdd' if chop else '0'} out{k} "
                     f"avdd 0 qec_detect")
        swapped = -error if chop else error
        for output, share in (("q", 90.0 + swapped), ("qb", 90.0 - swapped)):
            lines += [f".ic v(xqec{k}.{node})={vdd * share / 180.0:.6f}"
                      for node in (f"average_{output}_1", f"average_{output}")]
    vectors = " ".join(f"v(xqec{k}.xor_q) v(xqec{k}.xor_qb)" for k in range(len(qec_copies())))
    lines += ["", ".options method=trap",
              f".tran {QEC_STEP:.3e} {stop:.6e} 0 {QEC_STEP:.3e}",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata xor.txt {vectors}", ".endc", ".end", ""]
    return "\n".join(lines)


def xor_differences(data, window):
    """XOR average difference (xor_q less xor_qb) at each phase error and chop state."""
    found = {}
    for k, key in enumerate(qec_copies()):
        found[key] = (clock.span_mean(data["time"], data[f"v(xqec{k}.xor_q)"], *window)
                      - clock.span_mean(data["time"], data[f"v(xqec{k}.xor_qb)"], *window))
    return found


def flip_bracket(differences, decisions, tag):
    """The two input differences either side of the comparator's flip.

    A copy still undecided at the sampling edge may sit only next to the flip.
    """
    bits = [None if decision is None else int(decision) for decision, _ in decisions]
    decided = [bit for bit in bits if bit is not None]
    text = " ".join("-" if bit is None else str(bit) for bit in bits)
    if not decided or decided[0] == 1 or decided[-1] == 0 or decided != sorted(decided):
        raise BenchError(f"{tag}: decisions {text} do not rise once across "
                         f"{differences[0] * 1e3:.2f} to {differences[-1] * 1e3:.2f} mV")
    low = max(k for k, bit in enumerate(bits) if bit == 0)
    high = min(k for k, bit in enumerate(bits) if bit == 1)
    if high - low > 2:
        raise BenchError(f"{tag}: comparator copies undecided at the sampling edge ({text})")
    return differences[low], differences[high]


def qec_offset_run(rundir, vdd):
    """Comparator offset of the nominal detector, a coarse and a fine run of copies."""
    def decide(tag, differences):
        text = quadrature.offset_deck(quadrature.offset_copies(len(differences)),
                                      ".include cells.spice", list(differences), vdd)
        folder = offset_deck_run(rundir, tag, text)
        return quadrature.read_decisions(folder, len(differences), vdd)

    low, high = flip_bracket(QEC_COARSE, decide("qec_offset_coarse", QEC_COARSE), "qec offset")
    fine = fine_grid(low, high)
    low, high = flip_bracket((low,) + fine + (high,),
                             [(False, None)] + decide("qec_offset_fine", fine) + [(True, None)],
                             "qec offset")
    return (low + high) / 2


def offset_deck_run(rundir, tag, text):
    """An offset deck, repeated at smaller maximum steps where it stalls.

    At ff the nominal copies stalled on the clock edge at a 20 ps step
    (singular matrix at a latch device's thermal node) and ran through at 10
    and 5 ps with the same decisions.
    """
    step = f"{quadrature.OFFSET_STEP:.3e}"
    if text.count(step) != 2:
        raise BenchError(f"{tag}: offset deck does not hold its step {step} twice")
    for rung, smaller in enumerate(QEC_OFFSET_STEPS):
        try:
            return run_deck(rundir, tag, text.replace(step, f"{smaller:.3e}"))
        except RuntimeError:
            if rung == len(QEC_OFFSET_STEPS) - 1:
                raise


def fine_grid(low, high):
    """QEC_FINE input differences at the middles of equal parts of (low, high)."""
    part = (high - low) / QEC_FINE
    return tuple(low + (k + 0.5) * part for k in range(QEC_FINE))


def qec_run(rundir, vdd):
    """Detector slope, offset and skew from ideal clocks, and the comparator's offset."""
    folder = run_deck(rundir, "qec_xor", qec_deck(vdd))
    window, _ = qec_timing()
    differences = xor_differences(waves.read_wrdata(folder / "xor.txt"), window)
    comparator = qec_offset_run(rundir, vdd)
    return fit_blocks.detector_slope(differences, comparator), differences, comparator


# ------------------------------------------------------------------------------
# Block runs at the corner
# ------------------------------------------------------------------------------
def nearest_bias(power, slow_share):
    """Bias code whose band middle lies nearest the target."""
    def middle(code):
        fast = fit_blocks.bias_level(power, code)
        return 2.0 / (1.0 / fast + 1.0 / (fast * slow_share))
    return min(range(16), key=lambda code: abs(math.log(middle(code) / TARGET)))


def stepped_table(stepped):
    """Frequency of each (bias, medium, fine, trim) segment after the stepped run's first."""
    return {(item["bias"], item["medium"], item["fine"], item["trim"]): value
            for item, value in stepped[1:]}


def output_codes(power, table, chosen):
    """Codes of 3.0, 3.5 and 4.0 GHz by ratio, from the bias fit and the stepped run."""
    loads = fit_blocks.fit_loads(table[(chosen, 0, 0, 16)],
                                 {code: table[(chosen, code, 0, 16)]
                                  for code in fit_blocks.MEDIUM_BITS},
                                 table[(chosen, 0, 64, 16)],
                                 {trim: table[(chosen, 0, 0, trim)] for trim in TRIMS})
    fit = dict(loads, levels=[fit_blocks.bias_level(power, code) for code in range(16)])
    return {ratio: fit_blocks.band_codes(fit, ratio / REF_PERIOD, ratio) for ratio in RATIOS}


def search_codes(rundir, vdd, jobs=1, log=print):
    """Codes of 3.0, 3.5 and 4.0 GHz at the corner, from the bias bits and one stepped run."""
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        found = dict(pool.map(lambda code: bias_run(rundir, vdd, code), fit_blocks.BIAS_BITS))
    power = fit_blocks.fit_bias({code: fast for code, (fast, _) in found.items()})
    share = float(np.mean([slow / fast for fast, slow in found.values()]))
    chosen = nearest_bias(power, share)
    stepped, _ = stepped_run(rundir, vdd, chosen)
    bands = output_codes(power, stepped_table(stepped), chosen)
    for ratio, codes in bands.items():
        log(f"x{ratio}: bias {codes[0]} medium {codes[1]} fine {codes[2]} (fitted)")
    return bands


def block_runs(rundir, condition, ratio, jobs, log, on_chosen=None, parts=None):
    """Every block run of the model at the corner, two or more side by side.

    on_chosen, if given, is called with the codes of 3.5 GHz as soon as the
    bias and stepped runs have found them. parts, if given, collects CPU
    seconds by group of runs.
    """
    vdd, temp = condition["vdd"], condition["temp"]
    parts = {} if parts is None else parts
    runs = {}
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        def submit(group, function, *args):
            return pool.submit(timed, parts, group, function, *args)

        biases = [submit("bias runs", bias_run, rundir, vdd, code)
                  for code in fit_blocks.BIAS_BITS + HELD_BIAS]
        stepping_bias = submit("bias step", bias_step_run, rundir, vdd)
        detecting = submit("detector", detector_run, rundir, vdd, ratio)
        dividing = [submit("dividers", divider_run, rundir, vdd, each) for each in RATIOS]
        sensing = submit("quadrature detector", qec_run, rundir, vdd)

        bias_table = dict(future.result() for future in biases)
        runs["bias"] = {code: found[0] for code, found in bias_table.items()}
        for code, (fast, slow) in sorted(bias_table.items()):
            log(f"bias {code:2d}: {fast / 1e9:.5f} GHz at medium 0 fine 0, {slow / 1e9:.5f} GHz "
                f"at medium 31 fine 64")
        power = fit_blocks.fit_bias({code: runs["bias"][code] for code in fit_blocks.BIAS_BITS})
        share = float(np.mean([slow / fast for fast, slow in bias_table.values()]))
        chosen = nearest_bias(power, share)
        log(f"bias {chosen} puts medium {MID_CODES[0]} fine {MID_CODES[1]} nearest "
            f"{TARGET / 1e9:.1f} GHz")
        stepped, lags = submit("stepped", stepped_run, rundir, vdd, chosen).result()

        # codes of each output frequency, as the band search would take them
        table = stepped_table(stepped)
        bands = output_codes(power, table, chosen)
        codes = bands[TARGET_RATIO]
        if on_chosen is not None:
            on_chosen(codes)

        cold = max(0.0, temp - TEMP_STEP)
        hot = min(100.0, temp + TEMP_STEP)
        rippling = {each: submit("supply", ripple_run, rundir, f"ripple_x{each}", bands[each],
                                 vdd)
                    for each in RATIOS}
        raised = {each: submit("supply", quiet_run, rundir, f"supply_up_x{each}", bands[each],
                               vdd, vdd + SUPPLY_STEP)
                  for each in RATIOS}
        heated = {point: submit("temperature", quiet_run, rundir, f"temp{point:g}", codes, vdd,
                                vdd, with_temp(rundir, point))
                  for point in (cold, hot) if point != temp}

        runs["supply"] = {}
        for each in RATIOS:
            nominal, ripple = rippling[each].result()
            slope = tuning.relative_slope(nominal, raised[each].result(), vdd, vdd + SUPPLY_STEP)
            runs["supply"][each] = {"codes": bands[each], "frequency": nominal, "dc": slope,
                                    "ac": ripple}
            log(f"supply at bias {bands[each][0]} medium {bands[each][1]} fine "
                f"{bands[each][2]} ({nominal / 1e9:.4f} GHz, x{each}): {slope:.4f} at DC, "
                f"{ripple:.4f} at 100 MHz (df/f per V)")
        nominal = runs["supply"][TARGET_RATIO]["frequency"]
        at_temp = {point: future.result() for point, future in heated.items()}
        at_temp[temp] = nominal
        runs["supply_dc"] = runs["supply"][TARGET_RATIO]["dc"]
        runs["supply_ac"] = runs["supply"][TARGET_RATIO]["ac"]
        runs["tempco"] = tuning.relative_slope(at_temp[cold], at_temp[hot], cold, hot)
        runs["chosen"] = chosen
        runs["nominal"] = (codes, nominal)

        for (bias, medium, fine_code, trim), value in sorted(table.items()):
            log(f"stepped bias {bias} medium {medium:2d} fine {fine_code:2d} trim {trim:2d}: "
                f"{value / 1e9:.5f} GHz")
        runs["fastest"] = table[(chosen, 0, 0, 16)]
        runs["mediums"] = {code: table[(chosen, code, 0, 16)] for code in fit_blocks.MEDIUM_BITS}
        runs["fine_end"] = table[(chosen, 0, 64, 16)]
        runs["trims"] = {trim: table[(chosen, 0, 0, trim)] for trim in TRIMS}
        runs["lags"] = lags
        log("lag of Q behind I on the ring nodes: " + ", ".join(
            f"trim {trim} {lag:.2f} deg" for trim, lag in sorted(lags.items())))
        runs["held"] = ([(chosen, code, 0, 16, table[(chosen, code, 0, 16)]) for code in HELD_MEDIUM]
                        + [(chosen, 0, HELD_FINE, 16, table[(chosen, 0, HELD_FINE, 16)]),
                           (chosen,) + MID_CODES + (16, stepped[0][1])]
                        + [(code, 0, 0, 16, bias_table[code][0]) for code in HELD_BIAS]
                        + [(code, 31, 64, 16, slow) for code, (_, slow) in sorted(bias_table.items())])

        spans = sorted(future.result() for future in dividing)
        runs["latency"] = [(low + high) / 2 * 1e9 for _, low, high, _ in spans]
        runs["high"] = [cycles for *_, cycles in spans]
        for each, low, high, cycles in spans:
            log(f"divide by {each}: restart latency {low * 1e9:.3f} to {high * 1e9:.3f} ns, "
                f"div high for {cycles} DCO cycles")
        tau, (before, after) = stepping_bias.result()
        runs["bias_settle_ns"] = tau * 1e9
        log(f"bias step {BIAS_STEP[0]} to {BIAS_STEP[1]} with the settle switches closed: "
            f"{before / 1e9:.4f} to {after / 1e9:.4f} GHz, time constant {tau * 1e9:.3f} ns")
        (early, late), sweep = detecting.result()
        runs["offset_ps"] = fit_blocks.detector_offset(early, late) * 1e12
        log(f"detector at x{ratio}: last early at a lag of {early * 1e12:.2f} ps, first late at "
            f"{late * 1e12:.2f} ps over {len(sweep)} cycles")
        runs["qec"], differences, comparator = sensing.result()
        log("quadrature detector on ideal clocks at 3.5 GHz, xor_q less xor_qb: " + ", ".join(
            f"{error:+g} deg chop {chop} {value * 1e3:+.2f} mV"
            for (error, chop), value in sorted(differences.items())))
        log(f"quadrature detector: comparator flips at {comparator * 1e3:+.3f} mV, slope "
            f"{runs['qec']['mv_per_deg']:.3f} mV a degree, offset "
            f"{runs['qec']['offset_deg']:+.3f} deg, skew {runs['qec']['skew_deg']:+.3f} deg")
    return runs


def fit_runs(rundir, corner, condition, runs, log):
    """Fitted parameter set written as the model's include, with held-out errors."""
    fit = fit_blocks.fit_all(runs)
    checks = fit_blocks.held_out(fit, runs["held"])
    for bias, medium, fine_code, trim, measured, model, error in checks:
        log(f"held out bias {bias:2d} medium {medium:2d} fine {fine_code:2d}: run "
            f"{measured / 1e9:.5f} GHz, model {model / 1e9:.5f} GHz, {error:+.3f} %")
    power = fit["power"]
    notes = ["Written by benches/model/model.py from its own block runs at this corner "
             "(schematic). Not an input of any other bench.",
             f"Bias levels follow ({power['base']:.2f} + units) to the power "
             f"{power['alpha']:.3f}, fitted through bias codes 0, 1, 2, 4 and 8.",
             f"Medium bits, fine cell and trim from the stepped run at bias {runs['chosen']}.",
             f"Detector offset {fit['offset_ps']:.2f} ps from its flip at the corner's ratio."]
    folder = rundir / "model"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "fitted_params.svh").write_text(fit_blocks.render(corner, condition, fit, notes))
    return fit, checks


# ------------------------------------------------------------------------------
# Jitter budget
# ------------------------------------------------------------------------------
def jitter_run(rundir, condition, codes, jobs, log):
    """The jitter budget's DCO and reference noise at the codes the block runs chose."""
    folder = rundir / "jitter"
    folder.mkdir(parents=True, exist_ok=True)
    sim.prepare(folder, (rundir / "header.spice").read_text(),
                (rundir / "cells.spice").read_text())
    carrier, sources, reference, figures, details = jitter_budget.measure(
        folder, condition["vdd"], codes, jobs)
    log(f"jitter budget at bias {codes[0]} medium {codes[1]} fine {codes[2]}: carrier "
        f"{carrier / 1e9:.4f} GHz, free-running {figures['pn_1mhz_dbc']:.1f} dBc/Hz at 1 MHz, "
        f"DCO {figures['dco_cycle_jitter_ps']:.3f} ps a reference cycle, reference path "
        f"{figures['reference_jitter_ps']:.3f} ps (estimates)")
    return {"carrier": carrier, "sources": sources, "reference": reference,
            "figures": figures, "cpu": details["cpu"]}


def loop_jitter(budget, phasors):
    """Random jitter of each source through the model's loop response (an estimate)."""
    offsets = jitter_budget.OFFSETS
    gains = transfer.loop_gains(phasors, offsets[0], offsets[-1])
    _, jitter, total = jitter_budget.closed_loop(offsets, budget["carrier"], budget["sources"],
                                                 budget["reference"], gains)
    return jitter, total, gains


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------
def compile_model(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"missing tool: {tool}")
    model = [ROOT / "model" / name for name in MODEL_SOURCES]
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    image = folder / "model_tb.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-DFITTED_PARAMS", "-I", str(folder),
                             "-s", "model_tb", "-o", str(image), *map(str, model + rtl),
                             str(HERE / "model_tb.sv")],
                            cwd=folder, capture_output=True, text=True, timeout=HUNG_SECONDS)
    if result.returncode != 0 or not image.exists():
        raise BenchError(f"the model does not compile:\n{result.stderr.strip()[-2000:]}")
    return image


def parse_results(text, returncode, tag):
    """Figures of one model run; any other line, or an assertion, voids it."""
    if returncode != 0:
        raise BenchError(f"{tag}: vvp exited {returncode}")
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = RESULT_LINE.match(line)
        if match:
            if match.group(1) in found:
                raise BenchError(f"{tag}: {match.group(1)} printed twice")
            found[match.group(1)] = float(match.group(2))
        elif ASSERT_LINE.match(line):
            raise BenchError(f"{tag}: model assertion: {line}")
        else:
            raise BenchError(f"{tag}: unparsed line {line!r}")
    if found.get("done") != 1.0:
        raise BenchError(f"{tag}: the run did not finish")
    if found.get("assertions", 1.0) != 0.0:
        raise BenchError(f"{tag}: {found.get('assertions')} model assertions")
    if "unknown_case" in found:
        raise BenchError(f"{tag}: unknown case")
    return found


def model_run(image, folder, tag, corner, arguments):
    place = folder / tag
    place.mkdir(parents=True, exist_ok=True)
    command = ["vvp", "-n", str(image), f"+corner={corner}", *arguments]
    try:
        result = subprocess.run(command, cwd=place, capture_output=True, text=True,
                                timeout=HUNG_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{tag}: hung past {HUNG_SECONDS} s") from None
    (place / "run.log").write_text(f"$ {' '.join(command)}\n{result.stdout}{result.stderr}")
    return place, parse_results(result.stdout + result.stderr, result.returncode, tag)


def read_columns(path, names, text_first=False):
    """Rows of a table the model bench wrote, every value checked."""
    lines = pathlib.Path(path).read_text().splitlines()
    if not lines or lines[0].split() != names:
        raise BenchError(f"{path}: header is not {' '.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise BenchError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields[1 if text_first else 0:]]
        except ValueError:
            raise BenchError(f"{path}:{number}: unreadable value") from None
        rows.append(([fields[0]] if text_first else []) + values)
    if not rows:
        raise BenchError(f"{path}: no rows")
    return rows


def ripple_figures(place):
    """Output time error peak to peak, quiet and with ripple, and the detector's own jitter."""
    rows = read_columns(place / "ripple.txt", ["phase", "time_ns", "follow_ns", "pd_error_ps"],
                        text_first=True)
    parts = {}
    for phase in ("quiet", "ripple"):
        chosen = np.array([row[1:] for row in rows if row[0] == phase])
        if chosen.shape[0] < 2:
            raise BenchError(f"ripple table holds no {phase} samples")
        parts[phase] = chosen
    return {"quiet_pp_ps": transfer.peak_to_peak(parts["quiet"][:, 1]) * 1e3,
            "quiet_rms_ps": float(np.std(parts["quiet"][:, 1])) * 1e3,
            "ripple_pp_ps": transfer.peak_to_peak(parts["ripple"][:, 1]) * 1e3,
            "own_rms_ps": float(np.std(parts["quiet"][:, 2]))}


def bandwidth_figure(place):
    rows = read_columns(place / "transfer.txt", ["tone_hz", "time_ns", "shift_ps", "follow_ps"])
    rows = np.array(rows)
    rows[:, 1] *= 1e-9
    phasors = transfer.transfer_phasors(rows)
    gains = [(tone, abs(value)) for tone, value in phasors]
    return transfer.bandwidth(gains), gains, phasors


def supply_figures(ripples):
    """Supply jitter at each ratio and the worst, from ripple_figures by ratio."""
    if TARGET_RATIO not in ripples:
        raise BenchError(f"no ripple case at x{TARGET_RATIO}")
    figures = {f"supply_jitter_x{ratio}_pp_ps": ripple["ripple_pp_ps"]
               for ratio, ripple in sorted(ripples.items())}
    figures["supply_jitter_pp_ps"] = max(ripple["ripple_pp_ps"] for ripple in ripples.values())
    figures["locked_jitter_pp_ps"] = ripples[TARGET_RATIO]["quiet_pp_ps"]
    return figures


def model_runs(image, corner, jobs, log, budget, supply):
    """Model figures. supply maps each ratio to its codes' 100 MHz sensitivity."""
    folder = image.parent
    figures = {}

    # quiet lock and 2 mV of ripple at each ratio with its own sensitivity, no
    # detector noise
    found = run_jobs(image, folder, corner, jobs,
                     [(f"ripple_x{ratio}", ["+case=ripple", f"+ratio={ratio}",
                                            f"+limit={COLD_LIMIT}",
                                            f"+ripple_v={RIPPLE_MODEL}",
                                            f"+samples={RIPPLE_SAMPLES}",
                                            f"+supply_ac={supply[ratio]:.6f}"])
                      for ratio in RATIOS])
    ripples = {}
    for ratio in RATIOS:
        ripples[ratio] = ripple = ripple_figures(found[f"ripple_x{ratio}"][0])
        log(f"model x{ratio}, {supply[ratio]:.4f} (df/f)/V at 100 MHz: output time error "
            f"{ripple['quiet_pp_ps']:.2f} ps pp ({ripple['quiet_rms_ps']:.3f} ps rms) locked, "
            f"{ripple['ripple_pp_ps']:.2f} ps pp with {RIPPLE_MODEL * 1e3:.0f} mV at 100 MHz; "
            f"the loop's own phase error at the detector {ripple['own_rms_ps']:.3f} ps rms")
        if not ripple["own_rms_ps"] > 0:
            raise BenchError(f"the model locked at x{ratio} shows no phase error at the detector")
    figures.update(supply_figures(ripples))

    # the DCO's noise from the jitter budget as seeded timing series on the
    # reference, negated, and the reference path's noise at the detector
    noise_seeds = sorted(COLD_STARTS)
    shifts = {}
    for series_seed in noise_seeds:
        series = noise_file(folder, budget, series_seed, NOISE_SAMPLES, shifts)
    for series_seed in HELD_SEEDS:
        noise_file(folder, budget, series_seed, HELD_CYCLES, shifts)
    reference = budget["figures"]["reference_jitter_ps"]
    common = [f"+noise_ps={reference:.4f}", f"+limit={COLD_LIMIT}"]
    log(f"DCO noise: {NOISE_SAMPLES} samples a reference cycle apart, "
        f"{phase_noise.band_rms(series, 1 / REF_PERIOD) * 1e12:.2f} ps rms free-running "
        f"from 100 kHz to 125 MHz, series seeds {', '.join(map(str, noise_seeds))}, and "
        f"{HELD_CYCLES} samples on seeds {', '.join(map(str, HELD_SEEDS))} for the locked "
        f"runs; reference path {reference:.3f} ps rms at the detector (jitter budget, estimates)")
    first = [f"+shifts={shifts[noise_seeds[0]]}"] + common
    found = run_jobs(image, folder, corner, jobs,
                     [(f"noise_x{ratio}", ["+case=noise", f"+ratio={ratio}",
                                           f"+samples={NOISE_SAMPLES}", "+seed=201"] + first)
                      for ratio in RATIOS])
    sigma, locked, windows = {}, {}, []
    for ratio in RATIOS:
        place, result = found[f"noise_x{ratio}"]
        if result.get("settled") != 1.0:
            log(f"noise_x{ratio}: no settled lock within {COLD_LIMIT} cycles with the noise; "
                f"its time error is taken from the running loop all the same")
        rows = np.array(read_columns(place / "noise.txt",
                                     ["shift_ps", "follow_ps", "pd_error_ps"]))
        if rows.shape[0] != NOISE_SAMPLES:
            raise BenchError(f"noise_x{ratio}: {rows.shape[0]} of {NOISE_SAMPLES} samples")
        output = (rows[:, 1] - rows[:, 0]) * 1e-12
        locked[ratio] = phase_noise.band_rms(output, 1 / REF_PERIOD) * 1e12
        sigma[ratio] = float(np.std(rows[:, 2]))
        log(f"x{ratio} with noise: {locked[ratio]:.3f} ps rms output time error from "
            f"100 kHz to 125 MHz, {sigma[ratio]:.3f} ps rms phase error at the detector")
        if result.get("settled") == 1.0:
            windows.append(locked_windows(place, f"noise_x{ratio}", log))

    # locked runs on their own long series, then cold starts on each short
    # series and jitter transfer on the first, with the same noise
    jobs_list = [held_job(series_seed, shifts[series_seed], common) for series_seed in HELD_SEEDS]
    for ratio in RATIOS:
        for series_seed in noise_seeds:
            for index, (phase, delay) in enumerate(COLD_STARTS[series_seed]):
                relocks = RELOCKS if ratio == RELOCK_RATIO else 0
                jobs_list.append((f"cold_x{ratio}_s{series_seed}_{index}",
                                  ["+case=cold", f"+ratio={ratio}", f"+phase={phase}",
                                   f"+release={delay}",
                                   f"+seed={1 + len(jobs_list) - len(HELD_SEEDS)}",
                                   f"+watch={WATCH_CYCLES}", f"+relocks={relocks}",
                                   f"+shifts={shifts[series_seed]}"] + common))
    for ratio in RATIOS:
        jobs_list.append((f"transfer_x{ratio}",
                          ["+case=transfer", f"+ratio={ratio}",
                           f"+amplitude_ps={sigma[ratio] / 2:.4f}", f"+knee_hz={TONE_KNEE:g}",
                           f"+tone_low={TONE_LOW:g}", f"+tones={TONES}", "+seed=101"] + first))
    done = run_jobs(image, folder, corner, jobs, jobs_list)
    figures.update(cold_figures({tag: found for tag, (_, found) in done.items()
                                 if tag.startswith("cold")}, log))
    figures.update(held_figures({tag: found for tag, (_, found) in done.items()
                                 if tag.startswith("held")}, log))
    windows += [locked_windows(place, tag, log) for tag, (place, found) in sorted(done.items())
                if tag.startswith(("cold", "held")) and found.get("settled") == 1.0]
    if windows:
        worst = lock_windows.worst_figures(windows)
        figures["lock_window_run_max"] = worst["run_max"]
        figures["lock_window_balance_max"] = worst["balance_max"]

    figures["rj_rms_ps"] = max(locked.values())
    figures["detector_noise_ps"] = max(sigma.values())
    unlocked = [ratio for ratio in RATIOS
                if done[f"transfer_x{ratio}"][1].get("settled") != 1.0]
    if unlocked:
        log("no bandwidth: the model did not lock with the noise at "
            + ", ".join(f"x{ratio}" for ratio in unlocked))
        return figures

    worst = None
    widths = {}
    for ratio in RATIOS:
        width, gains, phasors = bandwidth_figure(done[f"transfer_x{ratio}"][0])
        widths[ratio] = width
        log(f"x{ratio} jitter transfer: " + ", ".join(f"{tone / 1e6:g} MHz {gain:.3f}"
                                                      for tone, gain in gains)
            + f"; -3 dB at {width / 1e6:.2f} MHz")

        # the budget's sources through this loop response, and the file for make jitter
        jitter, total, (frequency, oscillator, reference_gain) = loop_jitter(budget, phasors)
        with open(folder / f"transfer_x{ratio}.csv", "w") as handle:
            handle.write("frequency_hz,dco_gain,reference_gain\n")
            handle.writelines(f"{f:.6e},{d:.6f},{r:.6f}\n"
                              for f, d, r in zip(frequency, oscillator, reference_gain))
        log(f"x{ratio} sources through the measured loop response: {total * 1e12:.3f} ps, "
            f"largest {jitter_budget.largest(jitter)} {max(jitter.values()) * 1e12:.3f} ps "
            f"(estimate)")
        if worst is None or total > worst[0]:
            worst = (total, jitter, ratio)

    total, jitter, _ = worst
    figures["bandwidth_mhz"] = max(widths.values()) / 1e6
    figures["bandwidth_low_mhz"] = min(widths.values()) / 1e6
    figures["rj_spectral_ps"] = total * 1e12
    for group in ("bias_ref", "bias_array", "ring", "latch", "reference"):
        figures[f"rj_{group}_ps"] = jitter[group] * 1e12
    return figures


def noise_file(folder, budget, seed, samples, shifts, noise_db=0.0):
    """The DCO's noise as a timing series file of samples, negated, entered in shifts.

    noise_db raises the noise above the budget's.
    """
    series = phase_noise.synthesize(jitter_budget.OFFSETS, sum(budget["sources"].values()),
                                    budget["carrier"], 1 / REF_PERIOD, samples, seed)
    series = series * 10 ** (noise_db / 20)
    shifts[seed] = folder / f"dco_noise_s{seed}.txt"
    shifts[seed].write_text("".join(f"{-value * 1e12:.6f}\n" for value in series))
    return series


def held_job(series_seed, shifts, common):
    """Tag and arguments of a locked run on a noise series, its detector seed from the series'."""
    return (f"held_x{HELD_RATIO}_s{series_seed}",
            ["+case=held", f"+ratio={HELD_RATIO}", f"+held={HELD_CYCLES}",
             f"+seed={400 + series_seed}", f"+shifts={shifts}"] + common)


def held_figures(runs, log, expected=len(HELD_SEEDS)):
    """Falls of the lock pin, low cycles, loss and slips summed over the locked runs.

    runs maps each run's tag to its results. A run that does not settle, or
    that holds fewer cycles than HELD_CYCLES, gives no figure, and so do
    other than expected runs.
    """
    if not runs or len(runs) != expected:
        raise BenchError(f"{len(runs)} locked runs, expected {expected}")
    totals = {"held_cycles": 0, "held_lock_drops": 0, "held_lock_low_cycles": 0,
              "held_loss_cycles": 0, "held_slips": 0}
    for tag, found in sorted(runs.items()):
        if found.get("settled") != 1.0:
            raise BenchError(f"{tag}: no settled lock within {COLD_LIMIT} cycles")
        if found.get("held") != HELD_CYCLES:
            raise BenchError(f"{tag}: {found.get('held')} cycles held, expected {HELD_CYCLES}")
        for key in totals:
            name = "held" if key == "held_cycles" else key[len("held_"):]
            if name not in found:
                raise BenchError(f"{tag}: no {name} after its locked run")
            totals[key] += int(found[name])
        log(f"{tag}: lock {found['lock_time_us']:.3f} us, then over {int(found['held'])} "
            f"cycles the pin fell {int(found['lock_drops'])} times and was low "
            f"{int(found['lock_low_cycles'])} cycles, loss_of_lock high "
            f"{int(found['loss_cycles'])} cycles, {int(found['slips'])} slips")
    return totals


def locked_windows(place, tag, log):
    """Lock-window figures of a run, over the windows judged with lock high."""
    try:
        found = lock_windows.window_figures(lock_windows.read_windows(place / "windows.txt"))
    except ValueError as error:
        raise BenchError(f"{tag}: lock windows: {error}") from None
    log(f"{tag}: {found['windows']} lock windows judged with lock high, longest run "
        f"{found['run_max']}, widest early-late balance {found['balance_max']}, count "
        f"within {found['count_error_max']} of its target")
    return found


def cold_figures(starts, log):
    """Lock and relock figures of the cold starts, each watched after its locks.

    starts maps each run's tag to its results. A start that does not settle
    counts at the bound of COLD_LIMIT cycles, and so does a relock.
    """
    if not starts:
        raise BenchError("no cold start ran")
    bound = COLD_LIMIT * REF_PERIOD * 1e6
    locks, relocks = [], []
    totals = {"lock_drops": 0, "lock_low_cycles": 0, "loss_cycles": 0, "slips": 0}
    for tag, found in sorted(starts.items()):
        if found.get("settled") != 1.0:
            log(f"{tag}: no settled lock within {COLD_LIMIT} cycles, lock time taken as "
                f"{bound:.1f} us")
            locks.append(bound)
            continue
        locks.append(found["lock_time_us"])
        times = [f"lock {found['lock_time_us']:.3f} us"]
        count = 0
        while f"relock_{count + 1}_settled" in found:
            count += 1
            if found[f"relock_{count}_settled"] != 1.0:
                relocks.append(bound)
                times.append(f"relock {count} not settled, taken as {bound:.1f} us")
                break
            key = [name for name in found if name.startswith(f"relock_{count}_x")]
            if len(key) != 1:
                raise BenchError(f"{tag}: relock {count} has no single time")
            relocks.append(found[key[0]])
            times.append(f"relock to {key[0].split('_')[2]} {found[key[0]]:.3f} us")
        settled_locks = 1 + sum(1 for name in found
                                if name.startswith("relock_") and name.endswith("_us"))
        if found.get("watched") != WATCH_CYCLES * settled_locks:
            raise BenchError(f"{tag}: {found.get('watched')} cycles watched after "
                             f"{settled_locks} settled locks, expected {WATCH_CYCLES} each")
        for key in totals:
            if key not in found:
                raise BenchError(f"{tag}: no {key} after its watch")
            totals[key] += int(found[key])
        log(f"{tag}: " + ", ".join(times) + f"; over {int(found['watched'])} cycles after "
            f"lock the pin fell {int(found['lock_drops'])} times and was low "
            f"{int(found['lock_low_cycles'])} cycles, {int(found['slips'])} slips, "
            f"first div edge {found['alignment_ns']:+.3f} ns from a reference edge")
    figures = {"lock_time_us": max(locks), "lock_time_min_us": min(locks),
               "lock_starts": len(locks)}
    figures.update(totals)
    if relocks:
        figures["relock_time_us"] = max(relocks)
        figures["relock_time_min_us"] = min(relocks)
    return figures


def run_jobs(image, folder, corner, jobs, jobs_list):
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        return dict(zip([tag for tag, _ in jobs_list],
                        pool.map(lambda job: model_run(image, folder, job[0], corner, job[1]),
                                 jobs_list)))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
RATIO = {"tt": 14, "ss": 16, "ss_cold": 16, "ff": 12, "ff_hot": 12}

SOURCE = {
    "lock_time_us":          "model, worst of 24 cold starts at 12, 14 and 16 on two noise series",
    "lock_time_min_us":      "model, quickest of the same cold starts",
    "lock_starts":           "model, cold starts run",
    "lock_drops":            "model, falls of the lock pin within 500 cycles of each settled lock and relock",
    "lock_low_cycles":       "model, cycles of the same watches with lock low",
    "loss_cycles":           "model, cycles of the same watches with loss_of_lock high",
    "slips":                 "model, divider slips in the same watches",
    "held_cycles":           "model, reference cycles held locked at 12 after a settled cold start, four noise series",
    "held_lock_drops":       "model, falls of the lock pin over the same locked runs",
    "held_lock_low_cycles":  "model, cycles of the same locked runs with lock low",
    "held_loss_cycles":      "model, cycles of the same locked runs with loss_of_lock high",
    "held_slips":            "model, divider slips in the same locked runs",
    "relock_time_us":        "model, worst MODE write to settled lock, 14 to 16 and 16 to 12",
    "relock_time_min_us":    "model, quickest of the same MODE writes",
    "lock_window_run_max":   "model, longest run of equal decisions in a window judged with lock high, noise runs, locked runs and cold starts",
    "lock_window_balance_max": "model, widest early-late balance of a window judged with lock high, noise runs, locked runs and cold starts",
    "supply_jitter_pp_ps":   "model, output time error with 2 mV at 100 MHz, worst of the 3.0, 3.5 and 4.0 GHz codes",
    "supply_jitter_x12_pp_ps": "model locked at 12 with the 3.0 GHz codes' 100 MHz sensitivity",
    "supply_jitter_x14_pp_ps": "model locked at 14 with the 3.5 GHz codes' 100 MHz sensitivity",
    "supply_jitter_x16_pp_ps": "model locked at 16 with the 4.0 GHz codes' 100 MHz sensitivity",
    "locked_jitter_pp_ps":   "model, output time error without ripple or noise, locked at 14",
    "bandwidth_mhz":         "model, jitter transfer -3 dB, largest of 12, 14 and 16",
    "bandwidth_low_mhz":     "model, jitter transfer -3 dB, smallest of 12, 14 and 16",
    "detector_noise_ps":     "model locked with the jitter budget's noise, rms phase error at the detector, largest ratio",
    "rj_rms_ps":             "model locked with the jitter budget's DCO and reference noise, worst of 12, 14 and 16 (estimate)",
    "rj_spectral_ps":        "jitter budget's sources through the model's measured loop response, worst ratio (estimate)",
    "rj_bias_ref_ps":        "jitter budget, bias_ref through the loop (estimate)",
    "rj_bias_array_ps":      "jitter budget, bias array through the loop (estimate)",
    "rj_ring_ps":            "jitter budget, ring stages through the loop (estimate)",
    "rj_latch_ps":           "jitter budget, cross-coupled pairs through the loop (estimate)",
    "rj_reference_ps":       "jitter budget, reference path through the loop (estimate)",
    "supply_sensitivity_dc": "DCO supply runs, largest of the three frequencies' codes, schematic",
    "supply_sensitivity_100mhz": "DCO ripple runs, largest of the three frequencies' codes, schematic",
    "supply_sensitivity_dc_x12": "DCO supply runs at the 3.0 GHz codes, schematic",
    "supply_sensitivity_dc_x14": "DCO supply runs at the 3.5 GHz codes, schematic",
    "supply_sensitivity_dc_x16": "DCO supply runs at the 4.0 GHz codes, schematic",
    "supply_sensitivity_100mhz_x12": "DCO ripple run at the 3.0 GHz codes, schematic",
    "supply_sensitivity_100mhz_x14": "DCO ripple run at the 3.5 GHz codes, schematic",
    "supply_sensitivity_100mhz_x16": "DCO ripple run at the 4.0 GHz codes, schematic",
    "temperature_coefficient_pct_per_c": "DCO runs 10 C either side at the 3.5 GHz codes, schematic",
    "qec_mv_per_deg":        "quadrature detector on ideal 3.5 GHz clocks, xor_q less xor_qb a degree, schematic",
    "qec_offset_deg":        "quadrature detector run and comparator offset run, schematic",
    "qec_skew_deg":          "quadrature detector run, error that chop does not cancel, schematic",
    "detector_offset_ps":    "detector run, schematic",
    "bias_settle_ns":        "DCO bias step with the settle switches closed, schematic",
    "fit_error_max_pct":     "held-out DCO codes, model against schematic",
    "cpu_minutes":           "every ngspice process of the bench",
    "model_cpu_minutes":     "iverilog and vvp",
}


def fitted_model(rundir, corner, condition, jobs, log, on_chosen=None):
    """Block runs, fit and compiled model in rundir, ready for its model runs.

    spice_cpu is the CPU time of the processes reaped during the block runs,
    which are the block runs' own unless the caller reaps others meanwhile.
    on_chosen goes to block_runs.
    """
    rundir = pathlib.Path(rundir).resolve()
    parts = {}
    start = children_cpu()
    runs = block_runs(rundir, condition, RATIO.get(corner, 14), jobs, log, on_chosen, parts)
    spice_cpu = children_cpu() - start
    fit, checks = fit_runs(rundir, corner, condition, runs, log)
    image = compile_model(rundir / "model")
    return {"runs": runs, "fit": fit, "checks": checks, "image": image,
            "spice_cpu": spice_cpu, "parts": parts}


def log_parts(log, parts, total, alone):
    """CPU minutes by group of runs when every run went alone."""
    if not alone:
        log("CPU not split by run: the jitter budget runs beside the block runs")
        return
    for group, seconds in parts.items():
        log(f"cpu {group:<22} {seconds / 60:6.2f} min")
    log(f"cpu {'other':<22} {(total - sum(parts.values())) / 60:6.2f} min")


def run(args, log=None):
    log = log or (lambda text: print(f"# {text}", flush=True))
    rundir, corner, condition = setup(args.corner, args.dir or ROOT / "build" / "model" / args.corner)
    log(f"corner {corner}, vdd {condition['vdd']} V, {condition['temp']:g} C")

    # Standalone, the jitter budget runs beside the block runs once they have
    # chosen its codes. Under signoff the bench has one core, so every ngspice
    # process runs alone.
    start = children_cpu()
    if os.environ.get("SIGNOFF_DIR"):
        fitted = fitted_model(rundir, corner, condition, 1, log)
        budget = jitter_run(rundir, condition, fitted["runs"]["nominal"][0], 1, log)
    else:
        budgets = []
        with concurrent.futures.ThreadPoolExecutor(1) as beside:
            fitted = fitted_model(rundir, corner, condition, args.jobs, log,
                                  lambda codes: budgets.append(beside.submit(
                                      jitter_run, rundir, condition, codes, args.jobs, log)))
            budget = budgets[0].result()
    spice_cpu = children_cpu() - start
    runs, checks = fitted["runs"], fitted["checks"]
    parts = dict(fitted["parts"])
    parts.update({f"jitter {tag}": seconds for tag, seconds in budget["cpu"].items()})
    log_parts(log, parts, spice_cpu, bool(os.environ.get("SIGNOFF_DIR")))

    start = children_cpu()
    supply = fitted["runs"]["supply"]
    figures = model_runs(fitted["image"], corner, args.jobs, log, budget,
                         {ratio: supply[ratio]["ac"] for ratio in RATIOS})
    model_cpu = children_cpu() - start

    for ratio in RATIOS:
        figures[f"supply_sensitivity_dc_x{ratio}"] = supply[ratio]["dc"]
        figures[f"supply_sensitivity_100mhz_x{ratio}"] = supply[ratio]["ac"]
    figures["supply_sensitivity_dc"] = max((item["dc"] for item in supply.values()), key=abs)
    figures["supply_sensitivity_100mhz"] = max((item["ac"] for item in supply.values()), key=abs)
    figures["qec_mv_per_deg"] = runs["qec"]["mv_per_deg"]
    figures["qec_offset_deg"] = runs["qec"]["offset_deg"]
    figures["qec_skew_deg"] = runs["qec"]["skew_deg"]
    figures["temperature_coefficient_pct_per_c"] = runs["tempco"] * 100
    figures["detector_offset_ps"] = runs["offset_ps"]
    figures["bias_settle_ns"] = runs["bias_settle_ns"]
    figures["fit_error_max_pct"] = max(abs(check[-1]) for check in checks)
    figures["cpu_minutes"] = spice_cpu / 60
    figures["model_cpu_minutes"] = model_cpu / 60
    log(f"{'figure':<34} {'value':>9}  run")
    for key, value in figures.items():
        log(f"{key:<34} {value:>9.4g}  {SOURCE[key]}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes side by side")
    args = parser.parse_args(argv)
    try:
        return run(args)
    except (BenchError, fit_blocks.FitError, RuntimeError, ValueError, OSError) as error:
        print(f"model bench error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

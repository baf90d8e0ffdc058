#!/usr/bin/env python3
# ==============================================================================
# loop.py             Closed-loop bench on transistors
# ==============================================================================
"""Closed-loop bench: the whole Rhoquad loop on transistors at one corner.

Under signoff it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in
$SIGNOFF_DIR; standalone it builds the same files with --corner.
"""
import argparse
import concurrent.futures
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import threading
import time

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "model"))
import loop_deck  # noqa: E402
import model  # noqa: E402
import sim  # noqa: E402
from measure import edges, loop, power, segments, transfer, waves  # noqa: E402

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------
# The whole level on transistors costs 11 to 15 CPU-seconds a nanosecond at a
# 2 ps maximum step (14.6 at tt with the fine lines driven through the latch
# resistance), so 30 reference cycles of the closed loop fit in 22 to 30
# CPU-minutes. A repeat at 1 ps would cost twice that, so where the 2 ps
# run stalls the two substitute runs serve instead: the settling run with the
# oscillator and the dividers as models fitted to transistor trials, and ten
# reference cycles of the whole level on transistors started in lock.
RATIO             = {"tt": 14, "ss": 16, "ss_cold": 16, "ff": 12, "ff_hot": 12}
REF_PERIOD        = loop_deck.REF_PERIOD
HOLD_CYCLES       = 20          # window of the hold error
WHOLE_CYCLES      = 30          # reference cycles of the whole loop on transistors
SETTLE_CYCLES     = 200         # reference cycles of the substitute's settling run
SHORT_CYCLES      = 10          # reference cycles of the substitute's transistor run
PHASE_STEP        = 20e-12      # starting phase error, divider late
SETTLED_WITHIN    = 5e-12       # error bound of the logged settling time
# The warm start always begins with the acquire gains (Kp 4 cells, Ki 2^-2),
# for the length written to the register, which takes no fewer than 8 cycles.
# Tracking then runs at Kp one cell and Ki 2^-3, because Ki 2^-6 needs 64
# decisions to move the integrator one cell. With these the whole loop came
# within 5 ps of zero by cycle 10 at tt.
ACQUIRE           = 8
TRACK_GAIN        = (3, 3)      # kp_sel and ki_shift of the gain register
MODEL_CYCLES      = 30          # reference cycles of the model's step
# Trial layouts: first segment, later segments, window at each segment's end.
# A bias step moves the leg gates, whose filter settles in microseconds, so
# bias codes run one to a transient from the operating point.
LAYOUT            = {"bias":   (5e-9, 2e-9, 1.5e-9),
                     "medium": (5e-9, 2e-9, 1.5e-9),
                     "fine":   (8e-9, 3e-9, 2.5e-9)}
FINE_CODES        = (24, 32, 40)
MEDIUM_COARSE     = (0, 4, 8, 12, 16, 20, 24, 28, 31)
WARMUP            = 9e-9        # level settled before the first loop edge
LEVEL_SETTLE      = 7e-9        # start of the level's frequency window
LEVEL_STOP        = 14e-9
REF_DELAY         = 1e-9
SETTLE_ALIGN      = 8e-9        # the settling run's loop starts on the last edge before
STEP_LADDER       = ((2e-12, None), (1e-12, None), (2e-12, 1e-18), (1e-12, 1e-18))
SETTLE_LADDER     = ((5e-12, 1e-18), (2e-12, 1e-18), (1e-12, None))
LEVELS            = (sim.ROOT / "spice" / "dco.sp", sim.ROOT / "spice" / "rhoquad.sp",
                     HERE / "blocks.sp")
INCLUDE           = re.compile(r"(?m)^\.include\s+(\S+spice/\w+\.sp)\s*$")
TRAN_LINE         = re.compile(r"(?m)^(\.tran \S+ \S+ 0) \S+$")
OPTIONS_LINE      = re.compile(r"(?m)^\.options method=trap.*$")
OP_FAILED         = "Transient op failed"


# ------------------------------------------------------------------------------
# Run folder and ngspice runs
# ------------------------------------------------------------------------------
def setup(args):
    folder = args.dir or sim.ROOT / "build" / "loop" / args.corner
    rundir, name, vdd, temp, header, cells = sim.bench_inputs(args.corner, folder)
    if name not in RATIO:
        raise SystemExit(f"no divide ratio for corner {name!r}")

    # The blocks are read once, so that every run of the bench sees the same
    # circuit even while spice/ is being edited.
    cells = INCLUDE.sub(lambda found: pathlib.Path(found.group(1)).read_text(), cells)
    sim.prepare(rundir, header, cells)
    for level in LEVELS:
        shutil.copy(level, rundir / level.name)
    return rundir, name, vdd, temp


class Stalled(RuntimeError):
    """A run that stalled at the last rung of its step ladder."""


class Runner:
    """ngspice runs at most `jobs` at a time, with their CPU time summed."""

    def __init__(self, rundir, jobs, log):
        self.rundir = pathlib.Path(rundir)
        self.slots = threading.Semaphore(jobs)
        self.lock = threading.Lock()
        self.cpu = 0.0
        self.log = log

    def ngspice(self, deck, folder):
        with self.slots:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, text=True,
                                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
            text = process.stdout.read()
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        seconds = usage.ru_utime + usage.ru_stime
        with self.lock:
            self.cpu += seconds
        (folder / "run.log").write_text(text)
        bad = [found.group(0) for found in sim.FATAL.finditer(text)
               if "warning" not in found.group(0).lower()]
        bad += [found.group(0) for found in sim.VOID.finditer(text)]
        if process.returncode != 0 or bad:
            tail = "\n".join(bad[:5]) or text[-2000:]
            raise RuntimeError(f"ngspice failed in {folder} (exit {process.returncode}):\n{tail}")
        return seconds

    def simulate(self, tag, deck_text, ladder=STEP_LADDER, first=0, logic=None):
        """Run a deck, repeating a stalled run down the step ladder.

        The kit's models stall the step control at some clock edges. A stalled
        run is repeated with a finer maximum step, and last with a tight charge
        tolerance, under which the truncation error sets the step. Returns the
        folder, the rung used and the CPU seconds.
        """
        folder = self.rundir / tag
        folder.mkdir(parents=True, exist_ok=True)
        init = (self.rundir / ".spiceinit").read_text()

        # ngspice forces trtol to 1 beside any XSPICE instance unless xtrtol is set
        if re.search(r"(?m)^A", deck_text):
            init += "set xtrtol=7\n"
        (folder / ".spiceinit").write_text(init)
        for item in ("header.spice", "cells.spice") + tuple(level.name for level in LEVELS):
            shutil.copy(self.rundir / item, folder / item)

        # d_cosim finds its module only in the run folder
        if logic is not None:
            shutil.copy(logic.vvp, folder / logic.vvp.name)

        seconds = 0.0
        solver = "klu"
        rung = first
        while rung < len(ladder):
            max_step, charge = ladder[rung]
            text = TRAN_LINE.sub(lambda found: f"{found.group(1)} {max_step:.3e}", deck_text)
            options = (f".options method=trap {solver} rshunt=1e11".replace("  ", " ")
                       + (f" chgtol={charge:.0e}" if charge else ""))
            text = OPTIONS_LINE.sub(options, text)
            deck = sim.place_deck(text, folder)
            try:
                seconds += self.ngspice(deck, folder)
                return folder, rung, seconds
            except RuntimeError as error:
                if OP_FAILED in str(error) and solver:
                    # KLU met a NaN in the operating point of the whole level at
                    # ff and 0 C, where the default solver converges.
                    shutil.copy(folder / "run.log", folder / f"op_failed{rung}.log")
                    self.log(f"{tag}: operating point failed under KLU, repeated with "
                             "the default solver")
                    solver = ""
                    continue
                if "Timestep too small" not in str(error):
                    raise
                if rung == len(ladder) - 1:
                    raise Stalled(f"{tag}: time step stalled at every rung") from error
                shutil.copy(folder / "run.log", folder / f"stalled{rung}.log")
                self.log(f"{tag}: time step stalled with a {max_step * 1e12:.0f} ps maximum "
                         f"step{f' and chgtol={charge:.0e}' if charge else ''}, repeated")
                rung += 1
        raise RuntimeError(f"{tag}: no rung of the step ladder ran")


# ------------------------------------------------------------------------------
# Oscillator trials and the code search
# ------------------------------------------------------------------------------
def trial_layout(count, first, segment, window):
    """Start times, stop time and measurement windows of a stepped trial."""
    starts = [0.0] + [first + k * segment for k in range(count - 1)]
    stop = first + (count - 1) * segment
    ends = starts[1:] + [stop]
    return starts, stop, [(end - window, end) for end in ends]


def trial_frequencies(runner, vdd, settings, tag, layout, rung=0):
    """Frequency on ring node p1 at vring/2 for each code set, in one transient."""
    starts, stop, windows = trial_layout(len(settings), *layout)
    deck = loop_deck.trial(settings, starts, stop, vdd)
    folder, used, seconds = runner.simulate(tag, deck, first=rung)
    data = waves.read_wrdata(folder / "trial.txt")
    found = segments.window_frequencies(data["time"], data["v(p1)"], data["v(vring)"] / 2,
                                        windows)
    for codes, value in zip(settings, found):
        runner.log(f"trial bias {codes['bias']:2d} medium {codes['medium']:2d} fine "
                   f"{codes['fine']:2d}: {value / 1e9:.5f} GHz ({tag})")
    runner.log(f"{tag}: {stop * 1e9:.0f} ns, {seconds / 60:.2f} CPU-min, "
               f"{ladder_text(STEP_LADDER[used])}")
    return list(found), used


def search_codes(measure, target):
    """Band search: bias with medium fastest, then medium, then a fractional fine code.

    measure(list of (bias, medium, fine), kind) gives the oscillator
    frequencies in Hz. Bias trials run one code to a transient, and medium
    and fine trials step their codes inside one. The result holds the codes
    and the fine step as a fraction of the target.
    """
    # lowest bias code whose fastest band reaches the target
    if measure([(15, 0, 32)], "bias")[0] < target:
        raise RuntimeError("the fastest band is below the target")
    low, high = 0, 15
    while low < high:
        middle = (low + high) // 2
        if measure([(middle, 0, 32)], "bias")[0] >= target:
            high = middle
        else:
            low = middle + 1
    bias = low

    # medium codes, every fourth then those between
    coarse = dict(zip(MEDIUM_COARSE,
                      measure([(bias, code, 32) for code in MEDIUM_COARSE], "medium")))
    above = [code for code in MEDIUM_COARSE if coarse[code] >= target]
    upper = max(above) if above else 0
    lower = min([code for code in MEDIUM_COARSE if code > upper], default=upper)
    between = list(range(upper + 1, lower))
    bands = dict(coarse)
    if between:
        bands.update(zip(between, measure([(bias, code, 32) for code in between], "medium")))
    above = [code for code in sorted(bands) if bands[code] >= target]
    medium = max(above) if above else 0
    if medium + 1 in bands and abs(bands[medium + 1] - target) < abs(bands[medium] - target):
        medium += 1

    # fractional fine code, interpolated between the trials that bracket it
    found = measure([(bias, medium, code) for code in FINE_CODES], "fine")
    if not all(later < earlier for earlier, later in zip(found, found[1:])):
        raise RuntimeError("the fine bank does not slow the oscillator ("
                           + ", ".join(f"{value / 1e9:.5f}" for value in found) + " GHz)")
    pair = 0 if target >= found[1] else 1
    low, high = FINE_CODES[pair], FINE_CODES[pair + 1]
    f_low, f_high = found[pair], found[pair + 1]
    fine = low + (f_low - target) / (f_low - f_high) * (high - low)
    if not 1 <= fine <= 63:
        raise RuntimeError(f"the locked fine code {fine:.2f} lies outside the fine range")
    step = (found[0] - found[-1]) / (FINE_CODES[-1] - FINE_CODES[0]) / target
    return {"bias": bias, "medium": medium, "fine": fine, "step": step}


def find_codes(runner, vdd, ratio, jobs):
    """Locked codes from oscillator trials on transistors."""
    target = ratio / REF_PERIOD
    rungs = []
    count = [0]

    def measure(triples, kind):
        count[0] += 1
        settings = [{"bias": b, "medium": m, "fine": f, "trim": 16} for b, m, f in triples]
        parts = max(1, min(jobs, len(settings) // 4))
        chunks = [settings[k * len(settings) // parts:(k + 1) * len(settings) // parts]
                  for k in range(parts)]
        with concurrent.futures.ThreadPoolExecutor(max_workers=parts) as pool:
            futures = [pool.submit(trial_frequencies, runner, vdd, chunk,
                                   f"trial{count[0]}_{kind}{k}", LAYOUT[kind])
                       for k, chunk in enumerate(chunks)]
            results = [future.result() for future in futures]
        rungs.extend(used for _, used in results)
        return [value for found, _ in results for value in found]

    found = search_codes(measure, target)
    runner.log(f"locked codes from the trials: bias {found['bias']}, medium "
               f"{found['medium']}, fine {found['fine']:.3f} (fine step "
               f"{found['step'] * 100:.4f} % at the target)")
    return found, max(rungs)


# ------------------------------------------------------------------------------
# Whole level with every code held
# ------------------------------------------------------------------------------
def crossings(data, name, vdd, edge="rise"):
    return edges.crossings(data["time"], data[name], vdd / 2, edge)


def level_check(runner, vdd, ratio, found, rung, args):
    """Frequency error of the whole level at the locked codes, loop open.

    The level run is the transistor run's deck with the loop logic held in
    reset, so both start alike and the divider edges it shows place the
    reference of the transistor run.
    """
    target = ratio / REF_PERIOD
    logic = make_logic(args.logic, found, found["fine"], ratio)
    logic.build(runner.rundir / "cosim_level")
    held = logic.reset_code
    codes = {"bias": found["bias"], "medium": found["medium"], "trim": 16}
    deck = loop_deck.closed(codes, ratio, logic, vdd, REF_DELAY, LEVEL_STOP + REF_PERIOD,
                            LEVEL_STOP)
    folder, used, seconds = runner.simulate("level", deck, first=rung, logic=logic)
    data = waves.read_wrdata(folder / "loop.txt")

    # frequency on p1 at vring/2, in two halves to show the settling
    middle = (LEVEL_SETTLE + LEVEL_STOP) / 2
    halves = segments.window_frequencies(data["time"], data["ring"], data["vring"] / 2,
                                         [(LEVEL_SETTLE, middle), (middle, LEVEL_STOP)])
    whole = segments.window_frequencies(data["time"], data["ring"], data["vring"] / 2,
                                        [(LEVEL_SETTLE, LEVEL_STOP)])[0]
    held_error = loop.frequency_error_lsb(whole, target, found["step"])
    error = held_error + (held - found["fine"])
    drift = loop.frequency_error_lsb(halves[1], halves[0], found["step"])
    runner.log(f"level run: fine {held} held, {whole / 1e9:.5f} GHz on p1 from "
               f"{LEVEL_SETTLE * 1e9:.0f} to {LEVEL_STOP * 1e9:.0f} ns ({drift:+.2f} LSB "
               f"between halves), {seconds / 60:.2f} CPU-min, "
               f"{ladder_text(STEP_LADDER[used])}")
    runner.log(f"preset error at fine {found['fine']:.3f}: {error:+.2f} LSB (level run)")

    # reference placed so that the divider lags it by PHASE_STEP at the loop start
    div = crossings(data, "div", vdd)
    ref = crossings(data, "v(ref_clk)", vdd)
    div = div[div > WARMUP]
    if div.size == 0 or ref.size == 0:
        raise RuntimeError("the level run shows no divider edge after the warm-up")
    first = div[0] - PHASE_STEP
    shift = (first - ref[-1]) % REF_PERIOD
    return {"error": error, "held": held, "frequency": whole, "used": used,
            "delay": REF_DELAY + shift, "first_edge": first}


def ladder_text(rung):
    max_step, charge = rung
    return f"{max_step * 1e12:.0f} ps maximum step" + (f", chgtol={charge:.0e}" if charge else "")


# ------------------------------------------------------------------------------
# Runs and their measurements
# ------------------------------------------------------------------------------
def loop_errors(data, vdd, div_name, after, cycles):
    """Phase errors and decisions of `cycles` reference edges after `after`."""
    ref = crossings(data, "v(ref_clk)", vdd)
    ref = ref[ref > after][:cycles]
    if ref.size < cycles:
        raise RuntimeError(f"only {ref.size} of {cycles} reference edges were simulated")
    errors = loop.phase_errors(ref, crossings(data, div_name, vdd), REF_PERIOD)
    if errors.size != cycles:
        raise RuntimeError(f"only {errors.size} of {cycles} reference cycles were paired")
    falls = crossings(data, "v(ref_clk)", vdd, "fall")
    capture = np.array([falls[falls > edge][0] for edge in ref])
    decided = loop.decisions(capture, data["time"], data["v(pd_early)"], vdd)
    return ref, errors, decided


def settling_run(runner, vdd, ratio, found, fit, args, log):
    """The substitute's settling run, oscillator and dividers as fitted models."""
    logic = make_logic(args.logic, found, fit["fine"], ratio)
    logic.build(runner.rundir / "cosim_settle")

    # reference edges at the detector, from a short run
    deck = loop_deck.settling(fit, ratio, logic, vdd, REF_DELAY, 0.0, SETTLE_ALIGN + REF_PERIOD,
                              SETTLE_ALIGN)
    folder, _, _ = runner.simulate("settle_align", deck, SETTLE_LADDER, logic=logic)
    ref = crossings(waves.read_wrdata(folder / "settle.txt"), "v(ref_clk)", vdd)
    first = ref[-1]
    t0 = first + PHASE_STEP

    stop = first + (SETTLE_CYCLES + 2) * REF_PERIOD
    deck = loop_deck.settling(fit, ratio, logic, vdd, REF_DELAY, t0, first, stop)
    folder, _, seconds = runner.simulate("settle", deck, SETTLE_LADDER, logic=logic)
    locked = check_handover(folder / "settle.txt", logic, first, vdd)
    if locked is not None:
        log(f"settling run: lock flag raised {locked:.0f} cycles after the warm start")
    data = waves.read_wrdata(folder / "settle.txt")
    ref, errors, decided = loop_errors(data, vdd, "v(div)", first - REF_PERIOD / 4,
                                       SETTLE_CYCLES)
    log(f"settling run: {SETTLE_CYCLES} cycles, {seconds / 60:.2f} CPU-min, first error "
        f"{errors[0] * 1e12:.2f} ps, last {HOLD_CYCLES} within "
        f"{loop.hold_error(errors, HOLD_CYCLES) * 1e12:.2f} ps")
    np.savetxt(runner.rundir / "settle_errors.txt", np.column_stack([ref, errors, decided]),
               header="t_ref_s error_s pd_early (settling run)")
    return errors


def check_handover(table, logic, first, vdd):
    """The logic takes over the codes on the first loop edge and holds the divider running."""
    if not logic.monitors:
        return
    data = waves.read_wrdata(table)
    taken = crossings(data, "v(handover)", vdd)
    if taken.size != 1 or abs(taken[0] - first) > 0.1e-9:
        raise RuntimeError(f"the logic took over the codes at {taken * 1e9} ns, "
                           f"not on the first loop edge at {first * 1e9:.3f} ns")
    after = data["time"] > taken[0]
    if np.any(data["v(restart_out)"][after] > vdd / 2):
        raise RuntimeError("the warm start restarted the divider")
    if np.any(data["v(loss)"] > vdd / 2):
        raise RuntimeError("the logic reported a loss of lock")
    locked = crossings(data, "v(lock)", vdd)
    return (locked[0] - first) / REF_PERIOD if locked.size else None


def make_logic(kind, found, preset, ratio):
    codes = {"bias": found["bias"], "medium": found["medium"], "trim": 16}
    held = min(64, max(0, round(found["fine"])))
    if kind == "ctrl":
        return loop_deck.CtrlLogic(held, preset, ACQUIRE, ratio, codes, TRACK_GAIN)
    return loop_deck.CoreLogic(held, preset, ACQUIRE, ratio, gains_track=TRACK_GAIN)


def transistor_run(runner, vdd, ratio, found, level, args, log, cycles, ladder, tag):
    """The whole loop on transistors from the warm start, for `cycles` reference cycles."""
    preset = found["fine"] + level["error"]
    logic = make_logic(args.logic, found, preset, ratio)
    logic.build(runner.rundir / f"cosim_{tag}")
    codes = {"bias": found["bias"], "medium": found["medium"], "trim": 16}
    first = level["first_edge"]
    release = first - REF_PERIOD / 4
    stop = first + (cycles - 0.4) * REF_PERIOD
    log(f"{tag} run: {cycles} cycles, preset fine {preset:.3f}, reference moved to "
        f"{level['delay'] * 1e12:.1f} ps, first loop edge at {first * 1e9:.3f} ns")

    deck = loop_deck.closed(codes, ratio, logic, vdd, level["delay"], first, stop)
    folder, used, seconds = runner.simulate(tag, deck, ladder, logic=logic)
    locked = check_handover(folder / "loop.txt", logic, first, vdd)
    if locked is not None:
        log(f"{tag} run: lock flag raised {locked:.0f} cycles after the warm start")
    data = waves.read_wrdata(folder / "loop.txt")
    ref, errors, decided = loop_errors(data, vdd, "div", release, cycles)
    div = crossings(data, "div", vdd)
    div = div[(div > ref[0] - REF_PERIOD / 2) & (div < ref[-1] + REF_PERIOD / 2)]
    window = ref[-min(cycles, HOLD_CYCLES):]
    figures = {
        "count_errors": loop.count_errors(div, crossings(data, "v(dclk)", vdd), ratio),
        "sign_errors": loop.sign_errors(errors, decided),
        "early_decisions": int(np.count_nonzero(decided == 1)),
        "late_decisions": int(np.count_nonzero(decided == 0)),
        "power_mw": power.average_power(data["time"], data["i(vdd)"], vdd,
                                        window[0], window[-1]) * 1e3,
    }
    log(f"{tag} run: {seconds / 60:.2f} CPU-min, {ladder_text(ladder[used])}, errors "
        + " ".join(f"{value * 1e12:.1f}" for value in errors) + " ps, decisions "
        + "".join(str(value) for value in decided) + " (1 early)")
    settled = loop.settling_cycles(errors, SETTLED_WITHIN)
    log(f"{tag} run: within {SETTLED_WITHIN * 1e12:.0f} ps from cycle {settled} on")
    np.savetxt(runner.rundir / f"{tag}_errors.txt", np.column_stack([ref, errors, decided]),
               header=f"t_ref_s error_s pd_early ({tag} run)")
    if not PHASE_STEP / 4 <= errors[0] <= 2 * PHASE_STEP:
        raise RuntimeError(f"the {tag} run started {errors[0] * 1e12:.1f} ps from the "
                           f"reference, not near the {PHASE_STEP * 1e12:.0f} ps placed")
    return figures, errors, seconds


# ------------------------------------------------------------------------------
# Model against transistors
# ------------------------------------------------------------------------------
def fit_model(rundir, name, vdd, temp, jobs, log):
    """The model bench's block runs, fit and compiled model, in their own folder."""
    folder = rundir / "model_blocks"
    folder.mkdir(parents=True, exist_ok=True)
    for item in (".spiceinit", "header.spice", "cells.spice"):
        shutil.copy(rundir / item, folder / item)
    condition = model.corner_condition(name, vdd, temp)
    return model.fitted_model(folder, name, condition, jobs,
                              lambda text: log(f"model blocks: {text}"))


def model_step(fitted, rundir, name, ratio, found, level, errors, run_name, log):
    """Correction times of the model's step and of the transistor run, in reference cycles."""
    preset = found["fine"] + level["error"]
    held = min(64, max(0, round(found["fine"])))

    # Matched to the transistor run: its band codes, its held fine code until
    # the first loop edge, its fine preset, its acquire count and tracking
    # gains, and its first phase error. Its preset is the trials' code
    # corrected by the level run's measured error, so the frequency error left
    # at the preset is that error less the correction, zero in the trials' step.
    residual = level["error"] - (preset - found["fine"])
    arguments = ["+case=step", f"+ratio={ratio}", f"+bias={found['bias']}",
                 f"+medium={found['medium']}", f"+fine={preset:.4f}", f"+held={held}",
                 f"+error_lsb={residual:.4f}", f"+step_ps={errors[0] * 1e12:.4f}",
                 f"+acquire={ACQUIRE}", f"+kp_sel={TRACK_GAIN[0]}", f"+ki_sel={TRACK_GAIN[1]}",
                 f"+cycles={MODEL_CYCLES}", f"+limit={model.COLD_LIMIT}"]
    _, result = model.model_run(fitted["image"], fitted["image"].parent, "step", name, arguments)
    if result.get("settled") != 1.0:
        raise RuntimeError("the model did not lock before its step")
    lags = [result.get(f"lag_{k}") for k in range(MODEL_CYCLES)]
    if any(value is None for value in lags):
        raise RuntimeError(f"the model's step left out {lags.count(None)} of its "
                           f"{MODEL_CYCLES} lags")
    log("model step: errors " + " ".join(f"{value:.1f}" for value in lags) + " ps "
        f"(model fitted to the block runs at {name})")
    np.savetxt(rundir / "model_errors.txt",
               np.column_stack([np.arange(MODEL_CYCLES) * REF_PERIOD, np.array(lags) * 1e-12]),
               header="t_s error_s (model step, from its first loop edge)")

    times = transfer.correction_times(lags, errors * 1e12)
    for label, cycles, source in (("model", times[0], "model step"),
                                  ("transistors", times[1], run_name)):
        log(f"correction time, {label}: {cycles:.3f} reference cycles, "
            f"{cycles * REF_PERIOD * 1e9:.2f} ns ({source})")
    return times


WHOLE = "whole-loop run, 30 cycles of the whole level and RTL, schematic"
SHORT = "ten-cycle transistor run, whole level and RTL, schematic"
WHOLE_POWER = "whole-loop run, analog supply over its last 20 cycles, schematic"
SHORT_POWER = "ten-cycle transistor run, analog supply, schematic"
SOURCES = {
    "whole": {
        "hold_error_ps":    WHOLE,
        "count_errors":     WHOLE,
        "sign_errors":      WHOLE,
        "early_decisions":  WHOLE,
        "late_decisions":   WHOLE,
        "power_mw":         WHOLE_POWER,
        "settle_mismatch_pct": "model step against the whole-loop run, zero crossings, "
                               "model and schematic",
    },
    "substitute": {
        "hold_error_ps":    "settling run, oscillator and dividers fitted to trials, model",
        "count_errors":     SHORT,
        "sign_errors":      SHORT,
        "early_decisions":  SHORT,
        "late_decisions":   SHORT,
        "power_mw":         SHORT_POWER,
        "settle_mismatch_pct": "model step against the ten-cycle transistor run, zero "
                               "crossings, model and schematic",
    },
}
COMMON = {
    "preset_error_lsb": "level run, whole level with codes held, schematic",
    "cpu_minutes":      "every ngspice process of the bench with its Icarus runs",
}


def whole_run(runner, vdd, ratio, found, level, args, log):
    """Figures and errors of the whole loop for WHOLE_CYCLES at a 2 ps step, or None."""
    if STEP_LADDER[level["used"]] != STEP_LADDER[0]:
        log(f"whole-loop run skipped: the level run needed the "
            f"{ladder_text(STEP_LADDER[level['used']])}, and a whole-loop run sharing it "
            "would exceed 30 CPU-minutes")
        return None
    try:
        figures, errors, _ = transistor_run(runner, vdd, ratio, found, level, args, log,
                                            WHOLE_CYCLES, STEP_LADDER[:1], "whole")
    except Stalled as error:
        log(f"whole-loop run stalled at the {ladder_text(STEP_LADDER[0])} ({error}); a "
            "repeat at 1 ps would exceed 30 CPU-minutes, so the substitute serves")
        return None
    return dict({"hold_error_ps": loop.hold_error(errors, HOLD_CYCLES) * 1e12}, **figures), errors


def substitute(runner, vdd, ratio, found, level, args, log):
    """Figures of the two-run substitute, and the errors of its ten cycles on transistors."""
    fit = {"fine": found["fine"] + level["error"], "step": found["step"]}
    ladder = STEP_LADDER[level["used"]:]
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        settling = pool.submit(settling_run, runner, vdd, ratio, found, fit, args, log)
        transistor = pool.submit(transistor_run, runner, vdd, ratio, found, level, args, log,
                                 SHORT_CYCLES, ladder, "transistor")
        errors = settling.result()
        figures = {"hold_error_ps": loop.hold_error(errors, HOLD_CYCLES) * 1e12}
        found, errors, _ = transistor.result()
        figures.update(found)
    return figures, errors


def run(args):
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    rundir, name, vdd, temp = setup(args)
    ratio = RATIO[name]
    wall = time.time()

    def log(text):
        print(f"# {text}", flush=True)

    runner = Runner(rundir, args.jobs, log)
    log(f"corner {name}, divide by {ratio}, vdd {vdd} V")
    found, rung = find_codes(runner, vdd, ratio, args.jobs)
    level = level_check(runner, vdd, ratio, found, rung, args)

    # The model's block runs go beside the whole-loop run, one ngspice process
    # fewer than the bench may run, and end before the substitute starts.
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        fitting = pool.submit(fit_model, rundir, name, vdd, temp, max(1, args.jobs - 1), log)
        whole = None if args.substitute else whole_run(runner, vdd, ratio, found, level, args,
                                                       log)
        fitted = fitting.result()
    mode = "whole" if whole is not None else "substitute"
    if whole is None:
        figures, errors = substitute(runner, vdd, ratio, found, level, args, log)
    else:
        figures, errors = whole
    run_name = {"whole": "whole-loop run", "substitute": "ten-cycle transistor run"}[mode]
    model_time, transistor_time = model_step(fitted, rundir, name, ratio, found, level,
                                             errors, run_name, log)
    figures["settle_mismatch_pct"] = transfer.mismatch_pct(model_time, transistor_time)
    figures["preset_error_lsb"] = abs(level["error"])
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_minutes"] = (used.ru_utime + used.ru_stime
                              - start.ru_utime - start.ru_stime) / 60
    log(f"CPU: {runner.cpu / 60:.2f} min in the loop's own ngspice runs, "
        f"{fitted['spice_cpu'] / 60:.2f} min reaped during the model's block runs")
    sources = dict(SOURCES[mode], **COMMON)

    if args.plot and not os.environ.get("SIGNOFF_DIR"):
        if mode == "whole":
            runs = [(rundir / "whole_errors.txt", "whole loop on transistors, schematic")]
        else:
            runs = [(rundir / "settle_errors.txt",
                     "settling run, oscillator and dividers modelled"),
                    (rundir / "transistor_errors.txt", "ten-cycle run on transistors, schematic")]
        runs.append((rundir / "model_errors.txt", "model step, same start"))
        loop_deck.plot(runs, args.plot, name, ratio, HOLD_CYCLES)
    log(f"wall time {(time.time() - wall) / 60:.1f} min")
    log(f"{'figure':<19} {'value':>10}  run")
    for key, value in figures.items():
        log(f"{key:<19} {value:>10.4g}  {sources[key]}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir")
    parser.add_argument("--plot")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--logic", choices=("ctrl", "core"), default="ctrl")
    parser.add_argument("--substitute", action="store_true",
                        help="run the two-run substitute instead of the whole loop")
    return run(parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())

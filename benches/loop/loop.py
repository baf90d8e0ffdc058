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
sys.path.insert(0, str(HERE.parent / "tuning"))
sys.path.insert(0, str(HERE.parent.parent / "model"))
import deck as dco_deck  # noqa: E402
import fit_blocks  # noqa: E402
import loop_deck  # noqa: E402
import model  # noqa: E402
import sim  # noqa: E402
from measure import edges, loop, phase_noise, power, segments, transfer, waves  # noqa: E402

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------
RATIO             = {"tt": 14, "ss": 16, "ss_cold": 16, "ff": 12, "ff_hot": 12}
REF_PERIOD        = loop_deck.REF_PERIOD
HOLD_CYCLES       = 20          # window of the hold error, after the zero crossing
SETTLE_CYCLES     = 64          # most cycles of the substitute's settling run
SHORT_CYCLES      = 44          # most cycles of the substitute's transistor run
SHORT_HOLD        = 4           # its cycles after the logic's decision first changes
PHASE_STEP        = 10e-12      # placed phase error, divider late
SETTLED_WITHIN    = 5e-12       # error bound of the logged settling time

# Both the acquire and the tracking step run at the gain register's reset
# tracking gains (Kp 1/4 LSB, Ki 2^-6), the loop whose bandwidth the model
# rows judge. A noise-free cycle model of that loop crosses zero 21.5 to 21.9
# cycles after a 10 ps step at the fine steps of the tt and ss_cold runs, and
# the transistor step runs crossed at 25.5 and 26.4 (schematic), so a
# whole-loop run needs 43 cycles or more, about 30 CPU-minutes. It ends
# HOLD_CYCLES + 1 cycles after the logic's decision first changes, which
# leaves the hold window whole even when the measured crossing falls one
# cycle after that change.
ACQUIRE           = 8           # cycles, the register's shortest
GAIN              = (1, 6)      # kp_sel and ki_shift, acquire and track
SETTLE            = 1           # bias-settle step in ref_clk cycles, the register's minimum
WHOLE_MAX         = 64          # cycles, if the logic's decision never changes
# The whole-loop run's budget of 25 CPU-minutes, as reference cycles: the
# closed deck cost 10.1 CPU-seconds a nanosecond at tt at 3 ps, so 148 ns,
# 34 cycles after a 9 ns warm-up. A count keeps the choice of run from
# following the speed of the machine.
WHOLE_CYCLES      = 34
MODEL_EXTRA       = 4           # model cycles beyond the transistor run
KP                = {0: 0.125, 1: 0.25, 2: 0.5, 3: 1.0, 4: 4.0}

# Power at tt is also taken on the whole level held at the 4.0 GHz codes,
# over one reference period once the buffers' coupling has settled. In the
# power run at tt (schematic) every 4 ns window from 2 to 10 ns read 10.397
# to 10.400 mW, so the run ends at 6 ns.
POWER_CORNER      = "tt"
POWER_RATIO       = 16
POWER_STOP        = 6e-9

# Trial layouts: first segment, later segments, window at each segment's end.
# A bias step moves the leg gates, whose filter settles in microseconds, so
# bias codes run one to a transient from the operating point.
LAYOUT            = {"bias":   (5e-9, 2e-9, 1.5e-9),
                     "medium": (5e-9, 2e-9, 1.5e-9),
                     "fine":   (8e-9, 3e-9, 2.5e-9)}
FINE_CODES        = (24, 32, 40)
MEDIUM_COARSE     = (0, 8, 16, 24, 31)
WARMUP            = 9e-9        # level settled before the first loop edge
LEVEL_SETTLE      = 6e-9        # start of the level's drift check
LEVEL_STOP        = 13e-9       # one div edge after the warm-up at every ratio
LEVEL_WINDOW      = 2e-9        # frequency window at the level run's end
REF_DELAY         = 1e-9
SETTLE_ALIGN      = 8e-9        # the settling run's loop starts on the last edge before
# 30 ns of the closed deck at tt (schematic, 2 of 4 such runs side by side)
# cost 13.7 CPU-seconds a nanosecond at a 2 ps maximum step and 10.1 at 3 ps,
# and stalled within 6 ns at 4 and 5 ps. Trials, level and whole-loop runs
# share the first rung, since the step moves the ring's frequency.
STEP_LADDER       = ((3e-12, None), (2e-12, None), (1e-12, None), (2e-12, 1e-18),
                     (1e-12, 1e-18))
SETTLE_LADDER     = ((5e-12, 1e-18), (2e-12, 1e-18), (1e-12, None))
# The settling run stalled late at 5 ps at tt and ff (171 and 183 ns in), so
# it starts on the next rung there.
SETTLE_LATE_STALL = ("tt", "ff")
LEVELS            = (sim.ROOT / "spice" / "dco.sp", sim.ROOT / "spice" / "rhoquad.sp",
                     HERE / "blocks.sp")
INCLUDE           = re.compile(r"(?m)^\.include\s+(\S+spice/\w+\.sp)\s*$")
TRAN_LINE         = re.compile(r"(?m)^(\.tran \S+ \S+ 0) \S+$")
OPTIONS_LINE      = re.compile(r"(?m)^\.options method=trap.*$")
OP_FAILED         = "Transient op failed"
CONTROL           = re.compile(r"(?s)^\.control\n.*?^\.endc$", re.MULTILINE)
OP_SHUNT          = 1e10        # shunt of the operating point that guides KLU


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
    """ngspice runs at most `jobs` at a time, with their CPU time summed by part."""

    def __init__(self, rundir, jobs, log, corner):
        self.rundir = pathlib.Path(rundir)
        self.steps = dco_deck.corner_rungs(corner, STEP_LADDER)
        self.settles = SETTLE_LADDER[1:] if corner in SETTLE_LATE_STALL else SETTLE_LADDER
        self.slots = threading.Semaphore(jobs)
        self.lock = threading.Lock()
        self.cpu = 0.0
        self.parts = {}
        self.log = log

    def ngspice(self, deck, folder, part):
        with self.slots:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, text=True,
                                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
            text = process.stdout.read()
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        seconds = usage.ru_utime + usage.ru_stime
        with self.lock:
            self.cpu += seconds
            self.parts[part] = self.parts.get(part, 0.0) + seconds
        (folder / "run.log").write_text(text)
        # A run that a stop condition ended says so, and that is no failure.
        halted = "condition met: stop" in text
        bad = [found.group(0) for found in sim.FATAL.finditer(text)
               if "warning" not in found.group(0).lower()
               and not (halted and "simulation interrupted" in found.group(0).lower())]
        bad += [found.group(0) for found in sim.VOID.finditer(text)]
        if process.returncode != 0 or bad:
            tail = "\n".join(bad[:5]) or text[-2000:]
            raise RuntimeError(f"ngspice failed in {folder} (exit {process.returncode}):\n{tail}")
        return seconds

    def nodesets(self, text, place, part):
        """Nodesets of every circuit node from the deck's operating point at OP_SHUNT.

        The operating point runs in the deck's own folder, which holds all
        that the deck needs. Internal nodes of the devices, named with '#',
        are left to the solver.
        """
        text = OPTIONS_LINE.sub(f".options method=trap klu rshunt={OP_SHUNT:.0e}", text)
        text = CONTROL.sub(".control\nset filetype=ascii\nop\nwrite op.raw\n.endc", text)
        self.ngspice(sim.place_deck(text, place, "nodesets.sp"), place, part)
        vectors = phase_noise.read_raw(place / "op.raw")
        lines = [f".nodeset {name}={values[0]:.9g}\n" for name, values in vectors.items()
                 if name.startswith("v(") and "#" not in name]
        if not lines:
            raise RuntimeError(f"{place / 'op.raw'}: no node voltages")
        return "".join(lines)

    def simulate(self, tag, deck_text, ladder=None, first=0, logic=None, part=None,
                 resume=None):
        """Run a deck, repeating a stalled run down the step ladder.

        The kit's models stall the step control at some clock edges. A stalled
        run is repeated with a finer maximum step, and last with a tight charge
        tolerance, under which the truncation error sets the step. Returns the
        folder, the rung used and the CPU seconds.

        resume is (starts, remake, table) for a deck of segments, as in
        deck.run: a run that stalls after a later segment has begun goes on
        from the start of the segment it stalled in. Decks with co-simulated
        logic are always repeated whole, because the node voltages do not hold
        the logic's state.
        """
        ladder = self.steps if ladder is None else ladder
        folder = self.rundir / tag
        init = (self.rundir / ".spiceinit").read_text()

        # ngspice forces trtol to 1 beside any XSPICE instance unless xtrtol is set
        if re.search(r"(?m)^A", deck_text):
            init += "set xtrtol=7\n"

        def prepare(place):
            place.mkdir(parents=True, exist_ok=True)
            (place / ".spiceinit").write_text(init)
            for item in ("header.spice", "cells.spice") + tuple(level.name for level in LEVELS):
                shutil.copy(self.rundir / item, place / item)

            # d_cosim finds its module only in the run folder
            if logic is not None:
                shutil.copy(logic.vvp, place / logic.vvp.name)

        prepare(folder)
        if logic is not None:
            resume = None
        seconds = 0.0
        solver = "klu"
        guided = ""
        rung = first
        place, origin, pieces = folder, 0.0, []
        while rung < len(ladder):
            max_step, charge = ladder[rung]
            text = TRAN_LINE.sub(lambda found: f"{found.group(1)} {max_step:.3e}", deck_text)
            options = (f".options method=trap {solver} rshunt=1e11".replace("  ", " ")
                       + (f" chgtol={charge:.0e}" if charge else ""))
            text = OPTIONS_LINE.sub(options, text)
            deck = sim.place_deck(text, place)
            (place / "state.raw").unlink(missing_ok=True)
            try:
                seconds += self.ngspice(deck, place, part or tag)
                if pieces:
                    pieces.append((place / resume[2], origin, None))
                    dco_deck.join_tables(pieces, folder / resume[2])
                return folder, rung, seconds
            except RuntimeError as error:
                if OP_FAILED in str(error) and solver and not guided:
                    # KLU fails the operating point of the whole level at
                    # ss_cold and at ff at 0 C, with singular internal nodes
                    # during gmin stepping, where the default solver converges
                    # at twice the CPU of KLU a nanosecond. A shunt of 1e10 on
                    # every node lets KLU converge, and that operating point,
                    # given as nodesets, guides KLU to the deck's own.
                    shutil.copy(place / "run.log", folder / f"op_failed{rung}.log")
                    try:
                        guided = self.nodesets(text, place, part or tag)
                    except (RuntimeError, ValueError) as failed:
                        self.log(f"{tag}: operating point failed under KLU, and at a "
                                 f"{OP_SHUNT:.0e} shunt too ({str(failed)[:200]}); "
                                 "repeated with the default solver")
                        solver = ""
                        continue
                    deck_text = OPTIONS_LINE.sub(lambda found: guided + found.group(0),
                                                 deck_text, count=1)
                    self.log(f"{tag}: operating point failed under KLU, repeated with "
                             f"nodesets from a KLU operating point at a {OP_SHUNT:.0e} shunt")
                    continue
                if OP_FAILED in str(error) and solver:
                    shutil.copy(place / "run.log", folder / f"op_failed{rung}.log")
                    self.log(f"{tag}: operating point failed under KLU with nodesets, "
                             "repeated with the default solver")
                    solver = ""
                    continue
                if "Timestep too small" not in str(error):
                    raise
                if rung == len(ladder) - 1:
                    raise Stalled(f"{tag}: time step stalled at every rung") from error
                log = (place / "run.log").read_text()
                (folder / f"stalled{rung}.log").write_text(log)
                found = dco_deck.STALL.search(log)
                at = origin + float(found.group(1)) if found else None
                going = dco_deck.resume_point(resume, at, origin, place)
                stalled = (f"{tag}: time step stalled"
                           + (f" at {at * 1e9:.2f} ns" if found else "")
                           + f" with a {max_step * 1e12:.0f} ps maximum step"
                           + (f" and chgtol={charge:.0e}" if charge else ""))
                rung += 1
                if going is None:
                    self.log(f"{stalled}, repeated")
                    continue

                # go on from the start of the segment that stalled
                index, moment, state = going
                self.log(f"{stalled}, resumed from {moment * 1e9:.2f} ns (segment {index})")
                kept = place / f"{resume[2]}.piece{rung - 1}"
                (place / resume[2]).replace(kept)
                pieces.append((kept, origin, moment))
                place = folder / f"resume{rung}"
                prepare(place)
                deck_text, origin = resume[1](index, moment, state), moment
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

    def remake(index, moment, state):
        later = [start - moment for start in starts[index + 1:]]
        return loop_deck.trial(settings[index:], [0.0] + later, stop - moment, vdd, state)

    folder, used, seconds = runner.simulate(tag, deck, first=rung, part="trials",
                                            resume=(starts, remake, "trial.txt"))
    data = waves.read_wrdata(folder / "trial.txt")
    found = segments.window_frequencies(data["time"], data["v(p1)"], data["v(vring)"] / 2,
                                        windows)
    for codes, value in zip(settings, found):
        runner.log(f"trial bias {codes['bias']:2d} medium {codes['medium']:2d} fine "
                   f"{codes['fine']:2d}: {value / 1e9:.5f} GHz ({tag})")
    runner.log(f"{tag}: {stop * 1e9:.0f} ns, {seconds / 60:.2f} CPU-min, "
               f"{ladder_text(runner.steps[used])}")
    return list(found), used


def search_bias(measure, target):
    """Lowest bias code whose fastest band reaches the target."""
    low, high = 0, 15
    while low < high:
        middle = (low + high) // 2
        if measure([(middle, 0, 32)], "bias")[0] >= target:
            high = middle
        else:
            low = middle + 1

    # bias 15 is tried only when no slower code reaches the target
    if low == 15 and measure([(15, 0, 32)], "bias")[0] < target:
        raise RuntimeError(f"the fastest band is below the target ({target / 1e9:.2f} GHz)")
    return low


def pick_medium(bands, target):
    """Slowest band at or above the target, or the next slower one where that is nearer."""
    above = [code for code in sorted(bands) if bands[code] >= target]
    medium = max(above) if above else 0
    if medium + 1 in bands and abs(bands[medium + 1] - target) < abs(bands[medium] - target):
        medium += 1
    return medium


def medium_candidates(bands, target):
    """Medium codes still to try, or none once the target's band and the next are known.

    The period grows nearly in proportion to the medium code between two
    tried codes, so the codes either side of the interpolated one are tried.
    """
    above = [code for code in sorted(bands) if bands[code] >= target]
    upper = max(above) if above else min(bands)
    slower = [code for code in bands if code > upper]
    if not slower or min(slower) == upper + 1:
        return []
    lower = min(slower)
    share = ((1 / target - 1 / bands[upper]) / (1 / bands[lower] - 1 / bands[upper])
             if above else 0.0)
    middle = upper + int(np.floor(share * (lower - upper)))
    found = [code for code in (middle - 1, middle, middle + 1)
             if upper < code < lower and code not in bands]
    return found or list(range(upper + 1, lower))


def search_codes(measure, target):
    """Band search: bias with medium fastest, then medium, then a fractional fine code.

    measure(list of (bias, medium, fine), kind) gives the oscillator
    frequencies in Hz. Bias trials run one code to a transient, and medium
    and fine trials step their codes inside one. The result holds the codes,
    the medium bands tried and the fine step as a fraction of the target.
    """
    bias = search_bias(measure, target)

    # medium codes, every eighth then those beside the interpolated code
    bands = dict(zip(MEDIUM_COARSE,
                     measure([(bias, code, 32) for code in MEDIUM_COARSE], "medium")))
    while True:
        codes = medium_candidates(bands, target)
        if not codes:
            break
        bands.update(zip(codes, measure([(bias, code, 32) for code in codes], "medium")))
    medium = pick_medium(bands, target)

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
    return {"bias": bias, "medium": medium, "fine": fine, "step": step, "bands": bands}


def find_codes(runner, vdd, ratio, jobs):
    """Locked codes from oscillator trials on transistors."""
    target = ratio / REF_PERIOD
    rungs = []
    count = [0]

    known = {}

    def measure(triples, kind):
        # a bias trial runs alone from the operating point, so its result is reused
        if kind == "bias" and all(triple in known for triple in triples):
            return [known[triple] for triple in triples]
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
        # Bias trials only compare with the target, so a finer step there leaves
        # the level run at the first rung.
        if kind != "bias":
            rungs.extend(used for _, used in results)
        values = [value for found, _ in results for value in found]
        if kind == "bias":
            known.update(zip(triples, values))
        return values

    found = search_codes(measure, target)
    runner.log(f"locked codes from the trials: bias {found['bias']}, medium "
               f"{found['medium']}, fine {found['fine']:.3f} (fine step "
               f"{found['step'] * 100:.4f} % at the target)")
    return found, max(rungs), measure


# ------------------------------------------------------------------------------
# Whole level with every code held
# ------------------------------------------------------------------------------
def crossings(data, name, vdd, edge="rise"):
    return edges.crossings(data["time"], data[name], vdd / 2, edge)


def level_figures(data, vdd, ratio, found, held, stop, log, source):
    """Frequency error of the level over the window ending at `stop`, codes held.

    In the level run at tt (schematic) the ring slowed by 0.8 of a fine step
    from 2 to 10 ns and then held within 0.01 of a step, so the error is taken
    at the window's end, nearest the loop's start.
    """
    target = ratio / REF_PERIOD
    middle = (LEVEL_SETTLE + stop) / 2
    halves = segments.window_frequencies(data["time"], data["ring"], data["vring"] / 2,
                                         [(LEVEL_SETTLE, middle), (middle, stop)])
    whole = segments.window_frequencies(data["time"], data["ring"], data["vring"] / 2,
                                        [(stop - LEVEL_WINDOW, stop)])[0]
    held_error = loop.frequency_error_lsb(whole, target, found["step"])
    error = held_error + (held - found["fine"])
    drift = loop.frequency_error_lsb(halves[1], halves[0], found["step"])
    log(f"{source}: fine {held} held, {whole / 1e9:.5f} GHz on p1 from "
        f"{(stop - LEVEL_WINDOW) * 1e9:.1f} to {stop * 1e9:.1f} ns ({drift:+.2f} LSB from the "
        f"half before {middle * 1e9:.1f} ns to the one after)")
    log(f"preset error at fine {found['fine']:.3f}: {error:+.2f} LSB ({source})")
    return {"error": error, "held": held, "frequency": whole,
            "high_cycles": high_cycles(data, vdd, whole)}


def level_check(runner, vdd, ratio, found, rung, args):
    """Frequency error of the whole level at the locked codes, loop open.

    The level run is the transistor run's deck with the loop logic held in
    reset, so both start alike and the divider edges it shows place the
    reference of the transistor run.
    """
    logic = make_logic(args.logic, found, found["fine"], ratio)
    logic.build(runner.rundir / "cosim_level")
    codes = {"bias": found["bias"], "medium": found["medium"], "trim": 16}
    deck = loop_deck.closed(codes, ratio, logic, vdd, REF_DELAY, LEVEL_STOP + REF_PERIOD,
                            LEVEL_STOP)
    folder, used, seconds = runner.simulate("level", deck, first=rung, logic=logic,
                                            part="level run")
    data = waves.read_wrdata(folder / "loop.txt")
    level = level_figures(data, vdd, ratio, found, logic.reset_code, LEVEL_STOP, runner.log,
                          "level run")
    runner.log(f"level run: {seconds / 60:.2f} CPU-min, {ladder_text(runner.steps[used])}")

    # reference placed so that the divider lags it by PHASE_STEP at the loop start
    div = crossings(data, "div", vdd)
    ref = crossings(data, "v(ref_clk)", vdd)
    div = div[div > WARMUP]
    if div.size == 0 or ref.size == 0:
        raise RuntimeError("the level run shows no divider edge after the warm-up")
    first = div[0] - PHASE_STEP
    shift = (first - ref[-1]) % REF_PERIOD
    level.update(used=used, delay=REF_DELAY + shift, first_edge=first,
                 preset=found["fine"] + level["error"], rate=seconds / LEVEL_STOP * 1e-9)
    return level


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


def simulated_cycles(data, vdd, after, most):
    """Reference cycles after `after` whose capture lies inside the run, at most `most`."""
    found = crossings(data, "v(ref_clk)", vdd)
    found = found[(found > after) & (found + REF_PERIOD / 2 < data["time"][-1])]
    return min(most, found.size)


def settling_run(runner, vdd, ratio, found, fit, args, log):
    """The substitute's settling run, oscillator and dividers as fitted models.

    Like the whole-loop run it ends HOLD_CYCLES + 1 cycles after the logic's
    decision first changes, and its hold window follows the measured zero
    crossing.
    """
    logic = make_logic(args.logic, found, fit["fine"], ratio, HOLD_CYCLES + 1)
    logic.build(runner.rundir / "cosim_settle")

    # reference edges at the detector, from a short run
    deck = loop_deck.settling(fit, ratio, logic, vdd, REF_DELAY, 0.0, SETTLE_ALIGN + REF_PERIOD,
                              SETTLE_ALIGN)
    folder, _, _ = runner.simulate("settle_align", deck, runner.settles, logic=logic,
                                   part="settling run")
    ref = crossings(waves.read_wrdata(folder / "settle.txt"), "v(ref_clk)", vdd)
    first = ref[-1]
    t0 = first + PHASE_STEP

    stop = first + (SETTLE_CYCLES + 2) * REF_PERIOD
    deck = loop_deck.settling(fit, ratio, logic, vdd, REF_DELAY, t0, first, stop)
    folder, _, seconds = runner.simulate("settle", deck, runner.settles, logic=logic,
                                         part="settling run")
    locked = check_handover(folder / "settle.txt", logic, first, vdd)
    if locked is not None:
        log(f"settling run: lock flag raised {locked:.0f} cycles after the warm start")
    data = waves.read_wrdata(folder / "settle.txt")
    cycles = simulated_cycles(data, vdd, first - REF_PERIOD / 4, SETTLE_CYCLES)
    ref, errors, decided = loop_errors(data, vdd, "v(div)", first - REF_PERIOD / 4, cycles)
    log(f"settling run: {cycles} of at most {SETTLE_CYCLES} cycles, {seconds / 60:.2f} "
        f"CPU-min, first error {errors[0] * 1e12:.2f} ps, errors "
        + " ".join(f"{value * 1e12:.1f}" for value in errors) + " ps")
    np.savetxt(runner.rundir / "settle_errors.txt", np.column_stack([ref, errors, decided]),
               header="t_ref_s error_s pd_early (settling run)")
    return errors, decided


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
    if np.any(data["v(settle)"] > vdd / 2):
        raise RuntimeError("the logic closed the bias settle switches during the loop")
    locked = crossings(data, "v(lock)", vdd)
    return (locked[0] - first) / REF_PERIOD if locked.size else None


def make_logic(kind, found, preset, ratio, hold=0):
    codes = {"bias": found["bias"], "medium": found["medium"], "trim": 16}
    held = min(64, max(0, round(found["fine"])))
    if kind == "ctrl":
        return loop_deck.CtrlLogic(held, preset, ACQUIRE, ratio, codes, GAIN, GAIN, SETTLE, hold)
    return loop_deck.CoreLogic(held, preset, ACQUIRE, ratio, gains_acquire=GAIN,
                               gains_track=GAIN)


def predicted_crossing(found, step):
    """Zero crossing of the noise-free cycle model at the bench's gains, in cycles."""
    lsb_ps = found["step"] * REF_PERIOD * 1e12
    errors = transfer.step_errors(step * 1e12, lsb_ps, KP[GAIN[0]], 2.0 ** -GAIN[1], 400)
    return transfer.zero_crossing(errors)


def transistor_run(runner, vdd, ratio, found, level, args, log, cycles, ladder, tag, part,
                   hold=0):
    """The whole loop on transistors from the warm start, for at most `cycles` reference cycles.

    With hold set, the run ends `hold` cycles after the logic's decision first
    changes, and its cycles are those simulated.
    """
    preset = level["preset"]
    logic = make_logic(args.logic, found, preset, ratio, hold)
    logic.build(runner.rundir / f"cosim_{tag}")
    codes = {"bias": found["bias"], "medium": found["medium"], "trim": 16}
    first = level["first_edge"]
    release = first - REF_PERIOD / 4
    stop = first + (cycles - 0.4) * REF_PERIOD
    log(f"{part}: at most {cycles} cycles, preset fine {preset:.3f}, reference moved to "
        f"{level['delay'] * 1e12:.1f} ps, first loop edge at {first * 1e9:.3f} ns")

    deck = loop_deck.closed(codes, ratio, logic, vdd, level["delay"], first, stop)
    folder, used, seconds = runner.simulate(tag, deck, ladder, logic=logic, part=part)
    locked = check_handover(folder / "loop.txt", logic, first, vdd)
    if locked is not None:
        log(f"{part}: lock flag raised {locked:.0f} cycles after the warm start")
    data = waves.read_wrdata(folder / "loop.txt")
    if hold:
        ended = "at the logic's hold count" if data["time"][-1] < stop else "at its stop time"
        done = simulated_cycles(data, vdd, release, cycles)
        log(f"{part}: ended {ended}, {data['time'][-1] * 1e9:.2f} ns, {done} of at most "
            f"{cycles} cycles")
        cycles = done
    ref, errors, decided = loop_errors(data, vdd, "div", release, cycles)
    div = crossings(data, "div", vdd)
    div = div[(div > ref[0] - REF_PERIOD / 2) & (div < ref[-1] + REF_PERIOD / 2)]
    figures = {
        "count_errors": loop.count_errors(div, crossings(data, "v(dclk)", vdd), ratio),
        "sign_errors": loop.sign_errors(errors, decided),
        "early_decisions": int(np.count_nonzero(decided == 1)),
        "late_decisions": int(np.count_nonzero(decided == 0)),
    }
    log(f"{part}: {seconds / 60:.2f} CPU-min, {ladder_text(ladder[used])}, errors "
        + " ".join(f"{value * 1e12:.1f}" for value in errors) + " ps, decisions "
        + "".join(str(value) for value in decided) + " (1 early)")
    np.savetxt(runner.rundir / f"{tag}_errors.txt", np.column_stack([ref, errors, decided]),
               header=f"t_ref_s error_s pd_early ({part})")
    if not PHASE_STEP / 2 <= errors[0] <= 2 * PHASE_STEP:
        raise RuntimeError(f"the {part} started {errors[0] * 1e12:.1f} ps from the "
                           f"reference, not near the {PHASE_STEP * 1e12:.0f} ps placed")

    trace = {"ref": ref, "time": data["time"], "current": data["i(vdd)"], "part": part,
             "decided": decided}
    figures["cycles"] = cycles
    return figures, errors, trace


def detector_zero(errors, decided):
    """Error at which the run's own decisions flip, mid-way between the largest
    error decided early and the smallest decided late."""
    early, late = loop.flip_interval(errors, decided)
    return 0.5 * (early + late)


def lock_figures(figures, errors, trace, zero, vdd, hold, log):
    """Zero crossing, and the hold error and power over the window after it.

    zero is the detector's flip in the run, where the loop settles. With hold
    false the power is taken over the run's last cycles and no hold error is
    given. A run that never crosses zero fails here.
    """
    part, ref = trace["part"], trace["ref"]
    crossing = transfer.zero_crossing(errors, zero)
    log(f"{part}: crossed its detector's zero ({zero * 1e12:+.2f} ps) at cycle {crossing:.2f}")
    if hold:
        start, worst = loop.hold_window(errors, crossing, HOLD_CYCLES)
        window = ref[start:start + HOLD_CYCLES]
        figures["hold_error_ps"] = worst * 1e12
        log(f"{part}: hold window cycles {start} to {start + HOLD_CYCLES - 1}, "
            f"{errors.size - start - HOLD_CYCLES} cycles beyond it")
    else:
        # The step run must hold its count of cycles past the crossing, as
        # the logic counts them from the first changed decision.
        after = errors.size - (int(np.floor(crossing)) + 1)
        if after < SHORT_HOLD - 1:
            raise RuntimeError(f"the {part} ended {after} cycles after its zero crossing at "
                               f"cycle {crossing:.2f}, {SHORT_HOLD - 1} or more needed")
        window = ref[-min(ref.size, HOLD_CYCLES):]
    figures["power_mw"] = power.average_power(trace["time"], trace["current"], vdd,
                                              window[0], window[-1]) * 1e3
    figures["zero_crossing_cycle"] = crossing
    return figures


# ------------------------------------------------------------------------------
# Power at the 4.0 GHz codes
# ------------------------------------------------------------------------------
def power_codes(found, measure):
    """Band codes of the 4.0 GHz target from the bias trials and the medium trials' ratios.

    The bias search runs again for the new target on the same trials. The
    medium codes were tried only at the locked bias, so their ratio to
    medium 0 there places the bands of the new bias code.
    """
    target = POWER_RATIO / REF_PERIOD
    bias = search_bias(measure, target)
    fastest = measure([(bias, 0, 32)], "bias")[0]
    bands = {code: fastest * value / found["bands"][0] for code, value in found["bands"].items()}
    medium = pick_medium(bands, target)
    return {"bias": bias, "medium": medium, "fine": 32.0, "trim": 16,
            "predicted": bands[medium]}


def power_run(runner, vdd, codes, args, log, tag="power", vectors="", ladder=None):
    """Analog supply power of the whole level with the 4.0 GHz codes held.

    Returns the power in mW, the frequency on p1 and the run's folder. vectors
    adds to its waveform table, and ladder replaces its first rung alone.
    """
    found = {"bias": codes["bias"], "medium": codes["medium"], "fine": codes["fine"]}
    logic = make_logic(args.logic, found, codes["fine"], POWER_RATIO)
    logic.build(runner.rundir / f"cosim_{tag}")
    deck = loop_deck.closed(codes, POWER_RATIO, logic, vdd, REF_DELAY,
                            POWER_STOP + REF_PERIOD, POWER_STOP, vectors)
    ladder = runner.steps[:1] if ladder is None else ladder
    folder, used, seconds = runner.simulate(tag, deck, ladder, logic=logic,
                                            part="power run")
    data = waves.read_wrdata(folder / "loop.txt")
    start = POWER_STOP - REF_PERIOD
    frequency = segments.window_frequencies(data["time"], data["ring"], data["vring"] / 2,
                                            [(start, POWER_STOP)])[0]
    value = power.average_power(data["time"], data["i(vdd)"], vdd, start, POWER_STOP) * 1e3
    log(f"power run: bias {codes['bias']} medium {codes['medium']} fine {codes['fine']:.0f} "
        f"held, {frequency / 1e9:.4f} GHz on p1 (trials' estimate "
        f"{codes['predicted'] / 1e9:.4f}), {value:.3f} mW from {start * 1e9:.0f} to "
        f"{POWER_STOP * 1e9:.0f} ns, {seconds / 60:.2f} CPU-min, "
        f"{ladder_text(ladder[used])}")
    return value, frequency, folder


# ------------------------------------------------------------------------------
# Model against transistors
# ------------------------------------------------------------------------------
def detector_offset(runner, vdd, ratio, log):
    """The model's detector offset from the model bench's detector run, in its own folder."""
    folder = runner.rundir / "model_blocks"
    folder.mkdir(parents=True, exist_ok=True)
    for item in (".spiceinit", "header.spice", "cells.spice"):
        shutil.copy(runner.rundir / item, folder / item)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with runner.slots:
        (early, late), sweep = model.detector_run(folder, vdd, ratio)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    offset = fit_blocks.detector_offset(early, late) * 1e12
    log(f"detector run at x{ratio}: last early at a lag of {early * 1e12:.2f} ps, first late "
        f"at {late * 1e12:.2f} ps over {len(sweep)} cycles, offset {offset:.2f} ps (about "
        f"{(after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60:.2f} "
        "CPU-min, with whatever else ended meanwhile)")
    return offset


def high_cycles(data, vdd, frequency):
    """div high time of the level run in DCO cycles."""
    rises = crossings(data, "div", vdd)
    falls = crossings(data, "div", vdd, "fall")
    rises = rises[rises > LEVEL_SETTLE]
    falls = falls[falls > rises[0]] if rises.size else falls[:0]
    if rises.size == 0 or falls.size == 0:
        raise RuntimeError("the level run shows no div high time after its settling")
    return fit_blocks.high_cycles(falls[0] - rises[0], 1.0 / frequency)


def step_params(folder, name, condition, ratio, found, level, offset_ps):
    """Parameter include of the model's step case, from the loop bench's own runs.

    The step case scales the DCO so that the fine preset runs at the level
    run's error, so only the fine step at the preset sets the loop's gain.
    """
    preset = found["fine"] + level["error"]
    fraction = found["step"] / (1.0 - preset * found["step"])
    fastest = ratio / REF_PERIOD * (1.0 + preset * fraction)
    index = {12: 0, 14: 1, 16: 2}[ratio]
    high = [level["high_cycles"] if k == index else 0 for k in range(3)]
    rule = "// " + "=" * 78
    lines = [rule, f"// {'fitted_params.svh':<19} Step-case parameters at {name}", rule,
             "// Written by benches/loop/loop.py from its own runs at this corner",
             "// (schematic): the fine step from the fine trials, the div high time",
             "// from the level run and the detector offset from the detector run.",
             "// Entries that the step case does not read are zero.",
             "",
             f'corner_name             = "{name}";',
             f"vdd_nominal             = {condition['vdd']:.4f};",
             f"temp_nominal            = {condition['temp']:.1f};",
             f"rfac                    = {condition['rfac']:.2f};",
             f"cfac                    = {condition['cfac']:.2f};", ""]
    lines += [f"bias_freq_hz[{code}]{' ' * (8 - len(str(code)))}= {fastest:.6e};"
              for code in range(16)]
    lines += [""] + [f"medium_bit_frac[{k}]      = 0.0;" for k in range(5)]
    lines += ["", f"fine_cell_frac          = {fraction:.6e};",
              "trim_frac               = 0.0;",
              "supply_dc_per_v         = 0.0;",
              "supply_100mhz_per_v     = 0.0;",
              "tempco_per_c            = 0.0;", ""]
    lines += [f"restart_latency_ns[{k}]   = 0.0;" for k in range(3)]
    lines += [f"div_high_cycles[{k}]      = {value};" for k, value in enumerate(high)]
    lines += ["", f"bbpd_offset_ps          = {offset_ps:.3f};",
              "qec_deg_per_lsb         = 0.0;",
              f"qec_tau_ns              = {2.0 * condition['rfac'] * condition['cfac']:.3f};", ""]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "fitted_params.svh").write_text("\n".join(lines))
    return model.compile_model(folder)


def model_step(image, rundir, name, ratio, found, level, errors, zeros, run_name, log):
    """Correction times of the model's step and of the transistor run, in reference cycles.

    Each is the crossing of its own detector's zero, the model's and the run's.
    """
    preset = level["preset"]
    held = min(64, max(0, round(found["fine"])))
    cycles = errors.size + MODEL_EXTRA

    # Matched to the transistor run: its band codes, its held fine code until
    # the first loop edge, its fine preset, its acquire count and gains, and
    # its first phase error. The frequency error left at the preset is the
    # level's error less the preset's move from the trials' code, in the
    # trials' step.
    residual = level["error"] - (preset - found["fine"])
    arguments = ["+case=step", f"+ratio={ratio}", f"+bias={found['bias']}",
                 f"+medium={found['medium']}", f"+fine={preset:.4f}", f"+held={held}",
                 f"+error_lsb={residual:.4f}", f"+step_ps={errors[0] * 1e12:.4f}",
                 f"+acquire={ACQUIRE}", f"+kp_sel={GAIN[0]}", f"+ki_sel={GAIN[1]}",
                 f"+acquire_kp={GAIN[0]}", f"+acquire_ki={GAIN[1]}", f"+settle={SETTLE}",
                 f"+cycles={cycles}"]
    _, result = model.model_run(image, image.parent, "step", name, arguments)
    lags = [result.get(f"lag_{k}") for k in range(cycles)]
    if any(value is None for value in lags):
        raise RuntimeError(f"the model's step left out {lags.count(None)} of its "
                           f"{cycles} lags")
    log("model step: errors " + " ".join(f"{value:.1f}" for value in lags) + " ps "
        f"(model with the loop bench's own parameters at {name})")
    np.savetxt(rundir / "model_errors.txt",
               np.column_stack([np.arange(cycles) * REF_PERIOD, np.array(lags) * 1e-12]),
               header="t_s error_s (model step, from its first loop edge)")

    times = (transfer.zero_crossing(lags, zeros[0] * 1e12),
             transfer.zero_crossing(errors * 1e12, zeros[1] * 1e12))
    for label, value, source in (("model", times[0], "model step"),
                                 ("transistors", times[1], run_name)):
        log(f"correction time, {label}: {value:.3f} reference cycles, "
            f"{value * REF_PERIOD * 1e9:.2f} ns ({source})")
    return times


# ------------------------------------------------------------------------------
# Runs of the lock figures
# ------------------------------------------------------------------------------
WHOLE = "whole-loop run, whole level and RTL, schematic"
SHORT = "transistor step run, whole level and RTL, schematic"
SOURCES = {
    "whole": {
        "hold_error_ps":       WHOLE + ", 20 cycles after the zero crossing",
        "count_errors":        WHOLE,
        "sign_errors":         WHOLE,
        "early_decisions":     WHOLE,
        "late_decisions":      WHOLE,
        "zero_crossing_cycle": WHOLE,
        "cycles":              WHOLE,
        "power_mw":            WHOLE + ", analog supply over the hold window",
        "settle_mismatch_pct": "model step against the whole-loop run, zero crossings, "
                               "model and schematic",
        "preset_error_lsb":    "level run, whole level with codes held, schematic",
    },
    "substitute": {
        "hold_error_ps":       "settling run, oscillator and dividers fitted to trials, "
                               "model, 20 cycles after its zero crossing",
        "count_errors":        SHORT,
        "sign_errors":         SHORT,
        "early_decisions":     SHORT,
        "late_decisions":      SHORT,
        "zero_crossing_cycle": SHORT,
        "cycles":              SHORT,
        "power_mw":            SHORT + ", analog supply over its last 20 cycles",
        "settle_mismatch_pct": "model step against the transistor step run, zero "
                               "crossings, model and schematic",
        "preset_error_lsb":    "level run, whole level with codes held, schematic",
    },
}
COMMON = {
    "cpu_minutes":      "every ngspice process of the bench with its Icarus runs",
}
POWER_SOURCE = "the larger of the {run} and the power run at the 4.0 GHz codes, schematic"


def whole_run(runner, vdd, ratio, found, level, args, log):
    """Figures, errors and trace of the whole loop at the first rung, or None."""
    if runner.steps[level["used"]] != STEP_LADDER[0]:
        log(f"whole-loop run skipped: the level run needed the "
            f"{ladder_text(runner.steps[level['used']])}, and a whole-loop run sharing it "
            "would exceed its CPU budget")
        return None
    crossing = predicted_crossing(found, PHASE_STEP)
    expected = int(np.floor(crossing)) + 2 + HOLD_CYCLES
    stop = level["first_edge"] + (expected - 0.4) * REF_PERIOD
    cost = level["rate"] * stop * 1e9
    log(f"cycle model at Kp {KP[GAIN[0]]:g} LSB, Ki 2^-{GAIN[1]}, "
        f"{found['step'] * REF_PERIOD * 1e12:.3f} ps a fine step a cycle: zero crossing "
        f"{crossing:.1f} cycles after {PHASE_STEP * 1e12:.0f} ps, so at least {expected} "
        f"cycles ({stop * 1e9:.0f} ns, {cost / 60:.1f} CPU-min at the level run's "
        f"{level['rate']:.2f} CPU-seconds a nanosecond)")
    if expected > WHOLE_CYCLES and not args.whole:
        log(f"whole-loop run skipped: it would exceed {WHOLE_CYCLES} cycles, "
            "so the substitute serves")
        return None
    try:
        return transistor_run(runner, vdd, ratio, found, level, args, log, WHOLE_MAX,
                              runner.steps[:1], "whole", "whole-loop run", HOLD_CYCLES + 1)
    except Stalled as error:
        log(f"whole-loop run stalled at the {ladder_text(runner.steps[0])} ({error}); a "
            "repeat at a finer step would exceed its CPU budget, so the substitute serves")
        return None


def substitute(runner, vdd, ratio, found, level, args, log):
    """The settling run's errors, and the figures, errors and trace of the step run."""
    fit = {"fine": found["fine"] + level["error"], "step": found["step"]}
    ladder = runner.steps[level["used"]:]
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        settling = pool.submit(settling_run, runner, vdd, ratio, found, fit, args, log)
        transistor = pool.submit(transistor_run, runner, vdd, ratio, found, level, args, log,
                                 SHORT_CYCLES, ladder, "transistor", "transistor step run",
                                 SHORT_HOLD)
        return settling.result(), transistor.result()


def run(args):
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    rundir, name, vdd, temp = setup(args)
    ratio = RATIO[name]
    wall = time.time()

    def log(text):
        print(f"# {text}", flush=True)

    # Under sign-off every bench run is given one core, so one ngspice process.
    # With two, the five loop runs and the tuning runs beside them put sixteen
    # processes on eight cores in CI, and the loop run at ff_hot took 49
    # CPU-minutes against 38 standalone.
    jobs = 1 if os.environ.get("SIGNOFF_DIR") else args.jobs
    runner = Runner(rundir, jobs, log, name)
    log(f"corner {name}, divide by {ratio}, vdd {vdd} V")
    found, rung, measure = find_codes(runner, vdd, ratio, jobs)

    # The level run and, at tt, the power run at the 4.0 GHz codes go side by side.
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        powering = None
        if name == POWER_CORNER:
            codes = power_codes(found, measure)
            powering = pool.submit(power_run, runner, vdd, codes, args, log)
        level = level_check(runner, vdd, ratio, found, rung, args)
        held_power = powering.result()[0] if powering else None

    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        detecting = pool.submit(detector_offset, runner, vdd, ratio, log)
        whole = None if args.substitute else whole_run(runner, vdd, ratio, found, level, args,
                                                       log)
        settled = None
        if whole is None:
            settled, (figures, errors, trace) = substitute(runner, vdd, ratio, found, level,
                                                           args, log)
        else:
            figures, errors, trace = whole
        zero = detecting.result() * 1e-12
    mode = "whole" if whole is not None else "substitute"
    spice_seconds = (resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
                     + resource.getrusage(resource.RUSAGE_CHILDREN).ru_stime
                     - start.ru_utime - start.ru_stime)

    # The detector run's offset sets the model's detector, and the transistor
    # run is measured about its own detector's flip. At ss_cold the detector
    # run flipped at 1.14 ps while the loop's decisions flipped between 1.6 and
    # 1.9 ps (transistor step run, schematic), so the loop never crossed 1.14 ps.
    zero_run = detector_zero(errors, trace["decided"])
    log(f"{trace['part']}: decisions flip at "
        f"{zero_run * 1e12:+.2f} ps, the detector run at {zero * 1e12:+.2f} ps")
    lock_figures(figures, errors, trace, zero_run, vdd, mode == "whole", log)
    if settled is not None:
        settled, settled_decided = settled
        settled_zero = detector_zero(settled, settled_decided)
        crossing = transfer.zero_crossing(settled, settled_zero)
        held_from, worst = loop.hold_window(settled, crossing, HOLD_CYCLES)
        log(f"settling run: crossed its detector's zero ({settled_zero * 1e12:+.2f} ps) at "
            f"cycle {crossing:.2f}, hold window cycles {held_from} to "
            f"{held_from + HOLD_CYCLES - 1}")
        figures["hold_error_ps"] = worst * 1e12

    run_name = {"whole": "whole-loop run", "substitute": "transistor step run"}[mode]
    condition = model.corner_condition(name, vdd, temp)
    image = step_params(rundir / "model", name, condition, ratio, found, level, zero * 1e12)
    model_time, transistor_time = model_step(image, rundir, name, ratio, found, level,
                                             errors, (zero, zero_run), run_name, log)
    figures["settle_mismatch_pct"] = transfer.mismatch_pct(model_time, transistor_time)
    figures["preset_error_lsb"] = abs(level["error"])
    sources = dict(SOURCES[mode], **COMMON)
    if held_power is not None:
        log(f"power: {figures['power_mw']:.3f} mW in the {run_name}, {held_power:.3f} mW in "
            "the power run at the 4.0 GHz codes")
        figures["power_mw"] = max(figures["power_mw"], held_power)
        sources["power_mw"] = POWER_SOURCE.format(run=run_name)

    # CPU by part
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    total = used.ru_utime + used.ru_stime - start.ru_utime - start.ru_stime
    parts = dict(runner.parts)
    parts["detector run and logic builds"] = spice_seconds - runner.cpu
    parts["model and Icarus"] = total - spice_seconds
    figures["cpu_minutes"] = total / 60
    log("CPU by part: " + ", ".join(f"{part} {seconds / 60:.2f}"
                                    for part, seconds in parts.items()) + " min")

    if args.plot and not os.environ.get("SIGNOFF_DIR"):
        if mode == "whole":
            runs = [(rundir / "whole_errors.txt", "whole loop on transistors, schematic")]
        else:
            runs = [(rundir / "settle_errors.txt",
                     "settling run, oscillator and dividers modelled"),
                    (rundir / "transistor_errors.txt",
                     "transistor step run, schematic")]
        runs.append((rundir / "model_errors.txt", "model step, same start"))
        if mode == "whole":
            loop_deck.plot(runs, args.plot, name, ratio, HOLD_CYCLES,
                           figures["zero_crossing_cycle"])
        else:
            loop_deck.plot(runs, args.plot, name, ratio, HOLD_CYCLES, crossing,
                           " of the settling run")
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
    parser.add_argument("--whole", action="store_true",
                        help="run the whole loop even where it exceeds its CPU budget")
    return run(parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())

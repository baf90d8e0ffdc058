# ==============================================================================
# mismatch_deck.py    Oscillator decks with seeded device mismatch
# ==============================================================================
import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys
import threading
import time

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE / "tuning"))
import deck  # noqa: E402
import sim  # noqa: E402
from measure import clock, mismatch, segments, waves  # noqa: E402

SEEDS   = tuple(range(1, 11))
WORKERS = 3

# Bias and medium codes nearest 3.5 GHz at fine 32 and trim 16, from the fine
# bench's code search at each corner. The benches check the frequency they
# run at against this table.
CODES   = {"tt": (6, 12), "ss": (13, 15), "ss_cold": (12, 14), "ff": (2, 16), "ff_hot": (2, 17)}


def library(rundir, extra=()):
    """Every subcircuit a mismatch deck may use: the cells, the dco level and extras."""
    cells = (pathlib.Path(rundir) / "cells.spice").read_text()
    found = mismatch.parse(cells, base=rundir)
    for path in (sim.ROOT / "spice" / "dco.sp", *extra):
        found.update(mismatch.parse(pathlib.Path(path).read_text()))
    return found


def sigma(rundir):
    """vt_sigma_1fin from the header, checked against signoff's own value."""
    value = mismatch.sigma_from_header((pathlib.Path(rundir) / "header.spice").read_text())
    given = os.environ.get("SIGNOFF_VT_SIGMA_1FIN")
    if given is not None and abs(float(given) - value) > 1e-12:
        raise ValueError(f"header gives vt_sigma_1fin {value}, signoff {given}")
    return value


def oscillator_lines():
    """Top-level lines of the dco with its eight buffers and their loads."""
    return mismatch.logical_lines(deck.oscillator())


def mismatched(top_lines, cells, seed, sigma_1fin, keys=None):
    """Top lines and subcircuit copies of one seed, and a table of its draws."""
    lines, subckts, draws = mismatch.apply(top_lines, cells, seed, sigma_1fin, keys)
    table = "path,nfin,delvtrand_v\n" + "".join(
        f"{path},{count},{value:.6e}\n" for path, (count, value) in sorted(draws.items()))
    wrapped = [deck._wrap(line.split()).replace("+ ", "", 1) if len(line) > 76 else line
               for line in lines]
    return "\n".join(wrapped) + "\n", subckts, table


def side_by_side(job, seeds, workers=WORKERS):
    """job(seed) for every seed, a few ngspice processes at a time, in seed order."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(zip(seeds, pool.map(job, seeds)))


# ------------------------------------------------------------------------------
# Codes of each seed
# ------------------------------------------------------------------------------
# Mismatch in bias_ref moves the ring current, and at tt seed 3 ran at
# 4.30 GHz on the codes that give 3.49 GHz with seed 1. Each seed therefore
# gets a short trial on the table's codes, and its bias code is moved by the
# frequency it showed, at about 5 % a bias code.
TARGET      = 3.5e9
TRIAL       = (1.5e-9, 3.0e-9)    # measured part of the trial, from the operating point
BIAS_STEP   = 0.05
NEAR        = 0.05                # a trial this close keeps the table's codes


def trial_deck(top, subckts, bias, medium, vdd, vectors=""):
    schedule = [{"bias": bias, "medium": medium, "fine": 32, "trim": 16, "length": TRIAL[1]}]
    sources, _, total = deck.code_sources(schedule, vdd)
    return (f"* Frequency trial\n.include header.spice\n\nVdd avdd 0 {vdd:g}\n\n{sources}\n"
            f"{top}\n{deck.kick_start()}\n{subckts}\n"
            f".options method=trap\n"
            f".tran {deck.MAX_STEP:.3e} {total:.6e} 0 {deck.MAX_STEP:.3e}\n"
            f".control\nset wr_singlescale\nset wr_vecnames\nrun\n"
            f"wrdata trial.txt v(p1) v(vring) {vectors}\nrusage tranpoints\n{SAVE_STATE}"
            f".endc\n.end\n")


# Trials from the operating point stalled at a 3 ps step at ff under trap
# integration (bias_ref's sense node, near 2 ns), and ran at 3 ps under Gear.
OPENING = deck.RETRIES[:1] + ((3e-12, "method=gear klu"),) + deck.RETRIES[1:]


def seed_bias(rundir, tag, text, bias, ladder, costs):
    """Bias code of one seed nearest the target, the trial's frequency and its folder.

    text is a trial deck at the table's codes that writes v(p1) and v(vring)
    to trial.txt and saves its state, as trial_deck does.
    """
    folder = run(rundir, tag, text, ladder, costs)
    data = waves.read_wrdata(folder / "trial.txt")
    frequency = segments.window_frequencies(data["time"], data["v(p1)"], data["v(vring)"] / 2,
                                            [(TRIAL[0], data["time"][-1])])[0]
    ratio = math.log(frequency / TARGET)
    if abs(ratio) < NEAR:
        return bias, frequency, folder
    return min(max(bias - round(ratio / BIAS_STEP), 0), 15), frequency, folder


# ------------------------------------------------------------------------------
# Runs with their CPU
# ------------------------------------------------------------------------------
POINTS = re.compile(r"Transient timepoints\s*=\s*(\d+)")
START  = 50e-12


class Ladder:
    """Step and solver settings shared by every run of a bench.

    A run that stalls moves the bench one rung on, so later runs start where
    the last stall left them instead of stalling again and repeating.
    """

    def __init__(self, rungs=deck.RETRIES):
        self.rungs = tuple(rungs)
        self.position = 0
        self.lock = threading.Lock()

    def start(self):
        with self.lock:
            return self.position

    def moved_past(self, number):
        with self.lock:
            self.position = max(self.position, number + 1)


class Costs:
    """CPU, wall time and time points of each ngspice process of a bench."""

    def __init__(self):
        self.rows = []
        self.lock = threading.Lock()

    def add(self, tag, step, options, cpu, wall, points, outcome):
        with self.lock:
            self.rows.append((tag, step, options, cpu, wall, points, outcome))

    def cpu_seconds(self):
        return sum(row[3] for row in self.rows)

    def table(self):
        lines = [f"# {'run':<22} {'step ps':>7} {'options':<12} {'cpu s':>8} {'wall s':>8} "
                 f"{'points':>8}  outcome"]
        for tag, step, options, cpu, wall, points, outcome in self.rows:
            lines.append(f"# {tag:<22} {step * 1e12:7.1f} {options or '-':<12} {cpu:8.1f} "
                         f"{wall:8.1f} {points if points is not None else '-':>8}  {outcome}")
        lines.append(f"# {'total':<22} {'':>7} {'':<12} {self.cpu_seconds():8.1f}")
        return "\n".join(lines)


def ngspice(deck_path, folder, log="run.log"):
    """sim.run_ngspice with the CPU time of its own process, for the cost table."""
    folder = pathlib.Path(folder)
    with open(folder / log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", pathlib.Path(deck_path).name], cwd=folder,
                                   stdout=handle, stderr=subprocess.STDOUT, text=True)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    text = (folder / log).read_text()
    bad = [found.group(0) for found in sim.FATAL.finditer(text)
           if "warning" not in found.group(0).lower()]
    bad += [found.group(0) for found in sim.VOID.finditer(text)]
    failure = None
    if process.returncode != 0 or bad:
        tail = "\n".join(bad[:5]) or text[-2000:]
        failure = f"ngspice failed in {folder} (exit {process.returncode}):\n{tail}"
    points = POINTS.search(text)
    return usage.ru_utime + usage.ru_stime, int(points.group(1)) if points else None, failure


def run(rundir, tag, text, ladder, costs):
    """One deck in its own folder, on the bench's ladder of step and solver settings.

    The deck's .tran carries deck.MAX_STEP and its .options line the plain
    method, which each rung replaces, as in deck.run.
    """
    folder = pathlib.Path(rundir) / tag
    folder.mkdir(parents=True, exist_ok=True)
    for item in (".spiceinit", "header.spice", "cells.spice"):
        (folder / item).write_text((pathlib.Path(rundir) / item).read_text())
    number = ladder.start()
    while True:
        rung, options = ladder.rungs[number]
        attempt = text.replace(f"{deck.MAX_STEP:.3e}", f"{rung:.3e}")
        method = "" if "method=" in options else "method=trap "
        attempt = attempt.replace(".options method=trap", f".options {method}{options}")
        placed = sim.place_deck(attempt, folder)
        wall = time.time()
        cpu, points, failure = ngspice(placed, folder)
        wall = time.time() - wall
        stalled = failure is not None and "Timestep too small" in failure
        costs.add(tag, rung, options, cpu, wall, points,
                  "stalled" if stalled else "failed" if failure else "ok")
        if failure is None:
            return folder
        if not stalled or number == len(ladder.rungs) - 1:
            raise RuntimeError(failure)
        log = (folder / "run.log").read_text()
        (folder / f"stalled{number}.log").write_text(log)
        found = deck.STALL.search(log)
        at = float(found.group(1)) if found else 0.0
        where = f" at {at * 1e9:.2f} ns" if found else " at its start"
        # A stall at the start is the seed's own operating point and moves
        # only this run on; one in the transient moves every later run.
        shared = at > START
        print(f"# {tag}: time step stalled{where} with a {rung * 1e12:.0f} ps maximum step"
              f"{' under KLU' if 'klu' in options else ''}; "
              f"{'this and later runs move' if shared else 'this run moves'} on", flush=True)
        if shared:
            ladder.moved_past(number)
        number = max(number + 1, ladder.start())


# ------------------------------------------------------------------------------
# Restarts from a saved state
# ------------------------------------------------------------------------------
# Every charge in these decks sits on a capacitor or a device terminal, so the
# node voltages at one time point hold the whole state. A run restarted with
# them as .ic goes on where the saved run stopped (tt, seed 1: 3.4921 GHz
# after a restart at 3 ns against 3.4924 GHz before it).
SAVE_STATE = "set filetype=binary\nwrite state.raw\n"
RAW_POINTS = re.compile(rb"No\. Points:\s*(\d+)")
RAW_COUNT  = re.compile(rb"No\. Variables:\s*(\d+)")


def read_state(path, at=None):
    """Node voltages of a binary ngspice raw file at time at, or at its last point.

    A time between two points takes the later point, so the state is one the
    simulator solved. Branch currents and device-internal nodes are left out.
    """
    blob = pathlib.Path(path).read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: not a binary raw file")
    head = blob[:marker]
    points = RAW_POINTS.search(head)
    count = RAW_COUNT.search(head)
    if points is None or count is None:
        raise ValueError(f"{path}: raw header lacks its counts")
    points, count = int(points.group(1)), int(count.group(1))
    names = head.split(b"Variables:\n", 1)[1].decode().splitlines()[:count]
    names = [line.split()[1:3] for line in names]
    if len(names) != count or names[0][0] != "time":
        raise ValueError(f"{path}: garbled variable list")
    data = np.frombuffer(blob, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if data.size != points * count:
        raise ValueError(f"{path}: {data.size} values for {points} points of {count}")
    data = data.reshape(points, count)
    row = points - 1 if at is None else int(np.searchsorted(data[:, 0], at - 1e-15))
    if row >= points:
        raise ValueError(f"{path}: time {at} lies after the run")
    nodes = {}
    for k, (name, kind) in enumerate(names):
        if kind == "voltage" and "#" not in name:
            nodes[name[2:-1] if name.startswith("v(") and name.endswith(")") else name] = \
                float(data[row, k])
    return float(data[row, 0]), nodes


def take_state(folder, times=None):
    """The last point of a run's state.raw, or its points at times, then the file is removed."""
    path = pathlib.Path(folder) / "state.raw"
    if times is None:
        found = read_state(path)[1]
    else:
        found = [read_state(path, at)[1] for at in times]
    path.unlink()
    return found


def started(text, state):
    """A deck that starts from a saved state, or from its operating point with a kick."""
    if ".options method=trap" not in text:
        raise ValueError("deck has no .options line to start before")
    if state is None:
        begin = "* balanced start\n" + deck.kick_start()
    else:
        begin = "* saved state\n" + deck.restart_lines(state, text)
    return text.replace(".options method=trap", begin + ".options method=trap", 1)


# ------------------------------------------------------------------------------
# Buffer coupling
# ------------------------------------------------------------------------------
# Each clkbuf input settles through its bias resistor with a time constant of
# about 2.8 ns from the operating point (tt, seed 1, 14 ns run): the mean of
# xin rises as the mean of slice minus xin decays, 0.64 mV for each mV. A
# trial's last cycles give where each buffer's xin settles, and the next run
# starts with xin stepped there in place of that settling.
# A bias code stepped after the trial stopped the ring for a cycle and left
# no clean decay to read (seed 4 at tt), so a seed off the table's bias code
# runs its trial again from the operating point at its own code.
def coupling_vectors():
    return " ".join(f"v(xbuf_{node}.xin) v(xbuf_{node}.slice)" for node in deck.BUFFERS)


def settle_coupling(data, state):
    """state with each buffer's xin stepped to where it settles, and the largest step.

    The step comes from the trial's measured cycles. When a buffer shows no
    clean decay the state is left as it is and the step is None, and the
    caller settles by simulation instead.
    """
    ring = data["v(p1)"] - data["v(vring)"] / 2
    found, largest = dict(state), 0.0
    for node in deck.BUFFERS:
        xin = data[f"v(xbuf_{node}.xin)"]
        try:
            step, _, _ = clock.settled_shift(data["time"], xin,
                                             data[f"v(xbuf_{node}.slice)"] - xin, ring,
                                             TRIAL[0], data["time"][-1], data["time"][-1])
        except ValueError as error:
            print(f"# no coupling step: buffer on {node}: {error}", flush=True)
            return dict(state), None
        found[f"xbuf_{node}.xin"] += step
        largest = max(largest, step, key=abs)
    return found, largest

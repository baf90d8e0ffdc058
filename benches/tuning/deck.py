# ==============================================================================
# deck.py             Stepped-code decks of the DCO with its buffers
# ==============================================================================
import os
import pathlib
import re
import resource
import sys
import time

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE.parent.parent))
import sim  # noqa: E402
from measure import edges, segments, tuning, waves  # noqa: E402

CODE_EDGE = 20e-12              # register output edges
MAX_STEP  = 3e-12
RETRIES   = ((MAX_STEP, "klu"), (2e-12, "klu"), (2e-12, ""), (2e-12, "chgtol=1e-18"))

# Largest maximum step that runs through at each corner. At ff every DCO
# deck stalled at 3 to 5 ps within the first few ns (the fine sweep ran at
# 2.5 ps), at ff_hot at 4 and 5 ps, and at tt at 5 ps. Every step ladder
# drops the rungs above it, so a run there starts where it would have ended.
CORNER_STEP = {"tt": 4e-12, "ff": 2.5e-12, "ff_hot": 3e-12}

# Newton and both gmin ladders fail on the clock buffers at tt and ff before
# source stepping finds the operating point, so decks that add these options
# go to source stepping first. A noise run at tt fell from 8.9 to 0.8
# CPU-seconds with its output noise unchanged (schematic).
SOURCE_FIRST = "noopiter gminsteps=0"
BUFFERS   = {"p0": "clk_i", "p2": "clk_q", "n0": "clk_ib", "n2": "clk_qb",
             "p1": "dclk", "n1": "dummy1", "p3": "dummy2", "n3": "dummy3"}
STALL     = re.compile(r"Timestep too small; time = (\S+),")
SPINES    = ("clk_i", "clk_q", "clk_ib", "clk_qb")
DUMMIES   = ("dummy1", "dummy2", "dummy3")
RING      = ("p0", "p1", "p2", "p3", "n0", "n1", "n2", "n3")
LATCHED   = {"p0": 0.0, "n0": 0.0, "p2": 0.0, "n2": 0.0,
             "p1": 0.45, "n1": 0.45, "p3": 0.45, "n3": 0.45}

# fine control drive, shared by every bench that holds the dco
FINE_OHMS = 5e3                 # decoder latch output, two-fin driver (fine_cv.sp)
FINE_LOW  = 0.0                 # fractions of vdd
FINE_HIGH = 1.0


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------
def setup(corner, folder, overrides=None):
    """Header, cells and corner values, from signoff or built locally."""
    rundir, name, vdd, temp, header, cells = sim.bench_inputs(corner, folder, overrides)
    sim.prepare(rundir, header, cells)
    return rundir, name, vdd, temp


def corner_name(rundir):
    """Corner of a run folder, from signoff or from the first line of its header."""
    name = os.environ.get("SIGNOFF_CORNER")
    if name:
        return name
    first = (pathlib.Path(rundir) / "header.spice").read_text().split("\n", 1)[0]
    name = first[1:].strip() if first.startswith("*") else ""
    if name not in sim.corners.corners():
        raise ValueError(f"{rundir}: header names no corner ({first!r})")
    return name


def corner_rungs(corner, rungs, step=lambda rung: rung[0]):
    """The rungs of a step ladder whose maximum step runs through at the corner."""
    largest = CORNER_STEP.get(corner)
    if largest is None:
        return tuple(rungs)
    kept = tuple(rung for rung in rungs if float(step(rung)) <= largest * (1 + 1e-9))
    if not kept:
        raise ValueError(f"no rung at or below {largest * 1e12:g} ps for {corner}")
    return kept


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ------------------------------------------------------------------------------
# Code sources
# ------------------------------------------------------------------------------
def _bit(value, k):
    return (int(value) >> k) & 1


def _wave(levels, starts, vdd):
    """A register output that takes levels[i] from starts[i] on."""
    points = [f"0 {levels[0] * vdd:g}"]
    for level, previous, start in zip(levels[1:], levels, starts[1:]):
        if level != previous:
            points.append(f"{start:.6e} {previous * vdd:g}")
            points.append(f"{start + CODE_EDGE:.6e} {level * vdd:g}")
    return f"PWL({' '.join(points)})"


def _pwl(name, node, levels, starts, vdd):
    return f"V{name} {node} 0 {_wave(levels, starts, vdd)}"


def fine_line(name, node, source, ohms=None):
    """One fine control line, a source behind the decoder latch's resistance.

    ohms replaces the shared drive in a comparison run, and 0 drives the line
    from the source alone.
    """
    ohms = FINE_OHMS if ohms is None else ohms
    if ohms == 0:
        return f"V{name} {node} 0 {source}"
    return (f"V{name} {node}_drive 0 {source}\n"
            f"R{name} {node}_drive {node} {ohms:g}")


def code_sources(schedule, vdd):
    """Register outputs for a list of segments (bias, medium, fine, trim, length).

    The fine code drives the cells in thermometer order, cell k on node k mod 8,
    so cells below the code are on. Every fine line goes through the decoder
    latch's output resistance.
    """
    starts, total = [], 0.0
    for segment in schedule:
        starts.append(total)
        total += segment["length"]
    lines = ["* register outputs"]
    for k in range(4):
        lines.append(_pwl(f"bias{k}", f"bias{k}", [_bit(s["bias"], k) for s in schedule],
                          starts, vdd))
    for k in range(5):
        lines.append(_pwl(f"m{k}", f"m{k}", [_bit(s["medium"], k) for s in schedule],
                          starts, vdd))
    for k in range(5):
        trim = [_bit(s.get("trim", 16), k) for s in schedule]
        lines.append(_pwl(f"t{k}", f"t{k}", trim, starts, vdd))
        lines.append(_pwl(f"tb{k}", f"tb{k}", [1 - level for level in trim], starts, vdd))
    for k in range(64):
        on = [int(s["fine"] > k) for s in schedule]
        for name, states in ((f"en{k}", on), (f"enb{k}", [1 - level for level in on])):
            levels = [FINE_HIGH if state else FINE_LOW for state in states]
            lines.append(fine_line(name, name, _wave(levels, starts, vdd)))
    lines.append(_pwl("settle", "settle", [0] * len(schedule), starts, vdd))
    return "\n".join(lines) + "\n", starts, total


# ------------------------------------------------------------------------------
# Oscillator with its buffers
# ------------------------------------------------------------------------------
def _wrap(words, width=76):
    lines, line = [], "+"
    for word in words:
        if len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return "\n".join(lines)


def dco_ports(supply="avdd"):
    return ([f"bias{k}" for k in range(4)] + [f"m{k}" for k in range(5)]
            + [f"en{k}" for k in range(64)] + [f"enb{k}" for k in range(64)]
            + [f"t{k}" for k in range(5)] + [f"tb{k}" for k in range(5)]
            + ["p0", "p1", "p2", "p3", "n0", "n1", "n2", "n3", "vring", "settle", supply, "0"])


def oscillator(supply="avdd"):
    """The dco and its eight buffers with the loads that they drive in rhoquad."""
    lines = ["* oscillator", "Xdco", _wrap(dco_ports(supply)), "+ dco", "",
             "* buffers and their loads as in rhoquad"]
    for node, out in BUFFERS.items():
        lines.append(f"Xbuf_{node} {node} {out} {supply} 0 clkbuf")
    for out in SPINES:
        lines.append(f"Cspine_{out} {out} 0 {{25f*cfac}}")
    for out in DUMMIES:
        lines.append(f"Cload_{out} {out} 0 {{0.5f*wire*cfac}}")
    # div2 clock input and the counter, as in the oscillator trials
    lines.append("Cload_dclk dclk 0 {2f*cfac}")
    return "\n".join(lines) + "\n"


def latched_start(vdd):
    high = LATCHED["p1"] * vdd / 0.7
    text = [f".ic v({node})={0.0 if value == 0 else high:.4g}" for node, value in LATCHED.items()]
    return "\n".join(text) + "\n"


def kick_start():
    """A 10 uA pulse into p0 and out of n0, to start the ring from its balanced point."""
    return ("Ikick_p 0 p0 PULSE(0 10u 10p 10p 10p 30p 1)\n"
            "Ikick_n n0 0 PULSE(0 10u 10p 10p 10p 30p 1)\n")


def deck(title, schedule, vdd, table, supply_lines=None, extra="", max_step=MAX_STEP,
         vectors="v(p1) v(vring)", start="balanced", state=None):
    """A transient that steps the codes of schedule.

    A balanced start leaves every node at its operating point, so the buffers'
    coupling capacitors begin near their running charge. A latched start holds
    each p node equal to its n node. A state (node voltages) starts the deck
    where an earlier run stood. A run that stops short of its end writes its
    whole state to state.raw, so that it can be resumed.
    """
    sources, starts, total = code_sources(schedule, vdd)
    supply = supply_lines or f"Vdd avdd 0 {vdd:g}\n"
    if state is not None:
        begin = "* saved state\n" + restart_lines(state, supply + sources + extra)
    elif start == "latched":
        begin = "* latched start\n" + latched_start(vdd)
    else:
        begin = "* balanced start\n" + kick_start()
    text = (f"* {title}\n.include header.spice\n.include cells.spice\n"
            f".include $ROOT/spice/dco.sp\n\n{supply}\n{sources}\n{oscillator()}\n"
            f"{extra}\n{begin}\n"
            f".options method=trap\n"
            f".tran {max_step:.3e} {total:.6e} 0 {max_step:.3e}\n"
            f".control\nset wr_singlescale\nset wr_vecnames\nrun\n"
            f"wrdata {table} {vectors}\n{SAVE_ON_STALL.format(stop=total - 1e-12)}"
            f".endc\n.end\n")
    return text, starts, total


# The stalled run's points up to the stall, every node, for a resume.
SAVE_ON_STALL = ("let last = time[length(time) - 1]\nif last < {stop:.6e}\n"
                 "set filetype=binary\nwrite state.raw\nend\n")


def restart_lines(state, sources):
    """.ic lines of a saved state, but for the nodes that voltage sources drive."""
    driven = {"0", "gnd"}
    for line in sources.splitlines():
        words = line.split()
        if len(words) > 1 and words[0][0] in "Vv":
            driven.add(words[1].lower())
    return "".join(f".ic v({name})={value:.9g}\n" for name, value in sorted(state.items())
                   if name.lower() not in driven)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def run(rundir, tag, text, header=None, retries=RETRIES, resume=None):
    """One ngspice process in its own folder, with the wall time it took.

    KLU is used: with the default solver a steady run at bias codes 4 to 7
    cost up to four times as much CPU for the same iterations (49 s against
    12 s at bias 6, tt). The ladder loses the rungs above the corner's
    largest step (CORNER_STEP). A run that stalls is repeated on the next
    rung, with the default solver and last with a tight charge tolerance.
    retries may give another ladder, whose first step the deck's .tran
    carries.

    resume is (starts, remake, table) for a deck of segments that start at
    starts. A run that stalls after the start of a later segment goes on from
    the start of the segment it stalled in, on the next rung, with
    remake(index, moment, state) as its deck: segment index on, begun at the
    absolute time moment from the saved node voltages, its first segment cut
    to end where it did. The pieces are joined into table, so the wave reads
    as one run.
    """
    folder = pathlib.Path(rundir) / tag
    folder.mkdir(parents=True, exist_ok=True)
    for item in (".spiceinit", "header.spice", "cells.spice"):
        (folder / item).write_text((pathlib.Path(rundir) / item).read_text())
    if header is not None:
        (folder / "header.spice").write_text(header)
    placeholder = f"{retries[0][0]:.3e}"
    rungs = corner_rungs(corner_name(folder), retries)
    wall = time.time()

    place, origin, pieces = folder, 0.0, []
    for number, (step, options) in enumerate(rungs):
        attempt = text.replace(placeholder, f"{step:.3e}")
        attempt = attempt.replace(".options method=trap", f".options method=trap {options}")
        placed = sim.place_deck(attempt, place)
        (place / "state.raw").unlink(missing_ok=True)
        try:
            sim.run_ngspice(placed, place)
            break
        except RuntimeError as error:
            if "Timestep too small" not in str(error) or number == len(rungs) - 1:
                raise
            log = (place / "run.log").read_text()
            (folder / f"stalled{number}.log").write_text(log)
            found = STALL.search(log)
            at = origin + float(found.group(1)) if found else None
            where = f" at {at * 1e9:.2f} ns" if found else ""
            going = resume_point(resume, at, origin, place)
            if going is None:
                print(f"# {tag}: time step stalled{where} with a {step * 1e12:.0f} ps maximum "
                      f"step{' under KLU' if 'klu' in options else ''}, repeated", flush=True)
                continue

            # go on from the start of the segment that stalled
            index, moment, state = going
            starts, remake, table = resume
            print(f"# {tag}: time step stalled{where} with a {step * 1e12:.0f} ps maximum "
                  f"step{' under KLU' if 'klu' in options else ''}, resumed from "
                  f"{moment * 1e9:.2f} ns (segment {index})", flush=True)
            kept = place / f"{table}.piece{number}"
            (place / table).replace(kept)
            pieces.append((kept, origin, moment))
            place = folder / f"resume{number + 1}"
            place.mkdir(exist_ok=True)
            for item in (".spiceinit", "header.spice", "cells.spice"):
                (place / item).write_text((folder / item).read_text())
            text, origin = remake(index, moment, state), moment
    if pieces:
        pieces.append((place / resume[2], origin, None))
        join_tables(pieces, folder / resume[2])
    return folder, time.time() - wall


def resume_point(resume, at, origin, place):
    """(segment, moment, state) to go on from after a stall at `at`, or None.

    A stall within the segment that the stalled run began in gains nothing,
    so that run is repeated whole.
    """
    if resume is None or at is None or not (place / "state.raw").exists():
        return None
    import mismatch_deck
    starts = resume[0]
    index = max(k for k, start in enumerate(starts) if start <= at)
    if starts[index] <= origin + 1e-15:
        (place / "state.raw").unlink()
        return None
    moment, state = mismatch_deck.read_state(place / "state.raw", starts[index] - origin)
    (place / "state.raw").unlink()
    return index, origin + moment, state


def join_tables(pieces, path):
    """One wrdata table from the pieces (file, origin, end) of a resumed run.

    Each piece's times are moved by its origin and cut before its end, which
    is the next piece's origin.
    """
    header, rows = None, []
    for source, origin, end in pieces:
        lines = pathlib.Path(source).read_text().splitlines()
        if not lines:
            raise ValueError(f"{source}: empty table")
        if header is None:
            header = lines[0]
        elif lines[0].split() != header.split():
            raise ValueError(f"{source}: vectors differ from the first piece")
        for line in lines[1:]:
            fields = line.split()
            if not fields:
                continue
            moment = float(fields[0]) + origin
            # a row within a femtosecond of the next piece's origin is that point
            if end is not None and moment >= end - 1e-15:
                break
            rows.append(f"{moment:.15e} " + " ".join(fields[1:]))
    pathlib.Path(path).write_text(header + "\n" + "\n".join(rows) + "\n")


def frequencies(folder, table, starts, schedule, window=1.0e-9, settle=0.1e-9,
                slow=None):
    """Frequency of each segment on p1 at vring/2, over its last window.

    A segment may give its own window. A segment slower than three edges a
    window is measured over its last three rising edges instead, if they come
    after its first settle. The whole segment less its settle would take in
    the ring's start or a bias step's settling, which read bias 0 at ss_cold
    7 % fast. A segment with fewer edges reads slow when slow is given, and
    the call fails otherwise.
    """
    data = waves.read_wrdata(pathlib.Path(folder) / table)
    level = data["v(vring)"] / 2
    rises = edges.crossings(data["time"], data["v(p1)"] - level, 0.0, "rise")
    found = []
    for start, segment in zip(starts, schedule):
        stop = min(start + segment["length"], data["time"][-1])
        span = (stop - min(segment.get("window", window), segment["length"]), stop)
        try:
            value = segments.window_frequencies(data["time"], data["v(p1)"], level, [span])
        except ValueError as error:
            if "rising edges" not in str(error):
                raise
            late = rises[(rises >= start + settle) & (rises <= stop)]
            span = (late[-3], stop) if late.size >= 3 else (start + settle, stop)
            try:
                value = segments.window_frequencies(data["time"], data["v(p1)"], level, [span])
            except ValueError as error:
                if slow is None or "rising edges" not in str(error):
                    raise
                value = [slow]
        found.append(float(value[0]))
    return found


def ring_frequencies(folder, table, starts, schedule):
    """Frequency of each segment over its own window, on every ring node."""
    data = waves.read_wrdata(pathlib.Path(folder) / table)
    nodes = {node: data[f"v({node})"] for node in RING}
    level = data["v(vring)"] / 2
    found = []
    for start, segment in zip(starts, schedule):
        stop = start + segment["length"]
        # the deck's stop time carries seven digits
        if stop > data["time"][-1] + 1e-12:
            raise ValueError(f"segment ending at {stop:.4e} s lies past the wave")
        span = (stop - segment["window"], min(stop, data["time"][-1]))
        found.append(tuning.ring_frequency(data["time"], nodes, level, span))
    return found

#!/usr/bin/env python3
# ==============================================================================
# timing.py           Start-up and ratio switch timing of the model
# ==============================================================================
"""Start-up and divide-ratio switch of the model, as an event table and two plots."""
import argparse
import csv
import math
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent.parent

MODEL_SOURCES = ["model_params.sv", "refrx_model.sv", "dco_model.sv", "div_model.sv",
                 "bbpd_model.sv", "edge_counter_model.sv", "qec_model.sv", "rhoquad_model.sv"]
REF_PERIOD_NS = 4.0
HUNG_SECONDS  = 300
LIMIT_CYCLES  = 5000                     # reference cycles allowed for each lock
DWELL_CYCLES  = 250                      # locked before the MODE write
TAIL_CYCLES   = 250                      # after the relock
RATIOS        = {0: 12, 1: 14, 2: 16}

COLUMNS = ["time_ns", "rst_n", "step", "bias_settle", "bias", "medium", "fine", "trim", "chop",
           "div_sel", "div_restart", "lock", "loss_of_lock", "cal_fail", "freq_ghz", "error_ppm"]
BITS    = ("rst_n", "bias_settle", "chop", "div_restart", "lock", "loss_of_lock", "cal_fail")
RANGES  = {"step": (0, 6), "bias": (0, 15), "medium": (0, 31), "trim": (0, 31), "div_sel": (0, 2)}
REALS   = ("time_ns", "fine", "freq_ghz", "error_ppm")

IDLE, BIAS, BAND, ACQUIRE, TRACK, TRIM, FAIL = range(7)
STEP_NAMES = {IDLE: "idle", BIAS: "bias", BAND: "band", ACQUIRE: "acquire", TRACK: "track",
              TRIM: "trim", FAIL: "fail"}

# steps entered, in order, from reset release and from the MODE write
START_STEPS  = [(BIAS, "bias step"), (BAND, "band search"), (ACQUIRE, "band found, acquire"),
                (TRACK, "track"), (TRIM, "first lock, trim"), (ACQUIRE, "trim done, acquire"),
                (TRACK, "track")]
SWITCH_STEPS = [(BAND, "band search"), (ACQUIRE, "band found, acquire"), (TRACK, "track"),
                (TRIM, "first lock, trim"), (ACQUIRE, "trim done, acquire"), (TRACK, "track")]

START_WAVES  = ("rst_n", "bias_settle", "div_restart", "lock", "loss_of_lock")
SWITCH_WAVES = ("bias_settle", "div_restart", "lock", "loss_of_lock")

RESULT_LINE = re.compile(r"^result (\w+) (-?\d+)$")


class TraceError(RuntimeError):
    """A run or trace that gives no timing."""


# ------------------------------------------------------------------------------
# Trace
# ------------------------------------------------------------------------------
def read_trace(path):
    """Rows of the trace as dicts, every field checked."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TraceError(f"{path}: no trace")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != COLUMNS:
        raise TraceError(f"{path}: header is not {','.join(COLUMNS)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise TraceError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
        row = {}
        for name, field in zip(COLUMNS, fields):
            try:
                row[name] = float(field) if name in REALS else int(field)
            except ValueError:
                raise TraceError(f"{path}:{number}: unreadable {name} {field!r}") from None
        for name in BITS:
            if row[name] not in (0, 1):
                raise TraceError(f"{path}:{number}: {name} is {row[name]}")
        for name, (low, high) in RANGES.items():
            if not low <= row[name] <= high:
                raise TraceError(f"{path}:{number}: {name} {row[name]} outside {low} to {high}")
        if rows and row["time_ns"] <= rows[-1]["time_ns"]:
            raise TraceError(f"{path}:{number}: time does not increase")
        rows.append(row)
    if len(rows) < 2:
        raise TraceError(f"{path}: fewer than two rows")
    return rows


def rises(rows, name, after=float("-inf")):
    """Times at which a bit goes from 0 to 1, later than after."""
    return [row["time_ns"] for previous, row in zip(rows, rows[1:])
            if previous[name] == 0 and row[name] == 1 and row["time_ns"] > after]


def falls(rows, name, after=float("-inf")):
    return [row["time_ns"] for previous, row in zip(rows, rows[1:])
            if previous[name] == 1 and row[name] == 0 and row["time_ns"] > after]


def at(rows, time_ns):
    return next(row for row in rows if row["time_ns"] == time_ns)


# ------------------------------------------------------------------------------
# Events
# ------------------------------------------------------------------------------
def step_changes(rows, start, end=float("inf")):
    """(time, new step, row) of each step change in start < t <= end."""
    return [(row["time_ns"], row["step"], row) for previous, row in zip(rows, rows[1:])
            if row["step"] != previous["step"] and start < row["time_ns"] <= end]


def match_steps(changes, expected, where):
    """Events of the step changes, which must be exactly the expected ones."""
    found = [step for _, step, _ in changes]
    wanted = [step for step, _ in expected]
    if found != wanted:
        names = " ".join(STEP_NAMES[step] for step in found) or "none"
        raise TraceError(f"{where}: steps {names}, expected "
                         f"{' '.join(STEP_NAMES[step] for step in wanted)}")
    events = []
    for (time_ns, step, row), (_, name) in zip(changes, expected):
        note = ""
        if name.startswith("band found"):
            note = f"bias {row['bias']}, medium {row['medium']}"
        elif name.startswith("trim done"):
            note = f"trim {row['trim']}"
        elif name.startswith("first lock"):
            note = f"fine {row['fine']:.2f}"
        events.append((name, time_ns, note))
    return events


def medium_half(rows, events):
    """The fall of bias_settle inside the band search, placed among the events."""
    names = [name for name, _, _ in events]
    band = names.index("band search")
    begin, end = events[band][1], events[band + 1][1]
    found = [t for t in falls(rows, "bias_settle", begin) if t < end]
    if len(found) != 1:
        raise TraceError(f"bias_settle fell {len(found)} times in the band search at "
                         f"{begin:.3f} ns")
    events.insert(band + 1, ("band search, medium half", found[0], "bias_settle low"))


def extract_events(rows):
    """Start-up and switch events as (name, time_ns, note), with the origins.

    Returns (start_events, switch_events, release_ns, write_ns).
    """
    if any(row["cal_fail"] for row in rows):
        raise TraceError("cal_fail was asserted")
    released = rises(rows, "rst_n")
    if rows[0]["rst_n"] != 0 or len(released) != 1:
        raise TraceError("the trace must start in reset and release it exactly once")
    release = released[0]
    if rows[0]["lock"] or any(row["lock"] for row in rows if row["time_ns"] <= release):
        raise TraceError("lock asserted in reset")

    # start-up, up to the reported lock
    locked = rises(rows, "lock", release)
    if not locked:
        raise TraceError("lock never asserted")
    start = match_steps(step_changes(rows, release, locked[0]), START_STEPS, "start-up")
    start.insert(0, ("reset released", release, ""))
    medium_half(rows, start)
    lock_row = at(rows, locked[0])
    start.append(("lock asserted", locked[0], f"{lock_row['error_ppm']:+.0f} ppm"))

    # MODE write, taken on the edge where div_sel moves
    writes = [row for previous, row in zip(rows, rows[1:])
              if row["div_sel"] != previous["div_sel"] and row["time_ns"] > locked[0]]
    if not writes:
        raise TraceError("no ratio switch after lock")
    write = writes[0]["time_ns"]
    before = at(rows, max(row["time_ns"] for row in rows if row["time_ns"] < write))
    dropped = falls(rows, "lock", locked[0])
    if not dropped:
        raise TraceError("lock never fell after the ratio switch")
    if dropped[0] < write:
        raise TraceError(f"lock fell at {dropped[0]:.3f} ns, before the ratio switch at "
                         f"{write:.3f} ns")
    switch = [("MODE write", write, f"x{RATIOS[before['div_sel']]} to "
                                     f"x{RATIOS[writes[0]['div_sel']]}"),
              ("lock deasserted", dropped[0], "")]

    # relock
    relocked = rises(rows, "lock", dropped[0])
    if not relocked:
        raise TraceError("no relock after the ratio switch")
    switch += match_steps(step_changes(rows, write, relocked[0]), SWITCH_STEPS, "switch")
    medium_half(rows, switch)
    relock_row = at(rows, relocked[0])
    switch.append(("lock asserted", relocked[0], f"{relock_row['error_ppm']:+.0f} ppm"))

    for part in (start, switch):
        times = [time_ns for _, time_ns, _ in part]
        if times != sorted(times):
            order = ", ".join(name for name, _, _ in sorted(part, key=lambda event: event[1]))
            raise TraceError(f"events out of order: {order}")
    if len(writes) > 1 and writes[1]["time_ns"] <= relocked[0]:
        raise TraceError("div_sel moved again before the relock")
    if any(row["loss_of_lock"] for row in rows if row["time_ns"] <= relocked[0]):
        raise TraceError("loss_of_lock set before the relock")
    return start, switch, release, write


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
def edge_count(since_ns):
    """ref_clk edges from an origin to an event on an edge, the event's own included."""
    return math.ceil(since_ns / REF_PERIOD_NS - 1e-6)


def event_table(events, origin, title):
    """Fixed-width table of events from origin, in us and ref_clk edges after it."""
    lines = [title,
             f"  {'event':<28s} {'time (us)':>10s} {'since (us)':>10s} {'edge':>6s}  codes"]
    previous = origin
    for name, time_ns, note in events:
        lines.append(f"  {name:<28s} {(time_ns - origin) * 1e-3:10.3f} "
                     f"{(time_ns - previous) * 1e-3:10.3f} "
                     f"{edge_count(time_ns - origin):6d}  {note}")
        previous = time_ns
    return lines


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
def parse_results(text, returncode):
    """Result lines of the testbench; any other line voids the run."""
    if returncode != 0:
        raise TraceError(f"vvp exited {returncode}:\n{text.strip()[-2000:]}")
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = RESULT_LINE.match(line)
        if not match:
            raise TraceError(f"unparsed line {line!r}")
        if match.group(1) in found:
            raise TraceError(f"{match.group(1)} printed twice")
        found[match.group(1)] = int(match.group(2))
    if found.get("done") != 1:
        raise TraceError("the run did not finish")
    if found.get("assertions") != 0:
        raise TraceError(f"{found.get('assertions', 'unknown')} model assertions")
    if found.get("start_locked") != 1:
        raise TraceError("no lock after the cold start")
    if found.get("relocked") != 1:
        raise TraceError("no relock after the ratio switch")
    return found


def build(rundir, fitted):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise TraceError(f"missing tool: {tool}")
    sources = [ROOT / "model" / name for name in MODEL_SOURCES]
    sources += sorted((ROOT / "rtl").glob("*.sv")) + [HERE / "timing_tb.sv"]
    image = rundir / "timing_tb.vvp"
    if fitted:
        if not (fitted / "fitted_params.svh").is_file():
            raise TraceError(f"no fitted_params.svh in {fitted}")
        include = ["-DFITTED_PARAMS", "-I", str(fitted)]
    else:
        include = ["-I", str(ROOT / "model")]
    command = ["iverilog", "-g2012", *include, "-s", "timing_tb", "-o", str(image),
               *map(str, sources)]
    result = subprocess.run(command, cwd=rundir, capture_output=True, text=True,
                            timeout=HUNG_SECONDS)
    if result.returncode != 0 or not image.exists():
        raise TraceError(f"the testbench does not compile:\n{result.stderr.strip()[-2000:]}")
    return image


def simulate(image, rundir, corner, start_ratio, switch_ratio):
    trace = rundir / "trace.csv"
    trace.unlink(missing_ok=True)
    command = ["vvp", "-n", str(image), f"+corner={corner}", f"+trace={trace}",
               f"+start={start_ratio}", f"+switch={switch_ratio}", f"+limit={LIMIT_CYCLES}",
               f"+dwell={DWELL_CYCLES}", f"+tail={TAIL_CYCLES}"]
    try:
        result = subprocess.run(command, cwd=rundir, capture_output=True, text=True,
                                timeout=HUNG_SECONDS)
    except subprocess.TimeoutExpired:
        raise TraceError(f"hung past {HUNG_SECONDS} s") from None
    (rundir / "run.log").write_text(f"$ {' '.join(command)}\n{result.stdout}{result.stderr}")
    found = parse_results(result.stdout + result.stderr, result.returncode)
    rows = read_trace(trace)
    if found.get("rows") != len(rows):
        raise TraceError(f"the testbench wrote {found.get('rows')} rows, the trace holds "
                         f"{len(rows)}")
    return rows


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------
STEP_COLOURS = {IDLE: "0.85", BIAS: "#c9b3d9", BAND: "#f2c48d", ACQUIRE: "#a9cfe8",
                TRACK: "#b5dcb0", TRIM: "#e8a9a9", FAIL: "0.4"}
CODE_COLOURS = (("bias", "C4"), ("medium", "C1"), ("fine", "C2"), ("trim", "C3"))
LEVEL        = 1.3                       # spacing of the rows of bits


def segments(times, values):
    """(start, end, value) of each run of equal values."""
    runs, first = [], 0
    for index in range(1, len(values) + 1):
        if index == len(values) or values[index] != values[first]:
            runs.append((times[first], times[min(index, len(values) - 1)], values[first]))
            first = index
    return runs


def bus(axis, times, values, level, labels):
    """A bus row: two rails, a crossing at each change and the value in each run."""
    height = 0.9
    for start, end, value in segments(times, values):
        lean = min(0.02, (end - start) / 4)
        axis.plot([start, start + lean, end - lean, end], [level + height / 2, level + height,
                  level + height, level + height / 2], color="k", linewidth=0.8)
        axis.plot([start, start + lean, end - lean, end], [level + height / 2, level, level,
                  level + height / 2], color="k", linewidth=0.8)
        axis.text((start + end) / 2, level + height / 2, labels(value), ha="center",
                  va="center", fontsize=7)


def plot(rows, origin, span, waves, events, title, path):
    """Steps, bits and div_sel, frequency error and codes over span (us from origin)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Patch

    low, high = span
    chosen = [row for row in rows if low <= (row["time_ns"] - origin) * 1e-3 <= high]
    times = [(row["time_ns"] - origin) * 1e-3 for row in chosen]
    figure, axes = plt.subplots(3, 1, figsize=(9.0, 5.0), dpi=100, sharex=True,
                                gridspec_kw={"height_ratios": [1.6, 1.0, 1.0]})

    # steps, bits and div_sel
    axis = axes[0]
    top = (len(waves) + 1) * LEVEL
    for start, end, step in segments(times, [row["step"] for row in chosen]):
        axis.fill_between([start, end], top, top + 0.9, color=STEP_COLOURS[step], linewidth=0)
        if end - start > 0.06 * (high - low):
            axis.text((start + end) / 2, top + 0.45, STEP_NAMES[step], ha="center", va="center",
                      fontsize=7)
    for index, name in enumerate(waves):
        level = (len(waves) - index) * LEVEL
        axis.step(times, [level + 0.9 * row[name] for row in chosen], where="post", color="k",
                  linewidth=0.8)
        axis.text(low - 0.01 * (high - low), level + 0.45, name, ha="right", va="center",
                  fontsize=7)
    bus(axis, times, [row["div_sel"] for row in chosen], 0.0, lambda mode: f"x{RATIOS[mode]}")
    axis.text(low - 0.01 * (high - low), 0.45, "div_sel", ha="right", va="center", fontsize=7)
    axis.text(low - 0.01 * (high - low), top + 0.45, "step", ha="right", va="center", fontsize=7)
    axis.set_ylim(-0.2, top + 1.0)
    axis.set_yticks([])
    shown = sorted({row["step"] for row in chosen})
    figure.legend(handles=[Patch(color=STEP_COLOURS[step], label=STEP_NAMES[step])
                           for step in shown],
                  loc="upper center", bbox_to_anchor=(0.5, 0.945), ncol=len(shown), fontsize=7,
                  frameon=False)
    figure.suptitle(title, fontsize=9, y=0.99)

    # frequency error
    axis = axes[1]
    axis.plot(times, [row["error_ppm"] * 1e-4 for row in chosen], color="C0", linewidth=0.8)
    axis.set_yscale("symlog", linthresh=0.1, linscale=0.6)
    axis.set_yticks([-10, -1, -0.1, 0, 0.1, 1, 10])
    axis.set_yticklabels(["-10", "-1", "-0.1", "0", "0.1", "1", "10"])
    axis.set_ylabel("DCO error (%)", fontsize=8)
    axis.grid(True, linewidth=0.3)

    # codes
    axis = axes[2]
    for name, colour in CODE_COLOURS:
        axis.step(times, [row[name] for row in chosen], where="post", color=colour,
                  linewidth=0.9, label=name)
    axis.set_ylim(-2, 66)
    axis.set_ylabel("code", fontsize=8)
    axis.legend(loc="upper left", ncol=4, fontsize=7, frameon=False)
    axis.grid(True, linewidth=0.3)
    axis.set_xlabel("time (us)", fontsize=8)
    axis.set_xlim(low, high)

    # reported lock
    lock_level = (len(waves) - list(waves).index("lock")) * LEVEL
    for name, time_ns, _ in events:
        if name != "lock asserted":
            continue
        moment = (time_ns - origin) * 1e-3
        for axis in axes:
            axis.axvline(moment, color="k", linestyle=":", linewidth=0.8)
        axes[0].text(moment - 0.01 * (high - low), lock_level + 0.45, f"lock {moment:.2f} us",
                     ha="right", va="center", fontsize=7)
    for axis in axes:
        axis.tick_params(labelsize=7)

    figure.subplots_adjust(left=0.09, right=0.98, top=0.88, bottom=0.09, hspace=0.12)
    figure.savefig(path, metadata={"Description": "Generated by benches/timing/timing.py "
                                                  "from a model run (make timing)"})
    plt.close(figure)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=str(ROOT / "build" / "timing"))
    parser.add_argument("--start", type=int, choices=(12, 14, 16), default=14)
    parser.add_argument("--switch", type=int, choices=(12, 14, 16), default=16)
    parser.add_argument("--fitted", help="folder of a model bench's fitted_params.svh, "
                                         "in place of the recorded set model/params/CORNER.svh")
    parser.add_argument("--startup-plot")
    parser.add_argument("--switch-plot")
    args = parser.parse_args(argv)
    if args.start == args.switch:
        parser.error("--start and --switch must differ")

    wall = time.monotonic()
    rundir = pathlib.Path(args.dir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    try:
        image = build(rundir, pathlib.Path(args.fitted).resolve() if args.fitted else None)
        rows = simulate(image, rundir, args.corner, args.start, args.switch)
        start, switch, release, write = extract_events(rows)
    except (TraceError, OSError, subprocess.TimeoutExpired) as error:
        print(f"timing bench error: {error}", file=sys.stderr)
        return 1

    source = (f"fitted set {args.fitted}" if args.fitted
              else f"recorded set model/params/{args.corner}.svh")
    print(f"model at {args.corner} ({source}), x{args.start} to x{args.switch}, "
          f"trace {rundir / 'trace.csv'} ({len(rows)} rows)")
    for line in event_table(start, release, "start-up, from reset release"):
        print(line)
    for line in event_table(switch, write, "ratio switch, from the MODE write"):
        print(line)
    print(f"lock_time_us = {(start[-1][1] - release) * 1e-3:.3f}")
    print(f"relock_time_us = {(switch[-1][1] - write) * 1e-3:.3f}")

    end = (start[-1][1] - release) * 1e-3
    if args.startup_plot:
        plot(rows, release, (-0.1, end + 0.6), START_WAVES, start,
             f"Cold start at x{args.start}, model at {args.corner} with the RTL, from reset "
             "release", args.startup_plot)
        print(f"plot {args.startup_plot}")
    if args.switch_plot:
        plot(rows, write, (-0.5, (switch[-1][1] - write) * 1e-3 + 0.6), SWITCH_WAVES, switch,
             f"MODE write x{args.start} to x{args.switch} and relock, model at {args.corner} "
             "with the RTL, from the write", args.switch_plot)
        print(f"plot {args.switch_plot}")

    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    cpu = sum(part.ru_utime + part.ru_stime for part in usage)
    print(f"cpu_seconds = {cpu:.2f} (iverilog, vvp and this script), wall {time.monotonic() - wall:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ==============================================================================
# crossings.py        Block benches at the corner crossings
# ==============================================================================
"""Run each block's shortest bench at the crossings of the corner ranges.

Every run is one standalone bench at a base corner of the locked limits with
some of its values replaced (--set), one ngspice process at a time and at
most --jobs runs side by side. Each figure is judged against its row of the
limits file where one applies, or against the bench's own criterion, and the
table is written as text and reStructuredText with each run's CPU time.
Exit status: 0 every criterion met, 1 a criterion missed, 2 a run failed or a
judged figure is missing or unreadable.
Usage: crossings.py [--dir DIR] [--jobs 3] [--crossing NAME ...] [--bench NAME ...]
       crossings.py --table DIR   (tabulate the logs of an earlier run again)
"""
import argparse
import concurrent.futures
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import corners  # noqa: E402
from measure import margins  # noqa: E402

LIMITS = ROOT / "signoff" / "rhoquad.limits.toml"

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------
# Slow and cold is the ss_cold corner already, so it is not repeated here.
CROSSINGS = {
    "ff_hot_low_vdd": {"base": "ff_hot", "set": {"vdd": 0.665},
                       "about": "ff, 0.665 V, 100 C, passives of ff_hot"},
    "ss_low_rc":      {"base": "ss", "set": {"rfac": 0.8, "cfac": 0.8},
                       "about": "ss, 0.665 V, 100 C, rfac = cfac = 0.8"},
    "ff_high_rc":     {"base": "ff", "set": {"rfac": 1.2, "cfac": 1.2},
                       "about": "ff, 0.735 V, 0 C, rfac = cfac = 1.2"},
}


# ------------------------------------------------------------------------------
# Criteria
# ------------------------------------------------------------------------------
def row(name):
    """A criterion from a [[spec]] row of the locked limits."""
    found = margins.read_rows(LIMITS)[name]
    criterion = {"source": f"row {name}", "figure": found["figure"].split(".", 1)[1]}
    criterion.update({key: found[key] for key in ("min", "max") if key in found})
    return criterion


def own(figure, low=None, high=None, why=""):
    """A bench's own pass criterion."""
    criterion = {"source": f"own: {why}" if why else "own", "figure": figure}
    if low is not None:
        criterion["min"] = low
    if high is not None:
        criterion["max"] = high
    return criterion


def shown(figure):
    """A figure printed beside the judged ones, with no limit."""
    return {"source": "reported", "figure": figure}


def ratio(figure, divide):
    return own(figure, divide * 0.99, divide * 1.01, f"period {divide} clocks within 1 %")


def deck_bench(deck):
    return ["benches/sim.py", f"benches/{deck}.sp"]


# Longest first, so that the three tuning runs start together. The duty,
# quadrature, DCO, model and loop benches and the divider recovery and restart
# runs are left out, to hold the whole run within 90 CPU-minutes.
BENCHES = {
    "tuning": {
        "command": ["benches/tuning/tuning.py", "--processes", "1"],
        "checks": [lambda: row("range_low"), lambda: row("range_high"),
                   lambda: row("band_overlap"), lambda: shown("margin_low_pct"),
                   lambda: shown("margin_high_pct")]},
    "fine": {
        "command": ["benches/fine/fine.py"],
        "checks": [lambda: row("fine_step"), lambda: row("fine_monotonic"),
                   lambda: own("drift_margin_pct", 0.3, None, "plan's drift margin"),
                   lambda: shown("freq_ghz")]},
    # Run only where the bbpd block deck misjudges its 2 ps lead at the
    # crossing but not at the base corner, to hold the CPU budget. At ff and
    # ff_hot the deck misjudges it already.
    "detector": {
        "at": ["ss_low_rc"],
        "command": ["benches/detector/detector.py"],
        "checks": [lambda: own("sign_errors", 0, 0, "lock_sign row's 2 ps threshold"),
                   lambda: shown("flip_last_early_ps"), lambda: shown("flip_first_late_ps")]},
    "edge_counter": {
        "command": deck_bench("edge_counter"),
        "checks": [lambda: own("count_miss", 0, 0, "counts every edge"),
                   lambda: own("hold_change", 0, 0, "holds through restart"),
                   lambda: own("rerun_change", 0, 0, "holds with the gate closed"),
                   lambda: shown("margin_mv")]},
    "div678": {
        "command": deck_bench("div678"),
        "checks": [lambda: ratio("period_ratio_6", 6), lambda: ratio("period_ratio_7", 7),
                   lambda: ratio("period_ratio_8", 8), lambda: shown("skew_max_ps")]},
    "div2": {
        "command": deck_bench("div2"),
        "checks": [lambda: ratio("period_ratio_first", 2),
                   lambda: ratio("period_ratio_second", 2), lambda: shown("fdco_ghz")]},
    "qec_detect": {
        "command": deck_bench("qec_detect"),
        "checks": [lambda: own("qec_ok", 1, 1, "four decisions right"),
                   lambda: shown("offset_chopped_deg")]},
    "powerup": {
        "command": ["benches/powerup/powerup.py"],
        "checks": [lambda: own("bias_step_up_ns", None, 500.0, "within the bias-settle step"),
                   lambda: own("bias_step_down_ns", None, 500.0, "within the bias-settle step"),
                   lambda: shown("powerup_us"), lambda: shown("release_step_pct")]},
    "clkbuf": {
        "command": deck_bench("clkbuf"),
        "checks": [lambda: own("duty_pct", 47.0, 53.0, "duty rows' limits on one buffer"),
                   lambda: own("stopped_swing_mv", None, 100.0, "no edges with the ring stopped"),
                   lambda: shown("delay_rise_ps"), lambda: shown("delay_fall_ps")]},
    "refrx": {
        "command": deck_bench("refrx"),
        "checks": [lambda: own("xin_margin_mv", 0.0, None, "input crosses its trip point"),
                   lambda: shown("duty_pct"), lambda: shown("settle_ns")]},
    "bbpd": {
        "command": deck_bench("bbpd"),
        "checks": [lambda: own("early_ok", 1, 1, "2 ps lead decided early"),
                   lambda: own("late_ok", 1, 1, "2 ps lag decided late"),
                   lambda: shown("tclk2q_ps")]},
    "bias_ref": {
        "command": deck_bench("bias_ref"),
        "checks": [lambda: shown("leg_ua"), lambda: shown("leg_per_volt")]},
}


# ------------------------------------------------------------------------------
# Figures and verdicts
# ------------------------------------------------------------------------------
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_figures(text):
    """Every 'name = number' line of a bench's output as {name: [values]}.

    A value that is no number or not finite is kept as nan, so that the
    verdict fails it.
    """
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            value = math.nan
        found.setdefault(match.group(1), []).append(value)
    return found


def verdict(criterion, values):
    """(value, status) of one criterion, status 'met', 'MISS', 'MISSING' or 'shown'.

    A figure printed more than once is judged at its worst value.
    """
    if not values:
        return None, "MISSING"
    if any(not math.isfinite(value) for value in values):
        return math.nan, "MISSING"
    if "min" not in criterion and "max" not in criterion:
        return values[-1], "shown"
    worst = margins.worst(criterion, values)
    return worst, "met" if margins.margin(criterion, worst) >= 0 else "MISS"


def judge(bench, figures):
    """One line for each check of a bench, from its figures."""
    lines = []
    for make in BENCHES[bench]["checks"]:
        criterion = make()
        value, status = verdict(criterion, figures.get(criterion["figure"], []))
        lines.append({"figure": criterion["figure"], "value": value, "status": status,
                      "min": criterion.get("min"), "max": criterion.get("max"),
                      "source": criterion["source"]})
    return lines


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def command(bench, crossing, rundir):
    chosen = CROSSINGS[crossing]
    line = [sys.executable] + BENCHES[bench]["command"] + ["--corner", chosen["base"]]
    for key, value in chosen["set"].items():
        line += ["--set", f"{key}={value:g}"]
    return line + ["--dir", str(rundir)]


def plan(benches, chosen):
    """(bench, crossing) pairs to run, longest bench first."""
    return [(bench, crossing) for bench in BENCHES if bench in benches
            for crossing in CROSSINGS if crossing in chosen
            and crossing in BENCHES[bench].get("at", CROSSINGS)]


def run_one(bench, crossing, top):
    """Run one bench at one crossing; its record, with the CPU of its process tree."""
    rundir = pathlib.Path(top) / crossing / bench
    rundir.mkdir(parents=True, exist_ok=True)
    line = command(bench, crossing, rundir / "run")
    start = time.monotonic()
    with open(rundir / "stdout.txt", "w") as out, open(rundir / "stderr.txt", "w") as err:
        process = subprocess.Popen(line, cwd=ROOT, stdout=out, stderr=err)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    record = {"bench": bench, "crossing": crossing, "command": " ".join(line[1:]),
              "exit": process.returncode, "cpu_seconds": usage.ru_utime + usage.ru_stime,
              "wall_seconds": time.monotonic() - start}
    (rundir / "record.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def collect(top, record):
    """A run's record with its judged lines, read back from its folder."""
    rundir = pathlib.Path(top) / record["crossing"] / record["bench"]
    text = (rundir / "stdout.txt").read_text()
    record = dict(record)
    record["lines"] = judge(record["bench"], read_figures(text))
    if record["exit"] != 0:
        tail = (rundir / "stderr.txt").read_text().strip().splitlines()[-3:]
        record["error"] = " ".join(tail) or f"exit {record['exit']}"
    return record


def load_records(top):
    records = []
    for crossing in CROSSINGS:
        for bench in BENCHES:
            path = pathlib.Path(top) / crossing / bench / "record.json"
            if path.exists():
                records.append(json.loads(path.read_text()))
    if not records:
        raise SystemExit(f"{top}: no run records")
    return records


def outcome(records):
    """Exit status of a set of judged records."""
    statuses = {line["status"] for record in records for line in record["lines"]}
    if any(record["exit"] != 0 for record in records) or "MISSING" in statuses:
        return 2
    return 1 if "MISS" in statuses else 0


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
def number(value):
    if value is None:
        return ""
    if isinstance(value, float) and not math.isfinite(value):
        return "nan"
    return f"{value:.4g}"


def limit(line):
    if line["min"] is not None and line["max"] is not None:
        return (f"= {number(line['min'])}" if line["min"] == line["max"]
                else f"{number(line['min'])} to {number(line['max'])}")
    if line["min"] is not None:
        return f"at least {number(line['min'])}"
    if line["max"] is not None:
        return f"at most {number(line['max'])}"
    return ""


def status(record, line):
    if record["exit"] != 0:
        return "RUN FAILED" if line["status"] == "MISSING" else f"{line['status']} (run failed)"
    return line["status"]


def rows_of(records, crossing):
    out = []
    for record in records:
        if record["crossing"] != crossing:
            continue
        for index, line in enumerate(record["lines"]):
            cpu = f"{record['cpu_seconds'] / 60:.2f}" if index == 0 else ""
            out.append([record["bench"] if index == 0 else "", line["figure"],
                        number(line["value"]), limit(line), line["source"],
                        status(record, line), cpu])
    return out


HEADS = ["bench", "figure", "value", "limit", "criterion", "status", "CPU-min"]


def text_table(records, heading):
    out = [heading, ""]
    for crossing, chosen in CROSSINGS.items():
        rows = rows_of(records, crossing)
        if not rows:
            continue
        cpu = sum(r["cpu_seconds"] for r in records if r["crossing"] == crossing) / 60
        out += [f"{crossing}: {chosen['about']} ({cpu:.1f} CPU-minutes)"]
        widths = [max(len(str(cells[k])) for cells in rows + [HEADS]) for k in range(len(HEADS))]
        for cells in [HEADS] + rows:
            out.append("  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip())
        out.append("")
    total = sum(record["cpu_seconds"] for record in records) / 60
    out.append(f"total {total:.1f} CPU-minutes in {len(records)} runs")
    return "\n".join(out) + "\n"


def rst_table(records, heading):
    out = [f".. Generated by benches/crossings/crossings.py (make crossings); {heading}", ""]
    for crossing, chosen in CROSSINGS.items():
        rows = rows_of(records, crossing)
        if not rows:
            continue
        out += [f"The following table gives the crossing {crossing} ({chosen['about']}).", "",
                ".. list-table::", "   :header-rows: 1", ""]
        for cells in [HEADS] + rows:
            out.append(f"   * - {cells[0]}" if cells[0] else "   * -")
            out += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
        out.append("")
    return "\n".join(out)


def write_tables(top, records, heading):
    top = pathlib.Path(top)
    (top / "crossings.txt").write_text(text_table(records, heading))
    (top / "crossings.rst").write_text(rst_table(records, heading))
    (top / "result.json").write_text(json.dumps(records, indent=1) + "\n")


def revision():
    try:
        found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               cwd=ROOT, capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {found}" + (" with local changes" if dirty.strip() else "")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=str(ROOT / "build" / "crossings"))
    parser.add_argument("--jobs", "-j", type=int, default=3, help="bench runs side by side")
    parser.add_argument("--crossing", action="append", choices=sorted(CROSSINGS))
    parser.add_argument("--bench", action="append", choices=list(BENCHES))
    parser.add_argument("--table", metavar="DIR", help="tabulate an earlier run's folder again")
    args = parser.parse_args(argv)

    if args.table:
        top = pathlib.Path(args.table)
        records = [collect(top, record) for record in load_records(top)]
        heading = (top / "heading.txt").read_text().strip() if (top / "heading.txt").exists() else ""
    else:
        top = pathlib.Path(args.dir)
        top.mkdir(parents=True, exist_ok=True)
        heading = f"{revision()}, crossings.py -j {args.jobs}, schematic"
        (top / "heading.txt").write_text(heading + "\n")
        jobs = plan(args.bench or list(BENCHES), args.crossing or list(CROSSINGS))
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = [pool.submit(run_one, bench, crossing, top) for bench, crossing in jobs]
            records = []
            for future in concurrent.futures.as_completed(futures):
                record = future.result()
                print(f"{record['crossing']:15} {record['bench']:13} exit {record['exit']}  "
                      f"{record['cpu_seconds'] / 60:6.2f} CPU-min", flush=True)
                records.append(collect(top, record))
        order = {(b, c): k for k, (b, c) in enumerate(jobs)}
        records.sort(key=lambda record: order[(record["bench"], record["crossing"])])

    write_tables(top, records, heading)
    print(text_table(records, heading), end="")
    return outcome(records)


if __name__ == "__main__":
    sys.exit(main())

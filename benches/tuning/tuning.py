#!/usr/bin/env python3
# ==============================================================================
# tuning.py           DCO tuning range and band overlap at one corner
# ==============================================================================
"""Tuning bench: DCO range and band overlap over bias, medium and fine codes.

The range is the worst over the sweep without mismatch and the extreme codes
of the ten mismatch seeds.

Under signoff it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in
$SIGNOFF_DIR; standalone it builds the same files with --corner and --dir.
"""
import argparse
import concurrent.futures
import csv
import os
import pathlib
import sys
import threading

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent.parent))
import deck  # noqa: E402
import seeds  # noqa: E402
from measure import tuning  # noqa: E402

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------
BIASES        = range(16)
MEDIUMS       = range(32)
BAND_LOW      = 3.0e9
BAND_HIGH     = 4.0e9
FIRST_SEGMENT = 3.0e-9          # balanced start, ring and buffers settle
BIAS_SEGMENT  = 2.5e-9          # after a bias step vbias and vring settle
FLIP_SEGMENT  = 1.5e-9          # after all 64 fine cells switch at once
SLOW_SEGMENT  = 2.5e-9          # flip to the slowest band of the top bias code
WINDOW        = 1.0e-9          # measured at the end of a long segment
ENDS_SEGMENT  = 2.0e-9          # one bias code up or down, 0.03 % left at 1.1 ns
ENDS_WINDOW   = 0.9e-9          # 1.35 periods at the slowest band, 1.54 GHz
CODE_SETTLE   = 0.15e-9         # after a medium step that toggles one bit
BIT_SETTLE    = 0.1e-9          # for each further medium bit that toggles
CODE_PERIODS  = 1.4             # about six whole periods over the eight ring nodes
PROCESSES     = 3               # standalone
SIGNOFF_PROCESSES = 1           # one core a bench run
VECTORS       = " ".join(f"v({node})" for node in deck.RING) + " v(vring)"

# Step and solver rungs. At ff the fine line en0 stalls the step at 5 ps
# (0.26 ns in) and at 3 ps (2.0 ns in), and at tt 5 ps stalls. Against the
# next rung down, 4 ps at tt and 2.5 ps at ff and ff_hot moved band ends by
# up to -0.12 % and the smallest overlap by under 0.001 points, for 11 to
# 16 % less CPU in the sweep. reltol=5e-3 left every band end within
# 0.001 % of the default and cut the CPU by a quarter (bias 7 at ss_cold).
LADDER        = ((5e-12, "klu reltol=5e-3"), (4e-12, "klu reltol=5e-3"),
                 (3e-12, "klu reltol=5e-3"), (2.5e-12, "klu reltol=5e-3"),
                 (2e-12, "klu reltol=5e-3"), (2e-12, ""), (2e-12, "chgtol=1e-18"))


# ------------------------------------------------------------------------------
# Schedules
# ------------------------------------------------------------------------------
def _segment(bias, medium, fine, length):
    return {"bias": bias, "medium": medium, "fine": fine, "length": length}


def ends_schedule(biases):
    """Each bias code at its fastest band, up the codes, then at its slowest, back down.

    Every step but the first and the flip between the two ends moves one
    bias code, and is measured over the last ENDS_WINDOW of its segment.
    """
    biases = list(biases)
    schedule = []
    for index, bias in enumerate(biases):
        length, window = (FIRST_SEGMENT, WINDOW) if index == 0 else (ENDS_SEGMENT, ENDS_WINDOW)
        schedule.append(_segment(bias, MEDIUMS[0], tuning.FINE_FAST, length))
        schedule[-1]["window"] = window
    for index, bias in enumerate(reversed(biases)):
        length, window = (SLOW_SEGMENT, WINDOW) if index == 0 else (ENDS_SEGMENT, ENDS_WINDOW)
        schedule.append(_segment(bias, MEDIUMS[-1], tuning.FINE_SLOW, length))
        schedule[-1]["window"] = window
    return schedule


def bands_schedule(biases, ends):
    """Both fine ends of the medium codes near 3.0 to 4.0 GHz, for each bias code.

    A band that the two ends of its bias code put wholly outside 2.9 to
    4.1 GHz is left out, with one neighbour kept at each edge. The fast ends
    run up the medium codes and the slow ends back down, so that all but one
    step is a single medium code; only the first segment of a bias code and
    the one after the fine flip are long. A medium step settles longer the
    more of its bits toggle (7 to 8 toggles four).
    A short segment is measured over all but its settling time, with room for
    CODE_PERIODS periods at the frequency that the band ends predict, on
    every ring node.
    """
    schedule, bands = [], {}
    for bias in biases:
        bands[bias] = tuning.near_band(ends, bias, MEDIUMS, BAND_LOW, BAND_HIGH)
        order = ([(medium, tuning.FINE_FAST) for medium in bands[bias]]
                 + [(medium, tuning.FINE_SLOW) for medium in reversed(bands[bias])])
        for index, (medium, fine) in enumerate(order):
            if index == 0:
                length = FIRST_SEGMENT if not schedule else BIAS_SEGMENT
                window = WINDOW
            elif index == len(bands[bias]):
                length, window = FLIP_SEGMENT, WINDOW
            else:
                guess = tuning.estimate(ends, bias, medium + 3.0 * fine / 64, MEDIUMS)
                window = CODE_PERIODS / guess
                toggled = bin(medium ^ order[index - 1][0]).count("1")
                length = CODE_SETTLE + BIT_SETTLE * (toggled - 1) + window
            segment = _segment(bias, medium, fine, length)
            segment["window"] = window
            schedule.append(segment)
    return schedule, bands


def split(codes, parts, weight=None):
    """Contiguous runs of codes, one a process, with the longest run shortest."""
    codes = list(codes)
    weight = weight or (lambda code: 1.0)
    if parts == 1:
        return [codes]
    if len(codes) <= parts:
        return [[code] for code in codes]
    best = None
    for first in range(1, len(codes) - 1):
        for second in range(first + 1, len(codes)):
            runs = [codes[:first], codes[first:second], codes[second:]]
            longest = max(sum(weight(code) for code in run) for run in runs)
            if best is None or longest < best[0]:
                best = (longest, runs)
    return best[1]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
class Ladder:
    """Step and solver settings shared by the runs of one bench.

    A run that stalls moves every later run to the rung that ran it through.
    """

    def __init__(self, rungs=LADDER):
        self.rungs = tuple(rungs)
        self.position = 0
        self.lock = threading.Lock()

    def take(self):
        with self.lock:
            return self.position, self.rungs[self.position:]

    def moved(self, start, stalls):
        with self.lock:
            self.position = min(max(self.position, start + stalls), len(self.rungs) - 1)


def measure(rundir, tag, schedule, vdd, ladder):
    start, rungs = ladder.take()
    text, starts, total = deck.deck(f"DCO tuning, {tag}", schedule, vdd, "wave.txt",
                                    max_step=rungs[0][0], vectors=VECTORS)

    def remake(index, moment, state):
        tail = [dict(segment) for segment in schedule[index:]]
        tail[0]["length"] = starts[index] + schedule[index]["length"] - moment
        return deck.deck(f"DCO tuning, {tag}, resumed at {moment * 1e9:.3f} ns", tail, vdd,
                         "wave.txt", max_step=rungs[0][0], vectors=VECTORS, state=state)[0]

    folder = pathlib.Path(rundir) / tag
    for stale in folder.glob("stalled*.log"):
        stale.unlink()
    folder, wall = deck.run(rundir, tag, text, retries=rungs,
                            resume=(starts, remake, "wave.txt"))
    ladder.moved(start, len(list(folder.glob("stalled*.log"))))
    print(f"# {tag}: {len(schedule)} segments, {total * 1e9:.1f} ns in {wall:.0f} s",
          flush=True)
    found = deck.ring_frequencies(folder, "wave.txt", starts, schedule)
    return [((s["bias"], s["medium"], s["fine"]), float(f)) for s, f in zip(schedule, found)]


def run_all(rundir, vdd, jobs, ladder, processes=PROCESSES):
    table = {}
    with concurrent.futures.ThreadPoolExecutor(processes) as pool:
        futures = [pool.submit(measure, rundir, tag, schedule, vdd, ladder)
                   for tag, schedule in jobs]
        for future in futures:
            table.update(future.result())
    return table


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------
def plot(table, biases, png, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for bias in biases:
        mediums = [m for m in MEDIUMS if (bias, m, tuning.FINE_SLOW) in table
                   and (bias, m, tuning.FINE_FAST) in table]
        fast = [table[(bias, m, tuning.FINE_FAST)] / 1e9 for m in mediums]
        slow = [table[(bias, m, tuning.FINE_SLOW)] / 1e9 for m in mediums]
        axis.fill_between(mediums, slow, fast, alpha=0.5, linewidth=0)
        axis.text(mediums[-1] + 0.3, slow[-1], str(bias), fontsize=6, va="center")
    axis.axhspan(BAND_LOW / 1e9, BAND_HIGH / 1e9, color="grey", alpha=0.12)
    axis.set_xlabel("medium code")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(f"DCO tuning at {corner}, schematic, one band per bias code, "
                   "fine 0 to 64", fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir")
    parser.add_argument("--processes", type=int,
                        help=f"ngspice processes side by side (standalone {PROCESSES})")
    parser.add_argument("--plot", action="store_true",
                        help="write doc/plots/tuning_CORNER.png (standalone only)")
    deck.sim.add_overrides(parser)
    args = parser.parse_args(argv)
    signoff = bool(os.environ.get("SIGNOFF_DIR"))
    if signoff and args.processes not in (None, SIGNOFF_PROCESSES):
        parser.error(f"under signoff the bench runs {SIGNOFF_PROCESSES} ngspice processes")
    processes = args.processes or (SIGNOFF_PROCESSES if signoff else PROCESSES)

    folder = args.dir or deck.sim.ROOT / "build" / "tuning" / args.corner
    rundir, corner, vdd, _ = deck.setup(args.corner, folder,
                                        deck.sim.corners.parse_overrides(args.set))
    cpu_start = deck.child_cpu_seconds()

    # band ends of every bias code
    ladder = Ladder(deck.corner_rungs(corner, LADDER))
    ends = run_all(rundir, vdd, [(f"ends{k}", ends_schedule(part))
                                 for k, part in enumerate(split(BIASES, processes))],
                   ladder, processes)
    chosen = tuning.touching(ends, BIASES, MEDIUMS, BAND_LOW, BAND_HIGH)
    if not chosen:
        raise SystemExit("no bias code reaches into 3.0 to 4.0 GHz")

    # the bands of those codes near 3.0 to 4.0 GHz, one transient a bias code,
    # longest first, so that a stalled run repeats only its own bias code
    jobs, measured = [], {}
    for bias in chosen:
        schedule, bands = bands_schedule([bias], ends)
        jobs.append((f"bands{bias}", schedule))
        measured.update(bands)
    jobs.sort(key=lambda job: -sum(segment["length"] for segment in job[1]))
    table = dict(ends)
    table.update(run_all(rundir, vdd, jobs, ladder, processes))
    sweep_cpu = deck.child_cpu_seconds() - cpu_start

    with open(rundir / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bias", "medium", "fine", "freq_hz"])
        for (bias, medium, fine), freq in sorted(table.items()):
            writer.writerow([bias, medium, fine, f"{freq:.6e}"])
    kind, bias, medium, worst = tuning.smallest_overlap(table, chosen, MEDIUMS, measured)
    print(f"# bias codes reaching 3.0 to 4.0 GHz: {chosen[0]} to {chosen[-1]}, "
          f"{sum(len(codes) for codes in measured.values())} medium codes measured")
    print(f"# smallest overlap: {kind} step into bias {bias}, medium {medium}")
    print(f"# sweep: {sweep_cpu / 60:.1f} CPU-minutes, step {ladder.take()[1][0][0] * 1e12:.0f} ps "
          f"at its end", flush=True)

    # extreme codes of every mismatch seed
    by_seed, reference, seed_costs = seeds.run(rundir, vdd, processes)
    cpu = deck.child_cpu_seconds() - cpu_start
    seed_lines, cover = seeds.report(table, by_seed, reference, BAND_LOW, BAND_HIGH)
    print("\n".join(seed_lines + [seed_costs.table()]))

    print(f"fmin_ghz = {cover['fmin'] / 1e9:.4f}")
    print(f"fmax_ghz = {cover['fmax'] / 1e9:.4f}")
    print(f"band_overlap_pct = {worst:.3f}")
    print(f"margin_low_pct = {cover['margin_low_pct']:.2f}")
    print(f"margin_high_pct = {cover['margin_high_pct']:.2f}")
    print(f"cpu_minutes = {cpu / 60:.1f}")

    if args.plot:
        png = deck.sim.ROOT / "doc" / "plots" / f"tuning_{corner}.png"
        plot(table, chosen, png, corner)
        print(f"# plot: {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ==============================================================================
# spread.py           Lock spread of the model on unused noise seeds
# ==============================================================================
"""Cold starts, relocks, noise runs and long locked runs of the model on seeds the model bench never uses.

It reads a model bench run folder of the same corner (its fitted parameter
set and its jitter budget's tables) and runs no ngspice. --noise-db raises
the DCO's noise by that many dB in every run, and --held-only runs the long
locked runs alone.
"""
import argparse
import csv
import pathlib
import resource
import shutil
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(HERE))
import model  # noqa: E402
from measure import lock_windows  # noqa: E402

SERIES_SEEDS  = (11, 12, 13, 14)         # the model bench uses 7 and 8
HELD_SEEDS    = (41, 42, 43, 44, 45, 46, 47, 48)  # the model bench uses 31 to 34
STARTS        = 40                       # cold starts a ratio
RELEASE_SPAN  = 3.0                      # ns, release delays wrap within it
DETECTOR_SEED = 1001                     # first detector seed, one more a run
RUN_LIMITS    = (32, 40, 48, 56, 64, 80, 100, 150, 200)
BALANCE_LIMITS = (24, 32, 40, 48, 56)


class SpreadError(RuntimeError):
    """A run folder or a run that gives no figure."""


# ------------------------------------------------------------------------------
# Inputs of the model bench's run
# ------------------------------------------------------------------------------
def load_budget(folder):
    """DCO noise by source, reference noise and carrier from a jitter budget's tables."""
    folder = pathlib.Path(folder)
    with open(folder / "phase_noise.csv", newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 3 or rows[0][0] != "frequency_hz" or rows[0][-1] != "reference":
        raise SpreadError(f"{folder}/phase_noise.csv: header is not frequency_hz, sources, "
                          "reference")
    names = rows[0][1:-1]
    try:
        table = np.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError:
        raise SpreadError(f"{folder}/phase_noise.csv: unreadable value") from None
    if table.shape[1] != len(rows[0]):
        raise SpreadError(f"{folder}/phase_noise.csv: ragged rows")
    if not np.allclose(table[:, 0], model.jitter_budget.OFFSETS, rtol=1e-5):
        raise SpreadError(f"{folder}/phase_noise.csv: offsets differ from the budget's")
    with open(folder / "jitter_dco.csv", newline="") as handle:
        values = {row[0]: row[1] for row in csv.reader(handle) if len(row) == 2}
    try:
        carrier = float(values["carrier_hz"])
        reference = float(values["reference_jitter_ps"])
    except (KeyError, ValueError):
        raise SpreadError(f"{folder}/jitter_dco.csv: no carrier_hz or reference_jitter_ps") \
            from None
    return {"sources": {name: table[:, 1 + k] for k, name in enumerate(names)},
            "reference": table[:, -1], "carrier": carrier,
            "figures": {"reference_jitter_ps": reference}}


def series_file(folder, budget, seed, samples=None, noise_db=0.0):
    """The DCO's noise as a timing series file, negated, noise_db above the budget."""
    shifts = {}
    model.noise_file(folder, budget, seed, samples or model.NOISE_SAMPLES, shifts, noise_db)
    return shifts[seed]


def start_plan(starts, seeds):
    """(series seed, DCO phase, release delay) of each start at one ratio."""
    return [(seeds[k % len(seeds)], k / starts, round((k * 0.37) % RELEASE_SPAN, 3))
            for k in range(starts)]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def run(args):
    source = pathlib.Path(args.run or ROOT / "build" / "model" / args.corner).resolve()
    folder = pathlib.Path(args.dir or ROOT / "build" / "lock_spread" / args.corner).resolve()
    fitted = source / "model" / "fitted_params.svh"
    if not fitted.is_file():
        raise SpreadError(f"{fitted}: no fitted parameter set; run make model at "
                          f"{args.corner} first")
    if f'corner_name             = "{args.corner}";' not in fitted.read_text():
        raise SpreadError(f"{fitted} was not fitted at {args.corner}")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(fitted, folder / "fitted_params.svh")
    budget = load_budget(source / "jitter")
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    image = model.compile_model(folder)
    log = lambda text: print(f"# {text}", flush=True)  # noqa: E731

    shifts = {seed: series_file(folder, budget, seed, noise_db=args.noise_db)
              for seed in ([] if args.held_only else args.seeds)}
    shifts.update({seed: series_file(folder, budget, seed, model.HELD_CYCLES, args.noise_db)
                   for seed in args.held_seeds})
    common = [f"+noise_ps={budget['figures']['reference_jitter_ps']:.4f}",
              f"+limit={model.COLD_LIMIT}"]
    log(f"the DCO's noise {args.noise_db:g} dB above the jitter budget's in every run")
    held = [model.held_job(seed, shifts[seed], common) for seed in args.held_seeds]
    jobs = []
    for ratio in ([] if args.held_only else model.RATIOS):
        for seed in args.seeds:
            jobs.append((f"noise_x{ratio}_s{seed}",
                         ["+case=noise", f"+ratio={ratio}", f"+samples={model.NOISE_SAMPLES}",
                          f"+seed={DETECTOR_SEED + len(jobs)}", f"+shifts={shifts[seed]}"]
                         + common))
        for index, (seed, phase, delay) in enumerate(start_plan(args.starts, args.seeds)):
            relocks = model.RELOCKS if ratio == model.RELOCK_RATIO else 0
            jobs.append((f"cold_x{ratio}_{index}",
                         ["+case=cold", f"+ratio={ratio}", f"+phase={phase}",
                          f"+release={delay}", f"+seed={DETECTOR_SEED + len(jobs)}",
                          f"+watch={model.WATCH_CYCLES}", f"+relocks={relocks}",
                          f"+shifts={shifts[seed]}"] + common))
    done = model.run_jobs(image, folder, args.corner, args.jobs, held + jobs)

    # windows judged with lock high, in every run
    found, runs, balances = [], dict.fromkeys(RUN_LIMITS, 0), dict.fromkeys(BALANCE_LIMITS, 0)
    for tag, (place, result) in sorted(done.items()):
        if result.get("settled") != 1.0:
            raise SpreadError(f"{tag}: no settled lock within {model.COLD_LIMIT} cycles")
        found.append(model.locked_windows(place, tag, log))
        table = lock_windows.read_windows(place / "windows.txt")
        over_run, over_balance = lock_windows.exceedances(table, RUN_LIMITS, BALANCE_LIMITS)
        for limit in RUN_LIMITS:
            runs[limit] += over_run[limit]
        for limit in BALANCE_LIMITS:
            balances[limit] += over_balance[limit]
    worst = lock_windows.worst_figures(found)
    figures = {}
    if not args.held_only:
        figures.update(model.cold_figures({tag: result for tag, (_, result) in done.items()
                                           if tag.startswith("cold")}, log))
    if args.held_seeds:
        figures.update(model.held_figures({tag: result for tag, (_, result) in done.items()
                                           if tag.startswith("held")}, log,
                                          len(args.held_seeds)))

    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"{worst['windows']} locked windows: " + ", ".join(
        f"run over {limit} in {count}" for limit, count in runs.items()))
    log(f"{worst['windows']} locked windows: " + ", ".join(
        f"balance over {limit} in {count}" for limit, count in balances.items()))
    figures.update({"windows": worst["windows"], "window_run_max": worst["run_max"],
                    "window_balance_max": worst["balance_max"],
                    "window_count_error_max": worst["count_error_max"],
                    "cpu_minutes": (end.ru_utime - start.ru_utime
                                    + end.ru_stime - start.ru_stime) / 60})
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--run", help="model bench run folder (default build/model/CORNER)")
    parser.add_argument("--dir")
    parser.add_argument("--jobs", type=int, default=2, help="model runs side by side")
    parser.add_argument("--starts", type=int, default=STARTS, help="cold starts a ratio")
    parser.add_argument("--seeds", type=int, nargs="+", default=list(SERIES_SEEDS),
                        help="noise series seeds")
    parser.add_argument("--held-seeds", type=int, nargs="*", default=list(HELD_SEEDS),
                        help=f"noise series seeds of the locked runs of {model.HELD_CYCLES} cycles")
    parser.add_argument("--held-only", action="store_true", help="the locked runs alone")
    parser.add_argument("--noise-db", type=float, default=0.0,
                        help="DCO noise above the jitter budget's, in dB")
    args = parser.parse_args(argv)
    try:
        return run(args)
    except (SpreadError, model.BenchError, ValueError, OSError) as error:
        print(f"lock spread error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

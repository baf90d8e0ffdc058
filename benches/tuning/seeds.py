# ==============================================================================
# seeds.py            Extreme DCO codes under the mismatch seeds
# ==============================================================================
import os
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE.parent.parent))
import deck  # noqa: E402
import mismatch_deck  # noqa: E402
from measure import coverage  # noqa: E402

FASTEST      = (15, 0, 0)       # bias, medium, fine
SLOWEST      = (0, 31, 64)
SLOW_SEGMENT = 3.6e-9           # balanced start at the slowest codes
FAST_SEGMENT = 2.0e-9           # bias step up, vring charged by every leg
SLOW_WINDOW  = 2.1e-9           # three rising edges at 1.45 GHz
FAST_WINDOW  = 1.0e-9

# The sweep's reltol, which moved its band ends by under 0.001 %
RUNGS        = tuple((step, f"{options} reltol=5e-3".strip())
                     for step, options in mismatch_deck.OPENING)


# ------------------------------------------------------------------------------
# Deck of one seed
# ------------------------------------------------------------------------------
def schedule():
    # From the balanced start the slowest codes reached their period within
    # 0.1 % after 1.5 ns (ss_cold, seed 4). A window with fewer than three
    # edges falls back to the whole segment, which read 5 to 8 % fast there.
    return [{"bias": bias, "medium": medium, "fine": fine, "trim": 16, "length": length,
             "window": window}
            for (bias, medium, fine), length, window in
            ((SLOWEST, SLOW_SEGMENT, SLOW_WINDOW), (FASTEST, FAST_SEGMENT, FAST_WINDOW))]


def seed_deck(lines, subckts, vdd, plan):
    """Both extreme codes in one transient, on the copies of one seed."""
    sources, starts, total = deck.code_sources(plan, vdd)
    text = (f"* DCO extreme codes under mismatch\n.include header.spice\n\n"
            f"Vdd avdd 0 {vdd:g}\n\n{sources}\n{lines}\n{deck.kick_start()}\n{subckts}\n"
            f".options method=trap\n"
            f".tran {deck.MAX_STEP:.3e} {total:.6e} 0 {deck.MAX_STEP:.3e}\n"
            f".control\nset wr_singlescale\nset wr_vecnames\nrun\n"
            f"wrdata seed.txt v(p1) v(vring)\nrusage tranpoints\n.endc\n.end\n")
    return text, starts


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def run(rundir, vdd, processes, seeds=mismatch_deck.SEEDS):
    """(slowest, fastest) of every seed and of the same deck without mismatch.

    The run without mismatch is the reference for each seed's shift, so that
    the shift does not carry the sweep's own windows. Under signoff every run
    is one ngspice process at a time. Returns the seeds, the reference and
    the cost table.
    """
    workers = 1 if os.environ.get("SIGNOFF_DIR") else max(1, processes)
    cells = mismatch_deck.library(rundir)
    sigma = mismatch_deck.sigma(rundir)
    top = mismatch_deck.oscillator_lines()
    plan = schedule()
    rungs = deck.corner_rungs(deck.corner_name(rundir), RUNGS)
    ladder, costs = mismatch_deck.Ladder(rungs), mismatch_deck.Costs()

    def job(seed):
        lines, subckts, _ = mismatch_deck.mismatched(top, cells, seed, sigma if seed else 0.0)
        text, starts = seed_deck(lines, subckts, vdd, plan)
        tag = f"seed{seed}" if seed else "no_mismatch"
        folder = mismatch_deck.run(rundir, tag, text, ladder, costs)
        slowest, fastest = deck.frequencies(folder, "seed.txt", starts, plan)
        return slowest, fastest

    if 0 in seeds:
        raise ValueError("seed 0 is the run without mismatch")
    found = mismatch_deck.side_by_side(job, (0,) + tuple(seeds), workers)
    return {seed: found[seed] for seed in seeds}, found[0], costs


def report(table, by_seed, reference, low, high):
    """Per-seed lines and the worst range over the nominal sweep and the seeds.

    reference is (slowest, fastest) of the seed deck without mismatch.
    """
    nominal_slow, nominal_fast = reference
    slow = coverage.shifts_pct(nominal_slow, {seed: pair[0] for seed, pair in by_seed.items()})
    fast = coverage.shifts_pct(nominal_fast, {seed: pair[1] for seed, pair in by_seed.items()})
    lines = [f"# seed  slowest GHz  shift %  fastest GHz  shift %   (without mismatch "
             f"{nominal_slow / 1e9:.4f} and {nominal_fast / 1e9:.4f} GHz, sweep "
             f"{table[SLOWEST] / 1e9:.4f} and {table[FASTEST] / 1e9:.4f} GHz)"]
    for seed in sorted(by_seed):
        lines.append(f"# {seed:>4}  {by_seed[seed][0] / 1e9:11.4f}  {slow[seed]:+7.2f}  "
                     f"{by_seed[seed][1] / 1e9:11.4f}  {fast[seed]:+7.2f}")
    lines.append(f"# mismatch spread at fixed codes, 3 sigma: slowest "
                 f"{coverage.three_sigma_pct(slow):.2f} %, fastest "
                 f"{coverage.three_sigma_pct(fast):.2f} %")
    worst = coverage.worst_range((min(table.values()), max(table.values())), by_seed)
    worst["margin_low_pct"], worst["margin_high_pct"] = coverage.margins_pct(
        worst["fmin"], worst["fmax"], low, high)
    for end in ("fmin", "fmax"):
        where = "nominal sweep" if worst[f"{end}_seed"] is None else f"seed {worst[end + '_seed']}"
        lines.append(f"# worst {end} from the {where}")
    return lines, worst

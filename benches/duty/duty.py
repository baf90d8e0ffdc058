#!/usr/bin/env python3
# ==============================================================================
# duty.py             Untrimmed duty of the four phases over mismatch seeds
# ==============================================================================
"""Duty bench: duty of clk_i, clk_q, clk_ib and clk_qb with no trim, ten seeds.

Under signoff it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in
$SIGNOFF_DIR; standalone it builds the same files with --corner and --dir.
"""
import argparse
import math
import os
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE.parent / "tuning"))
sys.path.insert(0, str(HERE.parent.parent))
import deck  # noqa: E402
import mismatch_deck  # noqa: E402
from measure import clock, segments, waves  # noqa: E402

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------
CODES     = mismatch_deck.CODES
FINE      = 32
TRIM      = 16
# Mismatch in bias_ref moves the ring current, so a seed runs up to several
# percent off the table's frequency (3.49 to 3.72 GHz at tt). Each seed is
# judged at its own frequency, which must stay inside the output range.
RANGE     = (3.0e9, 4.0e9)
# From the operating point the buffered duty settles with the coupling of each
# buffer's input, with a time constant of 2.85 to 2.91 ns (seed 1's trial at
# tt). The measured run starts with every xin stepped to where the trial's last
# cycles show it settles, and measures after a short settle.
SETTLE    = 0.5e-9
FALLBACK  = 6.0e-9                # settling by simulation, where the trial gives no step
SPAN      = 2.0e-9                # measured whole cycles, at the end of the run
EARLY     = 1.5e-9                # settling check, just before them
PHASES    = ("clk_i", "clk_q", "clk_ib", "clk_qb")
# The detector nulls the mean of the four edge errors, so an I to Q duty
# difference leaves half of it, in degrees of the cycle, on the worst edge.
FLOOR_DEG = 1.8                   # per % of I to Q duty difference


def seed_deck(top, subckts, schedule, vdd, state):
    sources, _, total = deck.code_sources(schedule, vdd)
    vectors = " ".join(f"v({name})" for name in PHASES) + " v(p1) v(vring)"
    text = (f"* Duty bench\n.include header.spice\n\nVdd avdd 0 {vdd:g}\n\n{sources}\n"
            f"* oscillator and buffers, mismatched\n{top}\n"
            f"{subckts}\n"
            f".options method=trap\n"
            f".tran {deck.MAX_STEP:.3e} {total:.6e} 0 {deck.MAX_STEP:.3e}\n"
            f".control\nset wr_singlescale\nset wr_vecnames\nrun\n"
            f"wrdata duty.txt {vectors}\nrusage tranpoints\n.endc\n.end\n")
    return mismatch_deck.started(text, state)


def measure(folder, vdd):
    data = waves.read_wrdata(pathlib.Path(folder) / "duty.txt")
    stop = data["time"][-1]
    window = (stop - SPAN, stop)
    before = (stop - SPAN - EARLY, stop - SPAN)
    frequency = segments.window_frequencies(data["time"], data["v(p1)"], data["v(vring)"] / 2,
                                            [window])[0]
    late, early = {}, {}
    for name in PHASES:
        wave = data[f"v({name})"]
        late[name] = clock.duty_pct(data["time"], wave, vdd / 2, *window)
        early[name] = clock.duty_pct(data["time"], wave, vdd / 2, *before)
    return frequency, late, early


# ------------------------------------------------------------------------------
# Spread over seeds
# ------------------------------------------------------------------------------
def iq_difference(duties):
    """Duty of clk_i less that of clk_q, in % of the cycle."""
    found = [float(duties[name]) for name in ("clk_i", "clk_q")]
    if not all(math.isfinite(value) for value in found):
        raise ValueError("a duty is not finite")
    return found[0] - found[1]


def widest_difference(difference_by_seed):
    """The largest I to Q duty difference by size, with its sign, and its seed."""
    _, seed = clock.worst({seed: abs(value) for seed, value in difference_by_seed.items()},
                          "max")
    return float(difference_by_seed[seed]), seed


def sigma_by_phase(duties_by_seed):
    """Sample standard deviation over seeds of each phase's duty."""
    if len(duties_by_seed) < 2:
        raise ValueError("a spread needs at least two seeds")
    found = {}
    for name in PHASES:
        values = [float(duties[name]) for duties in duties_by_seed.values()]
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"a duty of {name} is not finite")
        mean = sum(values) / len(values)
        found[name] = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return found


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def run(args):
    rundir, name, vdd, _ = deck.setup(args.corner, args.dir or
                                      deck.sim.ROOT / "build" / "duty" / args.corner,
                                      deck.sim.corners.parse_overrides(args.set))
    if name not in CODES:
        raise SystemExit(f"no codes for corner {name!r}")
    bias, medium = CODES[name]
    cells = mismatch_deck.library(rundir)
    sigma = mismatch_deck.sigma(rundir)
    top = mismatch_deck.oscillator_lines()
    print(f"# corner {name}, vdd {vdd} V, bias {bias}, medium {medium}, fine {FINE}, "
          f"trim {TRIM}, vt sigma {sigma * 1e3:g} mV on one fin", flush=True)

    # runs from the operating point stall where restarted ones may not
    opening, restarts = mismatch_deck.Ladder(mismatch_deck.OPENING), mismatch_deck.Ladder()
    costs = mismatch_deck.Costs()

    def job(seed):
        lines, subckts, table = mismatch_deck.mismatched(top, cells, seed, sigma)
        text = mismatch_deck.trial_deck(lines, subckts, bias, medium, vdd,
                                        mismatch_deck.coupling_vectors())
        chosen, _, folder = mismatch_deck.seed_bias(rundir, f"seed{seed}_trial", text, bias,
                                                    opening, costs)
        if chosen != bias:
            (folder / "state.raw").unlink()
            text = mismatch_deck.trial_deck(lines, subckts, chosen, medium, vdd,
                                            mismatch_deck.coupling_vectors())
            folder = mismatch_deck.run(rundir, f"seed{seed}_own", text, opening, costs)
        data = waves.read_wrdata(folder / "trial.txt")
        state = mismatch_deck.take_state(folder)

        # coupling stepped to where it settles, then the measured windows
        state, step = mismatch_deck.settle_coupling(data, state)
        settle = args.settle * 1e-9 if step is not None else FALLBACK
        codes = {"bias": chosen, "medium": medium, "fine": FINE, "trim": TRIM}
        text = seed_deck(lines, subckts, [dict(codes, length=settle + EARLY + SPAN)], vdd, state)
        folder = mismatch_deck.run(rundir, f"seed{seed}", text, restarts, costs)
        (folder / "draws.csv").write_text(table)
        return measure(folder, vdd) + (chosen, step)

    # one process at a time under signoff, which gives the bench one core
    workers = 1 if os.environ.get("SIGNOFF_DIR") else args.workers
    results = mismatch_deck.side_by_side(job, args.seeds, workers)

    # per seed
    lowest, highest, difference, drift = {}, {}, {}, 0.0
    for seed, (frequency, late, early, chosen, step) in results.items():
        if not RANGE[0] <= frequency <= RANGE[1]:
            raise SystemExit(f"seed {seed} runs at {frequency / 1e9:.4f} GHz, outside "
                             "3.0 to 4.0 GHz: the code table is stale")
        lowest[seed] = min(late.values())
        highest[seed] = max(late.values())
        difference[seed] = iq_difference(late)
        drift = max(drift, max(abs(late[key] - early[key]) for key in PHASES))
        stepped = "no xin step" if step is None else f"xin step {step * 1e3:+.1f} mV"
        print(f"# seed {seed:2d}: bias {chosen:2d}, {stepped}, "
              f"{frequency / 1e9:.4f} GHz, duty "
              + " ".join(f"{key} {late[key]:.3f}" for key in PHASES)
              + f" %, I-Q {difference[seed]:+.3f} % "
              f"({FLOOR_DEG * abs(difference[seed]):.2f} deg)", flush=True)

    print(costs.table(), flush=True)
    duty_min, seed_min = clock.worst(lowest, "min")
    duty_max, seed_max = clock.worst(highest, "max")
    widest, seed_widest = widest_difference(difference)
    spread = sigma_by_phase({seed: found[1] for seed, found in results.items()})
    figures = {
        "duty_min_pct": duty_min,
        "duty_max_pct": duty_max,
        "duty_min_seed": seed_min,
        "duty_max_seed": seed_max,
        **{f"duty_sigma_{name}_pct": value for name, value in spread.items()},
        "iq_duty_diff_max_pct": widest,
        "iq_duty_diff_seed": seed_widest,
        "iq_floor_deg": FLOOR_DEG * abs(widest),
        "duty_drift_pct": drift,
        "freq_min_ghz": min(found[0] for found in results.values()) / 1e9,
        "freq_max_ghz": max(found[0] for found in results.values()) / 1e9,
        "bias_code_min": min(found[3] for found in results.values()),
        "bias_code_max": max(found[3] for found in results.values()),
        "xin_step_max_mv": max(abs(found[4] or 0.0) for found in results.values()) * 1e3,
        "unstepped_seeds": sum(found[4] is None for found in results.values()),
        "medium_code": medium,
        "cpu_minutes": deck.child_cpu_seconds() / 60.0,
    }
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir")
    parser.add_argument("--seeds", type=int, nargs="+", default=list(mismatch_deck.SEEDS))
    parser.add_argument("--workers", type=int, default=mismatch_deck.WORKERS,
                        help="ngspice processes at a time")
    parser.add_argument("--settle", type=float, default=SETTLE * 1e9,
                        help="ns from the coupling step to the measured windows")
    deck.sim.add_overrides(parser)
    args = parser.parse_args(argv)
    return run(args)


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ==============================================================================
# duty.py             Untrimmed duty of the four phases over mismatch seeds
# ==============================================================================
"""Duty bench: duty of clk_i, clk_q, clk_ib and clk_qb with no trim, ten seeds.

Under signoff it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in
$SIGNOFF_DIR; standalone it builds the same files with --corner and --dir.
"""
import argparse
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
# From the operating point the buffered duty settles with a time constant of
# about 2.8 ns, with the coupling of each buffer's input (1.2 % high at 3.3 ns,
# 0.12 % at 10 ns, seed 1 at tt). The measured run starts with every xin
# stepped to where the trial's last cycles show it settles, and measures
# after a short settle.
SETTLE    = 0.5e-9
FALLBACK  = 6.0e-9                # settling by simulation, where the trial gives no step
SPAN      = 2.0e-9                # measured whole cycles, at the end of the run
EARLY     = 1.5e-9                # settling check, just before them
PHASES    = ("clk_i", "clk_q", "clk_ib", "clk_qb")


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


def run(args):
    rundir, name, vdd, _ = deck.setup(args.corner, args.dir or
                                      deck.sim.ROOT / "build" / "duty" / args.corner)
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

    results = mismatch_deck.side_by_side(job, args.seeds, args.workers)

    # per seed
    lowest, highest, drift = {}, {}, 0.0
    for seed, (frequency, late, early, chosen, step) in results.items():
        if not RANGE[0] <= frequency <= RANGE[1]:
            raise SystemExit(f"seed {seed} runs at {frequency / 1e9:.4f} GHz, outside "
                             "3.0 to 4.0 GHz: the code table is stale")
        lowest[seed] = min(late.values())
        highest[seed] = max(late.values())
        drift = max(drift, max(abs(late[key] - early[key]) for key in PHASES))
        stepped = "no xin step" if step is None else f"xin step {step * 1e3:+.1f} mV"
        print(f"# seed {seed:2d}: bias {chosen:2d}, {stepped}, "
              f"{frequency / 1e9:.4f} GHz, duty "
              + " ".join(f"{key} {late[key]:.3f}" for key in PHASES) + " %", flush=True)

    print(costs.table(), flush=True)
    duty_min, seed_min = clock.worst(lowest, "min")
    duty_max, seed_max = clock.worst(highest, "max")
    figures = {
        "duty_min_pct": duty_min,
        "duty_max_pct": duty_max,
        "duty_min_seed": seed_min,
        "duty_max_seed": seed_max,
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
    args = parser.parse_args(argv)
    return run(args)


if __name__ == "__main__":
    sys.exit(main())

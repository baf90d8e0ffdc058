# ==============================================================================
# mismatch_deck.py    Oscillator decks with seeded device mismatch
# ==============================================================================
import concurrent.futures
import math
import os
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE / "tuning"))
import deck  # noqa: E402
import sim  # noqa: E402
from measure import mismatch, segments, waves  # noqa: E402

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


def trial_deck(top, subckts, bias, medium, vdd):
    schedule = [{"bias": bias, "medium": medium, "fine": 32, "trim": 16, "length": TRIAL[1]}]
    sources, _, total = deck.code_sources(schedule, vdd)
    return (f"* Frequency trial\n.include header.spice\n\nVdd avdd 0 {vdd:g}\n\n{sources}\n"
            f"{top}\n{deck.kick_start()}\n{subckts}\n"
            f".options method=trap\n"
            f".tran {deck.MAX_STEP:.3e} {total:.6e} 0 {deck.MAX_STEP:.3e}\n"
            f".control\nset wr_singlescale\nset wr_vecnames\nrun\n"
            f"wrdata trial.txt v(p1) v(vring)\n.endc\n.end\n")


def seed_bias(rundir, tag, top, subckts, bias, medium, vdd):
    """Bias code of one seed nearest the target, and the trial's frequency."""
    folder, _ = deck.run(rundir, tag, trial_deck(top, subckts, bias, medium, vdd))
    data = waves.read_wrdata(folder / "trial.txt")
    frequency = segments.window_frequencies(data["time"], data["v(p1)"], data["v(vring)"] / 2,
                                            [(TRIAL[0], data["time"][-1])])[0]
    ratio = math.log(frequency / TARGET)
    if abs(ratio) < NEAR:
        return bias, frequency
    return min(max(bias - round(ratio / BIAS_STEP), 0), 15), frequency

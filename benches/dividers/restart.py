#!/usr/bin/env python3
# ==============================================================================
# restart.py          Divider restart latency at each ratio
# ==============================================================================
"""Divider restart latency from div_restart release to the first div rise.

Standalone: restart.py --corner CORNER [--dir DIR]. Under signoff it works in
$SIGNOFF_DIR with $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
"""
import argparse
import sys

import numpy as np

import common
from measure import edges, waves

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------
REF_PERIOD = 4e-9
HALF_CYCLE = REF_PERIOD / 2
WINDOW     = 0.5e-9                      # first div rise to a ref_clk rising edge
RELEASE    = 1                           # half-cycles from release to that edge
SELECT     = {12: (0, 0), 14: (1, 0), 16: (0, 1)}     # sel0, sel1
PHASES     = 8                           # release phases across one DCO period
DRIFT      = 20e-12                      # allowed spread of the dclk to div delay
TRIAL      = 4e-9                        # release to release, less the phase step
HOLD       = 0.6e-9                      # restart high before each release
FIRST      = 1.0e-9                      # first release
SWING      = 0.45                        # ring node p1, peak to peak
EDGE       = 20e-12


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def releases(ratio):
    period = REF_PERIOD / ratio
    return [FIRST + index * (TRIAL + period / PHASES) for index in range(PHASES)]


def deck(ratio):
    fdco = ratio / REF_PERIOD
    sel0, sel1 = SELECT[ratio]
    levels = {0: "vss", 1: "vdd"}

    # restart source, the inverse of div_restart, low for HOLD before each release
    points = []
    for index, instant in enumerate(releases(ratio)):
        if index:
            points += [(instant - HOLD, "{vdd}"), (instant - HOLD + EDGE, "0")]
        points += [(instant, "0"), (instant + EDGE, "{vdd}")]
    pwl = " ".join(f"{time:.5e} {level}" for time, level in points)
    stop = releases(ratio)[-1] + TRIAL - HOLD

    lines = [f"divider restart latency, divide by {ratio}",
             ".include header.spice",
             ".include cells.spice",
             "",
             "Vsupply  vdd  0  {vdd}",
             "Vground  vss  0  0",
             "",
             "* ring node p1 as a sine about the middle of its swing",
             f"Vring    ring_drive vss  SIN({SWING / 2:g} {SWING / 2:g} {fdco:.6e})",
             "Rring    ring_drive p1   300",
             "Cp1      p1         vss  {0.5f*wire*cfac}",
             f"Vrestart restart_drive vss PWL(0 0 {pwl})",
             "Rref     ref_clk    vss  50",
             "Cref     ref_clk    vss  {0.5f*wire*cfac}",
             "",
             "* logic output driving div_restart",
             "Nrst_n   div_restart restart_drive vss vss nmos_lvt l=20n nfin=2",
             "Nrst_p   div_restart restart_drive vdd vdd pmos_lvt l=20n nfin=2",
             "Crestart div_restart vss {0.5f*wire*cfac}",
             "",
             "* divider chain as in the rhoquad level, the detector held in precharge",
             "Xbuf     p1 dclk vdd vss  clkbuf",
             "* The operating point failed at ss_cold with the self-biased input",
             "* started at its trip point, so it starts below it and settles.",
             ".ic v(xbuf.xin)={0.4*vdd} v(xbuf.slice)={0.4*vdd}",
             "Xdiv2    dclk div_restart half half_b vdd vss  div2",
             f"Xdiv     half {levels[sel0]} {levels[sel1]} div_restart div div_b vdd vss  div678",
             "Xpd      ref_clk div div_b pd_early pd_late vdd vss  bbpd",
             "",
             ".options method=trap",
             f".tran 1p {stop:.5e} 0 1p",
             "",
             ".control",
             "set noaskquit",
             "set wr_singlescale",
             "set wr_vecnames",
             "run",
             "wrdata chain.txt v(div_restart) v(dclk) v(div)",
             ".endc",
             "",
             ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Latency
# ------------------------------------------------------------------------------
def trials(table, vdd):
    """Release to catching dclk edge, and that edge to the first div rise."""
    time = table["time"]
    released = edges.crossings(time, table["v(div_restart)"], vdd / 2, "fall")
    clock = edges.crossings(time, table["v(dclk)"], vdd / 2, "rise")
    divided = edges.crossings(time, table["v(div)"], vdd / 2, "rise")
    if len(released) != PHASES:
        raise RuntimeError(f"{len(released)} restart releases, expected {PHASES}")
    found = []
    for instant in released:
        after = divided[divided > instant]
        if after.size == 0 or after[0] - instant > TRIAL - HOLD:
            raise RuntimeError(f"no div rise within a trial of the release at {instant:.4e}")
        catch = clock[clock > instant][0]
        found.append((catch - instant, after[0] - catch))
    return np.array(found)


def latency_bounds(found, period):
    """Least and greatest release to div delay over every DCO phase.

    The first div rise follows the dclk edge that catches the release by a
    nearly fixed delay, or by one period more when the release misses that
    edge. The catch threshold lies between the largest gap that missed and the
    smallest gap that caught, so the latency spans delay + threshold to one
    period more. The delay drifts by a few picoseconds while the clkbuf input
    settles, and its extremes are used.
    """
    gap, chain = found[:, 0], found[:, 1]
    missed = chain > chain.min() + period / 2
    if missed.all():
        raise RuntimeError("every release missed its first dclk edge")
    caught = chain[~missed]
    if np.ptp(caught) > DRIFT or (missed.any() and np.ptp(chain[missed]) > DRIFT):
        raise RuntimeError(f"dclk to div delay not fixed: {chain}")
    low = gap[missed].max() if missed.any() else 0.0
    high = gap[~missed].min()
    return caught.min() + low, caught.max() + period + high


def landing(latency, half_cycles):
    """First div rise less the ref_clk rising edge it should meet."""
    return latency - half_cycles * HALF_CYCLE


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir")
    common.sim.add_overrides(parser)
    args = parser.parse_args(argv)
    rundir, corner, vdd = common.setup(args.corner, args.dir,
                                       common.sim.corners.parse_overrides(args.set))

    spans = []
    for ratio in (12, 14, 16):
        folder = common.run(rundir, f"ratio{ratio}", deck(ratio))
        table = waves.read_wrdata(folder / "chain.txt")
        found = trials(table, vdd)
        low, high = latency_bounds(found, REF_PERIOD / ratio)
        spans.append((low, high))
        measured = found.sum(axis=1)
        print(f"restart_latency_min_ns_{ratio} = {low * 1e9:.4f}")
        print(f"restart_latency_max_ns_{ratio} = {high * 1e9:.4f}")
        print(f"restart_sampled_min_ns_{ratio} = {measured.min() * 1e9:.4f}")
        print(f"restart_sampled_max_ns_{ratio} = {measured.max() * 1e9:.4f}")

    # The logic releases on the falling ref_clk edge before the rising edge
    # that div must meet. The best whole number of half-cycles is printed too.
    low = min(span[0] for span in spans)
    high = max(span[1] for span in spans)
    early, late = landing(low, RELEASE), landing(high, RELEASE)
    print(f"release_best_half_cycles = {int(round((low + high) / 2 / HALF_CYCLE))}")
    print(f"landing_early_ns = {early * 1e9:.4f}")
    print(f"landing_late_ns = {late * 1e9:.4f}")
    print(f"landing_worst_ns = {max(-early, late) * 1e9:.4f}")
    print(f"logic_delay_max_ns = {(WINDOW - late) * 1e9:.4f}")
    print(f"cpu_minutes = {common.cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

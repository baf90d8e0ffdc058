#!/usr/bin/env python3
# ==============================================================================
# detector.py         Detector zero in the loop's context
# ==============================================================================
"""Phase error at which the detector's decision flips, in the loop's context.

refrx, clkbuf, div2, div678 and bbpd on transistors as in the rhoquad level:
the reference through 50 ohm into the receiver, an ideal clock into the
divider chain through a clock buffer. A first run finds where div lands; the
second starts it 10 ps ahead of the reference and lets it drift 0.5 ps later
each reference cycle, so the decisions sweep through the detector's zero.

Usage: detector.py --corner CORNER [--dir DIR] [--set KEY=VALUE ...]. Not a signoff bench: it backs
the sizes of bbpd's data delay and runs outside CI.
"""
import argparse
import pathlib
import resource
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE.parent.parent))
import corners  # noqa: E402
import sim  # noqa: E402
from measure import edges, loop, waves  # noqa: E402

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------
REF_PERIOD = 4e-9
REF_EDGE   = 40e-12                      # as the loop bench's reference
CLOCK_EDGE = 15e-12                      # ideal clock into the buffer
RATIO      = {"tt": 14, "ss": 16, "ss_cold": 16, "ff": 12, "ff_hot": 12}
SELECT     = {12: (0, 0), 14: (1, 0), 16: (0, 1)}     # sel0, sel1
FIRST      = 0.5e-9                      # first clock edge of the finding run
FIND_STOP  = 30e-9
START_LEAD = 10e-12                      # div ahead of the reference at the start
DRIFT      = 0.5e-12                     # div later by this much each cycle
CYCLES     = 44
THRESHOLD  = 2e-12                       # the lock_sign row's error threshold


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def deck(vdd, ratio, delay, drift, stop):
    """Reference, clock from `delay` with period T/ratio stretched by drift/T."""
    period = REF_PERIOD / ratio * (1 + drift / REF_PERIOD)
    release = delay + 12.75 * period
    sel0, sel1 = SELECT[ratio]
    return f"""* detector zero in the loop's context
.include header.spice
.include cells.spice
Vdd avdd 0 {vdd}
Vss vss 0 0

* reference, 0.4 V peak to peak through 50 ohm
Vref ref_src 0 PULSE(0.15 0.55 1n {REF_EDGE:.3e} {REF_EDGE:.3e} {REF_PERIOD / 2 - REF_EDGE:.4e} {REF_PERIOD:.4e})
Rref ref_src ref_in 50
Xrx ref_in ref_clk avdd vss refrx

* ideal clock through a clock buffer, as dclk in rhoquad
Vclk clk_src 0 PULSE({vdd} 0 {delay:.6e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {period / 2 - CLOCK_EDGE:.6e} {period:.9e})
Xbuf clk_src dclk avdd vss clkbuf
Cdclk dclk 0 {{2f*cfac}}

* dividers, restart released with the clock low
Vrestart div_restart 0 PWL(0 {vdd} {release:.6e} {vdd} {release + 10e-12:.6e} 0)
Vsel0 sel0 0 {vdd * sel0}
Vsel1 sel1 0 {vdd * sel1}
Xdiv2 dclk div_restart half half_b avdd vss div2
Xdiv half sel0 sel1 div_restart div div_b avdd vss div678
* the edge counter's clock input
Chalf half 0 {{3f*cfac}}

* detector with its logic load
Xpd ref_clk div div_b pd_early pd_late avdd vss bbpd
Cpd_early pd_early 0 {{1f*cfac}}
Cpd_late pd_late 0 {{1f*cfac}}

.options method=trap klu chgtol=1e-18
.tran 1p {stop:.6e} 0 2p
.control
set noaskquit
set wr_singlescale
set wr_vecnames
run
wrdata detector.txt v(ref_clk) v(div) v(pd_early)
.endc
.end
"""


def simulate(rundir, text, vdd):
    placed = sim.place_deck(text, rundir)
    sim.run_ngspice(placed, rundir)
    table = waves.read_wrdata(rundir / "detector.txt")
    time = table["time"]
    ref = edges.crossings(time, table["v(ref_clk)"], vdd / 2, "rise")
    div = edges.crossings(time, table["v(div)"], vdd / 2, "rise")
    return table, ref, div


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------
def run(args):
    chosen = corners.corner(args.corner, **corners.parse_overrides(args.set))
    vdd, ratio = chosen["vdd"], RATIO[args.corner]
    rundir = pathlib.Path(args.dir or corners.ROOT / "build" / "detector" / args.corner)
    sim.prepare(rundir, sim.header(chosen), sim.cells())

    # where div lands against the reference with the clock started at FIRST
    _, ref, div = simulate(rundir, deck(vdd, ratio, FIRST, 0.0, FIND_STOP), vdd)
    landed = loop.phase_errors(ref, div, REF_PERIOD)[-1]

    # start START_LEAD ahead and drift later
    delay = FIRST - landed - START_LEAD
    stop = 1e-9 + (CYCLES + 8) * REF_PERIOD
    table, ref, div = simulate(rundir, deck(vdd, ratio, delay, DRIFT, stop), vdd)
    inside = ref[(ref > div[0] - REF_PERIOD / 2) & (ref < div[-1] - REF_PERIOD / 2)]
    errors = loop.phase_errors(inside, div, REF_PERIOD)
    falls = edges.crossings(table["time"], table["v(ref_clk)"], vdd / 2, "fall")
    capture = [falls[falls > instant][0] for instant in inside]
    decided = loop.decisions(capture, table["time"], table["v(pd_early)"], vdd)
    for error, decision in zip(errors, decided):
        print(f"{args.corner}: error {error * 1e12:7.2f} ps  decision "
              f"{'early' if decision else 'late'}")

    early, late = loop.flip_interval(errors, decided)
    print(f"{args.corner} x{ratio}: decision flips between {early * 1e12:.2f} ps "
          f"(last early) and {late * 1e12:.2f} ps (first late)")
    print(f"{args.corner}: sign errors beyond {THRESHOLD * 1e12:.0f} ps "
          f"{loop.sign_errors(errors, decided, THRESHOLD)}")
    print(f"{args.corner}: ngspice CPU {child_cpu_seconds() / 60:.1f} min")

    # figures
    print(f"flip_last_early_ps = {early * 1e12:.3f}")
    print(f"flip_first_late_ps = {late * 1e12:.3f}")
    print(f"sign_errors = {loop.sign_errors(errors, decided, THRESHOLD)}")
    print(f"cpu_minutes = {child_cpu_seconds() / 60:.2f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt", choices=sorted(RATIO))
    parser.add_argument("--dir")
    sim.add_overrides(parser)
    return run(parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())

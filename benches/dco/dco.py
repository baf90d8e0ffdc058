#!/usr/bin/env python3
# ==============================================================================
# dco.py              DCO supply and temperature sensitivity at one corner
# ==============================================================================
"""DCO bench: supply and temperature sensitivity near 3.5 GHz, and latched starts.

Under signoff it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in
$SIGNOFF_DIR; standalone it builds the same files with --corner and --dir.
"""
import argparse
import concurrent.futures
import csv
import math
import pathlib
import re
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "tuning"))
sys.path.insert(0, str(HERE.parent.parent))
import deck  # noqa: E402
from measure import edges, tuning, waves  # noqa: E402

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------
TARGET        = 3.5e9
SEARCH_MEDIUM = 16
SEARCH_FINE   = 32
SEARCH_FIRST  = 3.0e-9
SEARCH_STEP   = 1.5e-9          # bias step, measured over the last 1 ns
SETTLE        = 3.0e-9          # balanced start
WINDOW        = 1.0e-9
SUPPLY_STEP   = 0.010           # V, second static run
RIPPLE_PEAK   = 0.010           # V at 100 MHz
RIPPLE_TONE   = 100e6
RIPPLE_CYCLES = 2
TEMP_STEP     = 10.0            # C either side, clamped to 0 .. 100
TEMP_LOW      = 0.0
TEMP_HIGH     = 100.0
LATCHED_RUN   = 4.0e-9
LATCHED_CODES = ((0, 31, 64), (15, 0, 0))
PROCESSES     = 3
TEMP_LINE     = re.compile(r"(?im)^\.temp\s+\S+\s*$")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def with_temp(rundir, temp):
    """The corner header with another temperature."""
    header = (pathlib.Path(rundir) / "header.spice").read_text()
    if len(TEMP_LINE.findall(header)) != 1:
        raise RuntimeError("the corner header must hold exactly one .temp line")
    return TEMP_LINE.sub(f".temp {temp:g}", header)


def static_run(rundir, tag, codes, vdd, length, start="balanced", temp=None):
    """Frequency, vring and supply current over the last window of one held code."""
    schedule = [dict(bias=codes[0], medium=codes[1], fine=codes[2], length=length)]
    text, starts, _ = deck.deck(f"DCO static run, {tag}", schedule, vdd, "wave.txt",
                                start=start, vectors="v(p1) v(vring) i(vdd)")
    header = with_temp(rundir, temp) if temp is not None else None
    folder, _ = deck.run(rundir, tag, text, header)
    frequency = deck.frequencies(folder, "wave.txt", starts, schedule, WINDOW)[0]
    data = waves.read_wrdata(folder / "wave.txt")
    inside = data["time"] >= length - WINDOW
    span = data["time"][inside][-1] - data["time"][inside][0]
    vring = np.trapezoid(data["v(vring)"][inside], data["time"][inside]) / span
    current = -np.trapezoid(data["i(vdd)"][inside], data["time"][inside]) / span
    return frequency, vring, current


def ripple_run(rundir, codes, vdd):
    """Instantaneous frequency on p1 under a 100 MHz supply ripple."""
    period = 1 / RIPPLE_TONE
    stop = SETTLE + RIPPLE_CYCLES * period
    supply = (f"Vdd avdd 0 SIN({vdd:g} {RIPPLE_PEAK:g} {RIPPLE_TONE:g} {SETTLE:.3e})\n")
    schedule = [dict(bias=codes[0], medium=codes[1], fine=codes[2], length=stop)]
    text, _, _ = deck.deck("DCO under supply ripple", schedule, vdd, "wave.txt",
                           supply_lines=supply)
    folder, _ = deck.run(rundir, "ripple", text)
    data = waves.read_wrdata(folder / "wave.txt")
    rises = edges.crossings(data["time"], data["v(p1)"] - data["v(vring)"] / 2, 0.0, "rise")
    rises = rises[rises >= SETTLE]
    mean, peak = tuning.modulation(rises, RIPPLE_TONE)
    return peak / mean / RIPPLE_PEAK


def find_code(rundir, vdd):
    """Bias code nearest the target at the middle medium and fine codes."""
    parts = [list(range(k, 16, PROCESSES)) for k in range(PROCESSES)]
    jobs = []
    for number, part in enumerate(parts):
        schedule = [dict(bias=bias, medium=SEARCH_MEDIUM, fine=SEARCH_FINE,
                         length=SEARCH_FIRST if index == 0 else SEARCH_STEP)
                    for index, bias in enumerate(part)]
        jobs.append((f"search{number}", schedule))

    def measure(job):
        tag, schedule = job
        text, starts, _ = deck.deck(f"DCO code search, {tag}", schedule, vdd, "wave.txt")
        folder, _ = deck.run(rundir, tag, text)
        # a code too slow to measure here is far from the target
        found = deck.frequencies(folder, "wave.txt", starts, schedule, WINDOW, slow=1.0)
        return [(s["bias"], f) for s, f in zip(schedule, found)]

    table = {}
    with concurrent.futures.ThreadPoolExecutor(PROCESSES) as pool:
        for result in pool.map(measure, jobs):
            table.update(result)
    bias = min(table, key=lambda code: abs(math.log(table[code] / TARGET)))
    return (bias, SEARCH_MEDIUM, SEARCH_FINE), table


def latched_start(rundir, codes, vdd, reference):
    """True when the ring oscillates from a latched state within the run."""
    try:
        frequency, _, _ = static_run(rundir, f"latched_b{codes[0]}", codes, vdd,
                                     LATCHED_RUN, start="latched")
    except ValueError as error:
        if "rising edges" in str(error):
            return False, 0.0
        raise
    return frequency > 0.5 * reference, frequency


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir")
    args = parser.parse_args(argv)

    folder = args.dir or deck.sim.ROOT / "build" / "dco" / args.corner
    rundir, corner, vdd, temp = deck.setup(args.corner, folder)
    cpu_start = deck.child_cpu_seconds()

    codes, search = find_code(rundir, vdd)
    cold = max(TEMP_LOW, temp - TEMP_STEP)
    hot = min(TEMP_HIGH, temp + TEMP_STEP)

    # static runs, ripple and latched starts side by side
    with concurrent.futures.ThreadPoolExecutor(PROCESSES) as pool:
        nominal = pool.submit(static_run, rundir, "nominal", codes, vdd, SETTLE + WINDOW)
        raised = pool.submit(static_run, rundir, "supply_up", codes, vdd + SUPPLY_STEP,
                             SETTLE + WINDOW)
        ripple = pool.submit(ripple_run, rundir, codes, vdd)
        low_temp = pool.submit(static_run, rundir, "temp_low", codes, vdd, SETTLE + WINDOW,
                               temp=cold)
        high_temp = pool.submit(static_run, rundir, "temp_high", codes, vdd, SETTLE + WINDOW,
                                temp=hot)
        base, vring, current = nominal.result()
        latched = [pool.submit(latched_start, rundir, code, vdd, 2.0e9)
                   for code in LATCHED_CODES]
        sensitivity_dc = tuning.relative_slope(base, raised.result()[0], vdd,
                                               vdd + SUPPLY_STEP)
        sensitivity_ripple = ripple.result()
        coefficient = 100 * tuning.relative_slope(low_temp.result()[0],
                                                  high_temp.result()[0], cold, hot)
        starts = [future.result() for future in latched]
    cpu = deck.child_cpu_seconds() - cpu_start

    figures = {
        "freq_ghz": base / 1e9,
        "bias_code": codes[0],
        "medium_code": codes[1],
        "fine_code": codes[2],
        "supply_sensitivity_dc": sensitivity_dc,
        "supply_sensitivity_100mhz": sensitivity_ripple,
        "temperature_coefficient_pct_per_c": coefficient,
        "latched_starts": sum(1 for ok, _ in starts if ok),
        "vring_v": vring,
        "supply_current_ma": current * 1e3,
        "cpu_minutes": cpu / 60,
    }
    with open(rundir / "dco.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["name", "value"])
        for name, value in figures.items():
            writer.writerow([name, f"{value:.6g}"])
        for bias, frequency in sorted(search.items()):
            if frequency > 1.0:
                writer.writerow([f"search_freq_hz_bias{bias}", f"{frequency:.6e}"])

    print(f"# codes near 3.5 GHz: bias {codes[0]}, medium {codes[1]}, fine {codes[2]}")
    print(f"# temperature runs at {cold:g} and {hot:g} C")
    for (ok, frequency), code in zip(starts, LATCHED_CODES):
        print(f"# latched start at bias {code[0]}, medium {code[1]}, fine {code[2]}: "
              f"{'runs' if ok else 'stays latched'} ({frequency / 1e9:.3f} GHz)")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

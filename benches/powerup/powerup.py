#!/usr/bin/env python3
# ==============================================================================
# powerup.py          Ring bias settling from power-up to switch release
# ==============================================================================
"""Power-up bench: bias_ref and bias_array from a vdd ramp to settle release.

Usage: powerup.py [--corner tt] [--dir DIR] [--set KEY=VALUE ...]
"""
import argparse
import pathlib
import re
import resource
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE.parent.parent))
import corners  # noqa: E402
import sim  # noqa: E402
from measure import settling, waves  # noqa: E402

TOLERANCE = 0.005
DRIFT     = 50e-9               # after release, past the switch's own edge
BEFORE    = 100e-9              # mean before an event
UNITS     = {0: 7, 15: 22}      # base leg and all switched legs, in leg units


def timeline(text):
    """The deck's sequence parameters, in seconds."""
    scale = {"n": 1e-9, "u": 1e-6, "p": 1e-12}
    found = {}
    for name in ("t_ramp", "t_up", "t_down", "t_open", "t_stop"):
        match = re.search(rf"(?m)^\.param\s+{name}\s*=\s*([\d.]+)([num]?)\s*$", text)
        if not match:
            raise ValueError(f"powerup.sp gives no .param {name}")
        found[name] = float(match.group(1)) * scale.get(match.group(2), 1.0)
    return found


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(rundir, name):
    folder = pathlib.Path(rundir) / pathlib.Path(name).stem
    folder.mkdir(parents=True, exist_ok=True)
    for item in (".spiceinit", "header.spice", "cells.spice"):
        (folder / item).write_text((pathlib.Path(rundir) / item).read_text())
    placed = sim.place_deck((HERE / name).read_text(), folder)
    return folder, sim.run_ngspice(placed, folder)


def figures(data, times, closed, opened):
    """Settling times and release steps of one run, as fractions and seconds."""
    time, leg = data["time"], data["leg"]
    late = settling.window_mean(time, leg, times["t_down"] - BEFORE, times["t_down"])
    found = {}
    found["powerup_s"] = settling.settle_time(time, leg, closed, TOLERANCE,
                                              times["t_ramp"], times["t_up"])
    found["bias_up_s"] = settling.settle_time(time, leg, late, TOLERANCE,
                                              times["t_up"], times["t_down"])
    found["bias_down_s"] = settling.settle_time(time, leg, closed, TOLERANCE,
                                                times["t_down"], times["t_open"])
    found["unit_ratio"] = (late / UNITS[15]) / (closed / UNITS[0]) - 1

    # release: the step at the switch edge, then the drift towards the open value
    held = settling.window_mean(time, leg, times["t_open"] - BEFORE, times["t_open"])
    after = settling.value_at(time, leg, times["t_open"] + DRIFT)
    found["release_step"] = after / held - 1
    found["release_drift"] = settling.value_at(time, leg, times["t_stop"]) / after - 1
    found["release_span_s"] = times["t_stop"] - times["t_open"] - DRIFT
    found["from_open"] = settling.largest_deviation(time, leg, opened,
                                                    times["t_open"] + DRIFT, times["t_stop"])
    found["closed_to_open"] = opened / closed - 1
    found["transient_to_closed"] = held / closed - 1
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir")
    sim.add_overrides(parser)
    args = parser.parse_args(argv)

    chosen = corners.corner(args.corner, **corners.parse_overrides(args.set))
    rundir = pathlib.Path(args.dir or sim.ROOT / "build" / "powerup" / args.corner)
    sim.prepare(rundir, sim.header(chosen), sim.cells())
    cpu = child_cpu_seconds()

    folder, _ = run(rundir, "powerup.sp")
    _, log = run(rundir, "final.sp")
    steady = waves.read_measures(log, ("closed", "open"))
    times = timeline((HERE / "powerup.sp").read_text())
    found = figures(waves.read_wrdata(folder / "powerup.txt"), times,
                    steady["closed"], steady["open"])
    cpu = child_cpu_seconds() - cpu

    print(f"# {args.corner}: vdd {chosen['vdd']:.3f} V ramped in {times['t_ramp'] * 1e9:.0f} ns, "
          f"settle high until {times['t_open'] * 1e6:.1f} us, bias 0 to 15 and back")
    print(f"# array current at bias 0: {steady['closed'] * 1e3:.4f} mA closed, "
          f"{steady['open'] * 1e3:.4f} mA open")
    print(f"powerup_us = {found['powerup_s'] * 1e6:.3f}")
    print(f"bias_step_up_ns = {found['bias_up_s'] * 1e9:.2f}")
    print(f"bias_step_down_ns = {found['bias_down_s'] * 1e9:.2f}")
    print(f"unit_current_15_vs_0_pct = {found['unit_ratio'] * 100:.3f}")
    print(f"release_step_pct = {found['release_step'] * 100:.4f}")
    print(f"release_drift_pct = {found['release_drift'] * 100:.4f}")
    print(f"# drift over {found['release_span_s'] * 1e6:.2f} us after release")
    print(f"release_from_open_pct = {found['from_open'] * 100:.4f}")
    print(f"closed_to_open_pct = {found['closed_to_open'] * 100:.4f}")
    print(f"transient_to_closed_pct = {found['transient_to_closed'] * 100:.4f}")
    print(f"cpu_seconds = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ==============================================================================
# sim.py              Run one ngspice deck at one corner
# ==============================================================================
"""Run a plain ngspice deck at a corner in its own folder.

The folder gets the same header.spice and cells.spice that signoff hands a
command bench, so a deck written here runs unchanged under signoff.
Usage: sim.py DECK [--corner tt] [--dir DIR] [--set KEY=VALUE ...]
"""
import argparse
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import corners  # noqa: E402

ROOT = corners.ROOT
LEVELS = {"dco.sp", "rhoquad.sp"}
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


def pdk_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return pathlib.Path(root) / "asap7"


def spiceinit():
    osdi = pdk_root() / "models" / "osdi" / "bsimcmg.osdi"
    if not osdi.exists():
        raise FileNotFoundError(f"BSIM-CMG OSDI module not found at {osdi}")
    return f"set num_threads=1\nosdi {osdi}\n"


def header(corner, seed=1):
    model = pdk_root() / "models" / "ngspice" / MODELS[corner["process"]]
    lines = [f"* {corner['name']}", f".include {model}", f".option seed={seed}",
             f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner["params"].items()]
    return "\n".join(lines) + "\n"


def cells():
    files = sorted(p for p in (ROOT / "spice").glob("*.sp") if p.name not in LEVELS)
    return "".join(f".include {p}\n" for p in files)


def prepare(rundir, header_text, cells_text):
    """Write .spiceinit, header.spice and cells.spice into a run folder."""
    rundir = pathlib.Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / ".spiceinit").write_text(spiceinit())
    (rundir / "header.spice").write_text(header_text)
    (rundir / "cells.spice").write_text(cells_text)
    return rundir


def add_overrides(parser):
    """The --set option of a standalone bench, for a corner's crossings."""
    parser.add_argument("--set", action="append", default=[], metavar="KEY=VALUE",
                        help="replace vdd, temp or a param of the corner (standalone only)")


def bench_inputs(corner_name, folder, overrides=None):
    """Run folder, corner, supply, temperature, header and cells of a bench.

    Under signoff they come from its environment; standalone they are built
    for the named corner in the given folder, with any overrides of
    corners.parse_overrides. The header keeps the corner's name, so that a
    bench's tables by corner (time steps, codes) follow the base corner.
    """
    overrides = overrides or {}
    if os.environ.get("SIGNOFF_DIR"):
        if overrides:
            raise ValueError("overrides are for standalone runs; signoff sets the corner")
        name = os.environ["SIGNOFF_CORNER"]
        return (pathlib.Path(os.environ["SIGNOFF_DIR"]), name,
                float(os.environ["SIGNOFF_VDD"]),
                float(os.environ.get("SIGNOFF_TEMP", corners.corner(name)["temp"])),
                pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    chosen = corners.corner(corner_name, **overrides)
    return (pathlib.Path(folder), corner_name, chosen["vdd"], chosen["temp"],
            header(chosen), cells())


def place_deck(deck_text, rundir, name="deck.sp"):
    text = deck_text.replace("$ROOT", str(ROOT))
    path = pathlib.Path(rundir) / name
    path.write_text(text)
    return path


FATAL = re.compile(r"(?im)^.*(error|aborted|timestep too small|singular matrix|"
                   r"simulation interrupted|cannot|no such).*$")


# warnings that mean the run is void
VOID = re.compile(r"(?im)^.*(mismatched XSPICE/co-simulator|could not be loaded|"
                  r"cannot open|failed to load).*$")


def run_ngspice(deck, rundir, log="run.log"):
    """Run ngspice in batch mode; raise on any error, also when it exits 0."""
    rundir = pathlib.Path(rundir)
    result = subprocess.run(["ngspice", "-b", pathlib.Path(deck).name],
                            cwd=rundir, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (rundir / log).write_text(text)
    bad = [m.group(0) for m in FATAL.finditer(text)
           if "warning" not in m.group(0).lower()]
    bad += [m.group(0) for m in VOID.finditer(text)]
    if result.returncode != 0 or bad:
        tail = "\n".join(bad[:5]) or text[-2000:]
        raise RuntimeError(f"ngspice failed in {rundir} (exit {result.returncode}):\n{tail}")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir")
    parser.add_argument("--seed", type=int, default=1)
    add_overrides(parser)
    args = parser.parse_args(argv)

    overrides = corners.parse_overrides(args.set)
    chosen = corners.corner(args.corner, **overrides)
    deck = pathlib.Path(args.deck)
    rundir = pathlib.Path(args.dir or ROOT / "build" / "sim" / f"{deck.stem}-{args.corner}")
    prepare(rundir, header(chosen, args.seed), cells())
    placed = place_deck(deck.read_text(), rundir)
    text = run_ngspice(placed, rundir)
    for line in text.splitlines():
        if re.match(r"^\s*[A-Za-z_][\w.]*\s*=\s*[-+0-9.eE]+", line):
            print(line.strip())
    print(f"log: {rundir / 'run.log'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

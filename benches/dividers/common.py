# ==============================================================================
# common.py           Run folders and CPU time for divider benches
# ==============================================================================
import pathlib
import resource
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE.parent.parent))
import sim  # noqa: E402


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------
def setup(corner_name, folder, overrides=None):
    """Return the run folder, corner name and supply, under signoff or not."""
    folder = folder or sim.ROOT / "build" / "dividers" / corner_name
    rundir, name, vdd, _, header, cells = sim.bench_inputs(corner_name, folder, overrides)
    sim.prepare(rundir, header, cells)
    return rundir, name, vdd


def run(rundir, tag, deck_text):
    """Run one deck in its own subfolder and return that folder."""
    folder = pathlib.Path(rundir) / tag
    folder.mkdir(parents=True, exist_ok=True)
    for item in (".spiceinit", "header.spice", "cells.spice"):
        (folder / item).write_text((pathlib.Path(rundir) / item).read_text())
    deck = sim.place_deck(deck_text, folder)
    sim.run_ngspice(deck, folder)
    return folder


def cpu_minutes():
    """CPU time of every finished ngspice process of this bench."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60

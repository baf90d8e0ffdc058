#!/usr/bin/env python3
# ==============================================================================
# logic.py            Logic bench and reset test in Icarus
# ==============================================================================
"""Self-checking logic bench around the block models, and the reset test."""
import argparse
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from measure import phase_noise  # noqa: E402
MODEL_ORDER = ["model_params.sv", "refrx_model.sv", "dco_model.sv", "div_model.sv",
               "bbpd_model.sv", "edge_counter_model.sv", "qec_model.sv", "rhoquad_model.sv",
               "noise_series.sv"]

# A case bounds itself in reference cycles, so this limit only catches a hung
# simulator and is far above any case's run time.
HUNG_SECONDS = 600

# The DCO's free-running phase noise at ff_hot, the largest of the five
# corners' jitter budgets a reference cycle (0.62 ps), read off the jitter
# budget of the model bench under signoff sim at commit cb74a2c (schematic
# noise, an estimate): offset (Hz) and L(f) (dBc/Hz), with the reference
# path's jitter at the detector (ps rms).
DCO_NOISE = ((1.0e5, -46.1), (1.5e5, -53.1), (2.0e5, -58.0), (3.0e5, -64.9),
             (5.0e5, -73.4), (7.0e5, -78.8), (1.0e6, -84.1), (1.5e6, -89.6),
             (2.0e6, -93.1), (3.0e6, -97.5), (5.0e6, -102.5), (1.0e7, -108.8),
             (2.0e7, -114.9), (5.0e7, -122.9), (1.25e8, -130.8))
DCO_CARRIER    = 3.51e9
DETECTOR_NOISE = 0.066
NOISE_SAMPLES  = 65536
REF_RATE       = 250e6

# cases run with the DCO's noise, each on its own series seed
NOISY_CASES = {"noisy_hold_x14": 7, "noisy_hold_x16_ff_hot": 8, "slip_from_lock": 9,
               "frequency_error": 10}

CASE_LINE = re.compile(r"^case (\S+) (pass|FAIL)(?: (.*))?$")
NOTE_LINE = re.compile(r"^note (\S+) (.+)$")
ASSERT_LINE = re.compile(r"^assert \S.*$")
LIST_LINE = re.compile(r"^cases (\S+)$")
RESET_FIGURE = re.compile(r"^(reset_unknowns|reset_missed) = (\d+)$")


class BenchError(RuntimeError):
    """A build or run that gave no result."""


# ------------------------------------------------------------------------------
# Output parsing
# ------------------------------------------------------------------------------
def parse_list(text):
    names = []
    for line in text.splitlines():
        match = LIST_LINE.match(line.strip())
        if not match:
            raise BenchError(f"unparsed line in the case list: {line!r}")
        names.append(match.group(1))
    if not names:
        raise BenchError("the bench listed no case")
    if len(set(names)) != len(names):
        raise BenchError("the bench listed a case twice")
    return names


def parse_case(name, text, returncode):
    """Verdict, reason and notes of one case run; any other line voids the run."""
    if returncode != 0:
        raise BenchError(f"case {name}: simulator exited {returncode}")
    verdicts = []
    notes = []
    for line in text.splitlines():
        line = line.rstrip()
        if not line:
            continue
        case = CASE_LINE.match(line)
        note = NOTE_LINE.match(line)
        if case:
            if case.group(1) != name:
                raise BenchError(f"case {name}: result line names {case.group(1)}")
            if case.group(2) == "FAIL" and not case.group(3):
                raise BenchError(f"case {name}: FAIL without a reason")
            verdicts.append((case.group(2) == "pass", case.group(3) or ""))
        elif note and note.group(1) == name:
            notes.append(note.group(2))
        elif ASSERT_LINE.match(line):
            notes.append(line)
        else:
            raise BenchError(f"case {name}: unparsed line {line!r}")
    if len(verdicts) != 1:
        raise BenchError(f"case {name}: {len(verdicts)} result lines, expected one")
    return verdicts[0][0], verdicts[0][1], notes


def parse_reset(text, returncode):
    """Unknown output bits and unreached states of the reset test."""
    if returncode != 0:
        raise BenchError(f"reset test: simulator exited {returncode}")
    figures = {}
    for line in text.splitlines():
        match = RESET_FIGURE.match(line.strip())
        if match:
            if match.group(1) in figures:
                raise BenchError(f"reset test: {match.group(1)} printed twice")
            figures[match.group(1)] = int(match.group(2))
    if "reset_unknowns" not in figures:
        raise BenchError("reset test printed no reset_unknowns line")
    return figures["reset_unknowns"], figures.get("reset_missed", 0)


# ------------------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------------------
def tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"missing tool: {tool}")


def sources(root):
    model = [root / "model" / name for name in MODEL_ORDER]
    rtl = sorted((root / "rtl").glob("*.sv"))
    missing = [str(path) for path in model if not path.exists()]
    if missing or not rtl:
        raise BenchError(f"missing sources: {', '.join(missing) or 'rtl/*.sv'}")
    return model, rtl


def run(command, rundir, log):
    try:
        result = subprocess.run(command, cwd=rundir, capture_output=True, text=True,
                                timeout=HUNG_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"hung past {HUNG_SECONDS} s: {' '.join(map(str, command))}") from None
    with open(log, "a") as handle:
        handle.write(f"$ {' '.join(map(str, command))}\n{result.stdout}{result.stderr}\n")
    return result


def build(root, rundir, log):
    model, rtl = sources(root)
    image = rundir / "logic_tb.vvp"
    result = run(["iverilog", "-g2012", "-s", "logic_tb", "-I", str(root / "model"),
                  "-o", str(image), *map(str, model + rtl), str(root / "tb" / "logic_tb.sv")],
                 rundir, log)
    if result.returncode != 0 or not image.exists():
        raise BenchError(f"logic bench does not compile:\n{result.stderr.strip()[-2000:]}")

    reset_bench = root / "tb" / "reset_tb.sv"
    if not reset_bench.exists():
        raise BenchError(f"missing reset test {reset_bench}")
    reset_image = rundir / "reset_tb.vvp"
    result = run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(reset_image),
                  *map(str, rtl), str(reset_bench)], rundir, log)
    if result.returncode != 0 or not reset_image.exists():
        raise BenchError(f"reset test does not compile:\n{result.stderr.strip()[-2000:]}")
    return image, reset_image


def noise_series(rundir, seed):
    """The DCO's noise as a timing series on the reference, negated, in ps a line."""
    offsets = np.array([offset for offset, _ in DCO_NOISE])
    noise = 10 ** (np.array([level for _, level in DCO_NOISE]) / 10)
    series = phase_noise.synthesize(offsets, noise, DCO_CARRIER, REF_RATE, NOISE_SAMPLES, seed)
    path = rundir / f"dco_noise_s{seed}.txt"
    path.write_text("".join(f"{-value * 1e12:.6f}\n" for value in series))
    return path


def read_signoff_inputs(log):
    """The logic has no netlist, but a command bench still reads what it is handed."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(name)
        if path:
            size = len(pathlib.Path(path).read_text())
            with open(log, "a") as handle:
                handle.write(f"{name} {path}: {size} characters, not used by the logic\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", help="run folder when not under signoff")
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--corner", help="parameter set for every case, not only where a case names one")
    args = parser.parse_args(argv)

    chosen = os.environ.get("SIGNOFF_DIR") or args.dir or ROOT / "build" / "logic_bench"
    rundir = pathlib.Path(chosen).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    log = rundir / "logic.log"
    log.write_text("")
    start = resource.getrusage(resource.RUSAGE_CHILDREN)

    try:
        read_signoff_inputs(log)
        tools()
        image, reset_image = build(ROOT, rundir, log)

        listed = parse_list(run(["vvp", "-n", str(image), "+list"], rundir, log).stdout)
        names = args.case or listed
        unknown = [name for name in names if name not in listed]
        if unknown:
            raise BenchError(f"unknown case {', '.join(unknown)}")

        failures = 0
        for name in names:
            command = ["vvp", "-n", str(image), f"+case={name}", f"+seed={args.seed}"]
            if args.corner:
                command.append(f"+corner={args.corner}")
            if name in NOISY_CASES:
                command += [f"+shifts={noise_series(rundir, NOISY_CASES[name])}",
                            f"+detector_noise_ps={DETECTOR_NOISE}"]
            result = run(command, rundir, log)
            passed, reason, notes = parse_case(name, result.stdout + result.stderr, result.returncode)
            print(f"case {name} pass" if passed else f"case {name} FAIL {reason}")
            for note in notes:
                print(f"  {note}")
            failures += 0 if passed else 1

        result = run(["vvp", "-n", str(reset_image)], rundir, log)
        unknowns, missed = parse_reset(result.stdout, result.returncode)
        if missed:
            print(f"case reset_test FAIL {missed} reset points not reached")
            failures += 1
        else:
            print("case reset_test pass")
    except (BenchError, OSError) as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        return 1

    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (end.ru_utime - start.ru_utime) + (end.ru_stime - start.ru_stime)
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    print(f"cpu_minutes = {cpu / 60.0:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ==============================================================================
# flow.py             OpenROAD flow of rhoquad_ctrl and its figures
# ==============================================================================
"""Runs ORFS on the logic in a run folder and prints slack, violations and power."""
import argparse
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
PLATFORM = "asap7"
DESIGN = "rhoquad_ctrl"
CORNERS = ("slow", "fast")
FLOW_FILES = ("config.mk", "constraint.sdc", "report.tcl")
PLOT_SIZE = 560
PLOT_COLOURS = 16
THREADS = 4                 # OpenROAD threads of the flow (pin access, detailed router)

RTL_LIST = re.compile(r"^CTRL_RTL\s*:?=\s*(.*)$")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")


class FlowError(RuntimeError):
    """A flow run or report that gave no figure."""


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------
def parse_rtl_list(makefile_text):
    """Names of the CTRL_RTL sources of the Makefile, continuation lines included."""
    lines = makefile_text.splitlines()
    for index, line in enumerate(lines):
        match = RTL_LIST.match(line)
        if not match:
            continue
        text = match.group(1)
        while text.rstrip().endswith("\\"):
            index += 1
            if index >= len(lines):
                raise FlowError("CTRL_RTL ends on a continuation")
            text = text.rstrip()[:-1] + " " + lines[index]
        files = text.split()
        if not files or not all(re.fullmatch(r"rtl/[\w.]+\.sv", name) for name in files):
            raise FlowError(f"CTRL_RTL holds no list of sources in rtl/: {text!r}")
        return [pathlib.PurePosixPath(name).name for name in files]
    raise FlowError("the Makefile has no CTRL_RTL list")


def _number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"unparsed number in {line!r}") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise FlowError(f"no finite number in {line!r}")
    return value


def parse_figures(text):
    """Worst slack over both corners, restart delay and power from report.tcl."""
    units = {}
    slack = {}
    restart = None
    power = None
    unconstrained = None
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        words = line.split()
        if len(words) == 2 and words[0] in ("time_unit_s", "power_unit_w"):
            units[words[0]] = _number(words[1], line)
        elif len(words) == 4 and words[0] == "slack" and words[1] in CORNERS \
                and words[2] in ("setup", "hold"):
            key = (words[1], words[2])
            if key in slack:
                raise FlowError(f"slack given twice: {line!r}")
            slack[key] = _number(words[3], line)
        elif len(words) == 2 and words[0] == "unconstrained_endpoints":
            unconstrained = int(_number(words[1], line))
        elif len(words) == 3 and words[:2] == ["restart_delay", "slow"]:
            restart = _number(words[2], line)
        elif len(words) == 3 and words[:2] == ["power", "typical"]:
            power = _number(words[2], line)
        else:
            raise FlowError(f"unparsed line in the figures: {line!r}")

    missing = [f"{corner} {check}" for corner in CORNERS for check in ("setup", "hold")
               if (corner, check) not in slack]
    for name, value in (("time_unit_s", units.get("time_unit_s")),
                        ("power_unit_w", units.get("power_unit_w")),
                        ("restart_delay", restart), ("power", power),
                        ("unconstrained_endpoints", unconstrained)):
        if value is None:
            missing.append(name)
    if missing:
        raise FlowError("figures missing: " + ", ".join(missing))
    if units["time_unit_s"] <= 0 or units["power_unit_w"] <= 0:
        raise FlowError("a unit is not positive")
    if power < 0:
        raise FlowError("negative power")

    to_ns = units["time_unit_s"] / 1e-9
    return {
        "setup_slack_ns": min(slack[(corner, "setup")] for corner in CORNERS) * to_ns,
        "hold_slack_ns": min(slack[(corner, "hold")] for corner in CORNERS) * to_ns,
        "setup_corner": min(CORNERS, key=lambda corner: slack[(corner, "setup")]),
        "hold_corner": min(CORNERS, key=lambda corner: slack[(corner, "hold")]),
        "restart_delay_ps": restart * to_ns * 1e3,
        "power_mw": power * units["power_unit_w"] * 1e3,
        "unconstrained_endpoints": unconstrained,
    }


def parse_route_violations(log_text):
    """Violations left by the last iteration of the detailed router."""
    counts = []
    for line in log_text.splitlines():
        if "DRT-0199" not in line:
            continue
        match = VIOLATIONS.search(line)
        if not match:
            raise FlowError(f"unparsed router line: {line!r}")
        counts.append(int(match.group(1)))
    if not counts:
        raise FlowError("the router log gives no violation count")
    if "Elapsed time:" not in log_text:
        raise FlowError("the router log is not finished")
    return counts[-1]


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------
def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise FlowError("FLOW_HOME is not set")
    home = pathlib.Path(home)
    if not (home / "Makefile").is_file() or not (home / "platforms" / PLATFORM).is_dir():
        raise FlowError(f"no ORFS with the {PLATFORM} platform at {home}")
    return home


def prepare(run_dir, sources):
    design = run_dir / "design"
    for folder in (design, run_dir / "work"):
        if folder.exists():
            shutil.rmtree(folder)
    (design / "rtl").mkdir(parents=True)
    (design / "flow").mkdir(parents=True)
    for name in sources:
        shutil.copy2(ROOT / "rtl" / name, design / "rtl" / name)
    for name in FLOW_FILES:
        shutil.copy2(ROOT / "flow" / name, design / "flow" / name)
    return design


def run(command, log_path, env, cwd):
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT,
                                env=env, cwd=cwd)
    if result.returncode != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"{command[0]} exited {result.returncode}, log {log_path}")


def layout_plot(image, target, size=PLOT_SIZE):
    """Scaled copy of the flow's routing image."""
    from PIL import Image

    if not image.is_file():
        raise FlowError(f"the flow drew no routing image at {image}")
    with Image.open(image) as picture:
        scaled = picture.convert("RGB").resize((size, size), Image.LANCZOS)
        scaled.quantize(colors=PLOT_COLOURS).save(target, optimize=True)


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60.0


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", type=pathlib.Path,
                        default=pathlib.Path(os.environ.get("SIGNOFF_DIR",
                                                            ROOT / "build" / "flow")))
    parser.add_argument("--plot", type=pathlib.Path,
                        help="PNG of the routed block, from the flow's own final_routing image")
    args = parser.parse_args()

    try:
        home = flow_home()
        sources = parse_rtl_list((ROOT / "Makefile").read_text())
        run_dir = args.dir.resolve()
        run_dir.mkdir(parents=True, exist_ok=True)
        design = prepare(run_dir, sources)
        work = run_dir / "work"

        # ORFS. The flow is the last bench run that sign-off starts, and its
        # fault reruns it, so it runs while the other runs drain and cores
        # fall idle. Pin access and the detailed router take four threads:
        # the routed DEF came out identical to that of one thread, with the
        # router's wall time 3.4 times shorter for 10 % more CPU (flow bench,
        # standalone runs side by side).
        make = ["make", "-f", str(home / "Makefile"),
                f"DESIGN_CONFIG={design / 'flow' / 'config.mk'}",
                f"FLOW_DESIGN_DIR={design}",
                f"CTRL_FILES={' '.join(sources)}",
                f"WORK_HOME={work}",
                f"NUM_CORES={THREADS}"]
        env = dict(os.environ, FLOW_HOME=str(home))
        run(make + ["finish"], run_dir / "flow.log", env, run_dir)
        run(make + ["vars"], run_dir / "vars.log", env, run_dir)

        # Own timing and power of the routed design
        objects = work / "objects" / PLATFORM / DESIGN / "base"
        logs = work / "logs" / PLATFORM / DESIGN / "base"
        figures_path = run_dir / "figures.txt"
        figures_path.unlink(missing_ok=True)
        report_env = dict(env, FLOW_VARS=str(objects / "vars.tcl"),
                          FLOW_SDC=str(design / "flow" / "constraint.sdc"),
                          FLOW_FIGURES=str(figures_path))
        run(["openroad", "-threads", "1", "-no_init", "-no_splash", "-exit",
             str(design / "flow" / "report.tcl")],
            run_dir / "report.log", report_env, run_dir)

        figures = parse_figures(figures_path.read_text())
        route_log = logs / "5_2_route.log"
        if not route_log.is_file():
            raise FlowError(f"no router log at {route_log}")
        violations = parse_route_violations(route_log.read_text(errors="replace"))
        if args.plot:
            layout_plot(work / "reports" / PLATFORM / DESIGN / "base" / "final_routing.webp.png",
                        args.plot)
    except (FlowError, OSError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        print(f"cpu_minutes = {cpu_minutes():.2f}")
        return 1

    print(f"worst setup at the {figures['setup_corner']} corner, "
          f"worst hold at the {figures['hold_corner']} corner")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"route_violations = {violations}")
    print(f"unconstrained_endpoints = {figures['unconstrained_endpoints']}")
    print(f"restart_delay_ps = {figures['restart_delay_ps']:.2f}")
    print(f"power_mw = {figures['power_mw']:.4f}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    if figures["unconstrained_endpoints"]:
        print("flow failed: endpoints without a timing check", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

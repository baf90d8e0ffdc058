#!/usr/bin/env python3
# ==============================================================================
# power.py            Analog supply power split by block
# ==============================================================================
"""Power bench: the analog supply of the whole level split by block at one corner.

The codes are those of the loop bench's power run at 4.0 GHz, found by its
oscillator trials. The levels are copied into the run folder with a
zero-volt source in each block's supply pin, and one transient of the
whole level gives every block's power and the total over the same window.
"""
import argparse
import pathlib
import re
import resource
import sys
import time

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))
sys.path.insert(0, str(HERE.parent / "loop"))
import loop  # noqa: E402
from measure import power, waves  # noqa: E402

# ------------------------------------------------------------------------------
# Supply taps
# ------------------------------------------------------------------------------
# The ring stages draw from vring, which the bias array sources from avdd,
# so one tap on the array's supply holds both. With taps on vring as well the
# power run at tt cost 6.5 CPU-minutes against 0.6, because the stages' large
# switching currents then had to converge too, and it put the array's own
# share at -0.0005 mW beside the ring's 2.414 mW.
TOP_TAPS    = {"xrx": "rx", "xpd": "pd",
               "xbuf_i": "buf_i", "xbuf_q": "buf_q", "xbuf_ib": "buf_ib", "xbuf_qb": "buf_qb",
               "xbuf_dv": "buf_dv", "xbuf_d1": "buf_d1", "xbuf_d2": "buf_d2",
               "xbuf_d3": "buf_d3",
               "xdiv2": "div2", "xdiv": "div", "xcount": "count", "xqec": "qec"}
DCO_TAPS    = {"xref": "ref", "xbias": "core",
               "xtrim_d1": "trim_d1", "xtrim_d2": "trim_d2", "xtrim_d3": "trim_d3",
               "xtrim_d4": "trim_d4"}

TOP_PATH    = "xtop"
DCO_PATH    = "xtop.xdco"


def _taps(path, *names):
    return [(+1, path, name) for name in names]


# row, instances, and their taps, each with its sign
BLOCKS = (
    ("ring_core",      "bias_array, ring_stage x4",   _taps(DCO_PATH, "core")),
    ("bias_ref",       "bias_ref",                    _taps(DCO_PATH, "ref")),
    ("trim_dummies",   "trim_cell dummies x4",        _taps(DCO_PATH, "trim_d1", "trim_d2",
                                                            "trim_d3", "trim_d4")),
    ("buffers",        "clkbuf on I, Q, IB, QB",      _taps(TOP_PATH, "buf_i", "buf_q",
                                                            "buf_ib", "buf_qb")),
    ("buffer_div",     "clkbuf on p1 to the divider", _taps(TOP_PATH, "buf_dv")),
    ("buffer_dummies", "clkbuf dummies x3",           _taps(TOP_PATH, "buf_d1", "buf_d2",
                                                            "buf_d3")),
    ("div2",           "div2",                        _taps(TOP_PATH, "div2")),
    ("div678",         "div678",                      _taps(TOP_PATH, "div")),
    ("edge_counter",   "edge_counter",                _taps(TOP_PATH, "count")),
    ("refrx",          "refrx",                       _taps(TOP_PATH, "rx")),
    ("bbpd",           "bbpd",                        _taps(TOP_PATH, "pd")),
    ("qec_detect",     "qec_detect",                  _taps(TOP_PATH, "qec")),
)
TOTAL       = "i(vdd)"
SPLIT_LIMIT = 0.5               # % of the total that the sum may miss
# A block may draw slightly below zero on average from the charge its
# capacitance returns, but a tap turned round shows up far below.
NEGATIVE    = 0.05              # % of the total


def _logical(text):
    """Statements of a netlist, each as its physical lines; a continuation
    joins the last statement above it, past comments."""
    groups, last = [], None
    for line in text.splitlines():
        if line.startswith("+") and last is not None:
            groups[last].append(line)
            continue
        groups.append([line])
        if line.strip() and not line.startswith("*"):
            last = len(groups) - 1
    return groups


def _joined(group):
    return " ".join([group[0]] + [line[1:].strip() for line in group[1:]])


def _nodes(tokens):
    """Positions of an instance line's nodes: after its name, before its subcircuit."""
    if tokens[0][0].lower() != "x":
        return range(1, len(tokens))
    plain = [k for k, token in enumerate(tokens) if "=" not in token]
    return range(1, plain[-1])


def tap_net(text, subckt, net, taps, through=()):
    """The netlist with `net` of each instance in taps fed by its own zero-volt source.

    taps maps instance names to tap names. The source Vtap_NAME runs from net
    to net_NAME, so its current is the current that the instance draws. Every
    other element on the net must be named in `through`, and every named
    instance must be in the subcircuit and on the net.
    """
    net = net.lower()
    taps = {name.lower(): tap for name, tap in taps.items()}
    through = {name.lower() for name in through}
    groups = _logical(text)
    lines = [_joined(group) for group in groups]
    starts = [k for k, line in enumerate(lines)
              if re.match(rf"(?i)^\.subckt\s+{re.escape(subckt)}\s", line)]
    if len(starts) != 1:
        raise ValueError(f"subcircuit {subckt} found {len(starts)} times")
    ends = [k for k in range(starts[0], len(lines)) if re.match(r"(?i)^\.ends\b", lines[k])]
    if not ends:
        raise ValueError(f"subcircuit {subckt} has no .ends")
    if net not in lines[starts[0]].lower().split()[2:]:
        raise ValueError(f"{net} is no port of {subckt}")

    found, sources = set(), []
    for index in range(starts[0] + 1, ends[0]):
        body, mark, comment = lines[index].partition("$")
        tokens = body.split()
        if not tokens or tokens[0][0] in "*.":
            continue
        name = tokens[0].lower()
        places = [k for k in _nodes(tokens) if tokens[k].lower() == net]
        if not places:
            if name in taps or name in through:
                raise ValueError(f"{tokens[0]} in {subckt} is not on {net}")
            continue
        if name in through:
            found.add(name)
            continue
        if name not in taps:
            raise ValueError(f"{tokens[0]} in {subckt} is on {net} and has no tap")
        node = f"{net}_{taps[name]}"
        for k in places:
            tokens[k] = node
        groups[index] = _wrapped(" ".join(tokens) + (f"  {mark}{comment}" if mark else ""))
        sources.append(f"Vtap_{taps[name]} {net} {node} 0")
        found.add(name)

    missing = sorted((set(taps) | through) - found)
    if missing:
        raise ValueError(f"not in {subckt}: {', '.join(missing)}")
    groups[ends[0]:ends[0]] = [[""], [f"* supply taps on {net}"]] + [[line] for line in sources]
    return "\n".join(line for group in groups for line in group) + "\n"


def _wrapped(line, width=76):
    """A statement as physical lines of at most about `width` characters."""
    if len(line) <= width:
        return [line]
    words = line.split()
    out, current = [], words[0]
    for word in words[1:]:
        if len(current) + len(word) + 1 > width:
            out.append(current)
            current = "+"
        current += " " + word
    out.append(current)
    return out


def tapped_levels(dco_text, top_text):
    """The dco and rhoquad levels with every block supply tapped."""
    dco = tap_net(dco_text, "dco", "vdd", DCO_TAPS)
    top = tap_net(top_text, "rhoquad", "avdd", TOP_TAPS, through=("xdco",))
    return dco, top


def vector(path, tap):
    return f"i(v.{path}.vtap_{tap})"


def vectors(blocks=BLOCKS):
    """Tap currents of every block, each once, for the waveform table."""
    names = []
    for _, _, taps in blocks:
        for _, path, tap in taps:
            if vector(path, tap) not in names:
                names.append(vector(path, tap))
    return names


# ------------------------------------------------------------------------------
# Split
# ------------------------------------------------------------------------------
def split(data, vdd, start, stop, blocks=BLOCKS, total=TOTAL, limit=SPLIT_LIMIT):
    """Average power of each block and of the total supply in mW, over start to stop.

    A tap current is positive into its block; the total supply source
    delivers negative current. Raises when a tap is missing, when the blocks'
    sum misses the total by more than `limit` percent, or when a block draws
    clearly negative power.
    """
    names = [name for name, _, _ in blocks]
    if len(set(names)) != len(names):
        raise ValueError("a block is named twice")
    needed = vectors(blocks) + [total]
    missing = [name for name in needed if name not in data]
    if missing:
        raise ValueError("missing from the waveform table: " + ", ".join(missing))

    powers = {}
    for name, _, taps in blocks:
        current = np.zeros_like(data["time"])
        for sign, path, tap in taps:
            current = current + sign * data[vector(path, tap)]
        powers[name] = power.average_power(data["time"], current, vdd, start, stop,
                                           delivering_negative=False) * 1e3
    supplied = power.average_power(data["time"], data[total], vdd, start, stop) * 1e3
    if not supplied > 0:
        raise ValueError(f"the supply delivers {supplied:.4g} mW")
    summed = sum(powers.values())
    error = (summed - supplied) / supplied * 100
    result = {"blocks": powers, "sum": summed, "total": supplied, "error_pct": error}
    if not abs(error) <= limit:
        raise SplitError(f"the blocks sum to {summed:.4f} mW against {supplied:.4f} mW "
                         f"supplied ({error:+.3f} %, limit {limit} %)", result)
    negative = [name for name, value in powers.items()
                if not value >= -NEGATIVE / 100 * supplied]
    if negative:
        raise SplitError("negative power in " + ", ".join(
            f"{name} ({powers[name]:.4f} mW)" for name in negative), result)
    return result


class SplitError(ValueError):
    """The blocks' sum misses the total; the split is kept for the report."""

    def __init__(self, message, result):
        super().__init__(message)
        self.result = result


def table(result, blocks=BLOCKS):
    rows = [f"{'block':<16} {'mW':>8} {'share':>7}  instances"]
    for name, label, _ in blocks:
        value = result["blocks"][name]
        rows.append(f"{name:<16} {value:>8.4f} {value / result['total'] * 100:>6.2f}%  {label}")
    rows.append(f"{'sum':<16} {result['sum']:>8.4f}")
    rows.append(f"{'total':<16} {result['total']:>8.4f}  supply source Vdd, same run")
    rows.append(f"{'difference':<16} {result['error_pct']:>+7.3f}%  limit {SPLIT_LIMIT} %")
    return rows


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def run(args):
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.time()

    def log(text):
        print(f"# {text}", flush=True)

    args.dir = args.dir or loop.sim.ROOT / "build" / "power" / args.corner
    args.logic = "ctrl"
    rundir, name, vdd, _ = loop.setup(args)
    ratio = loop.RATIO[name]
    runner = loop.Runner(rundir, args.jobs, log, name)
    log(f"corner {name}, trials at divide by {ratio}, power at divide by {loop.POWER_RATIO}, "
        f"vdd {vdd} V")

    # codes as the loop bench's power run finds them
    found, _, measure = loop.find_codes(runner, vdd, ratio, args.jobs)
    codes = loop.power_codes(found, measure)

    # The trials ran on the plain levels; only the power run sees the taps.
    dco, top = tapped_levels((rundir / "dco.sp").read_text(), (rundir / "rhoquad.sp").read_text())
    (rundir / "dco.sp").write_text("* dco.sp with supply taps, written by benches/power/power.py\n"
                                   + dco)
    (rundir / "rhoquad.sp").write_text("* rhoquad.sp with supply taps, written by "
                                       "benches/power/power.py\n" + top)
    held, frequency, folder = loop.power_run(runner, vdd, codes, args, log, tag="split",
                                             vectors=" " + " ".join(vectors()),
                                             ladder=runner.steps)

    data = waves.read_wrdata(folder / "loop.txt")
    window = (loop.POWER_STOP - loop.REF_PERIOD, loop.POWER_STOP)
    failed = None
    try:
        result = split(data, vdd, *window)
    except SplitError as error:
        result, failed = error.result, error

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    total = used.ru_utime + used.ru_stime - start.ru_utime - start.ru_stime
    log(f"power by block at {name}, bias {codes['bias']} medium {codes['medium']} fine "
        f"{codes['fine']:.0f}, {frequency / 1e9:.4f} GHz on p1, {window[0] * 1e9:.0f} to "
        f"{window[1] * 1e9:.0f} ns (schematic)")
    for row in table(result):
        log(row)
    log("CPU by part: " + ", ".join(f"{part} {seconds / 60:.2f}"
                                    for part, seconds in runner.parts.items())
        + f", all {total / 60:.2f} min; wall time {(time.time() - wall) / 60:.1f} min")
    for key, value in result["blocks"].items():
        print(f"power_{key}_mw = {value:.6g}")
    print(f"power_sum_mw = {result['sum']:.6g}")
    print(f"power_total_mw = {result['total']:.6g}")
    print(f"split_error_pct = {result['error_pct']:.6g}")
    print(f"frequency_ghz = {frequency / 1e9:.6g}")
    print(f"cpu_minutes = {total / 60:.4g}")
    if failed is not None:
        print(f"error: {failed}", file=sys.stderr)
        return 1
    if abs(held - result["total"]) > 1e-9:
        print(f"error: the power run's total {held:.6f} mW differs from the split's "
              f"{result['total']:.6f} mW", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir")
    parser.add_argument("--jobs", type=int, default=2)
    return run(parser.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())

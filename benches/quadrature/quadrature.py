#!/usr/bin/env python3
# ==============================================================================
# quadrature.py       I/Q error after trim over mismatch seeds
# ==============================================================================
"""Quadrature bench: trim search replayed on measured decisions, ten seeds.

Under signoff it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in
$SIGNOFF_DIR; standalone it builds the same files with --corner and --dir.
"""
import argparse
import pathlib
import re
import shutil
import subprocess
import sys
import time

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE.parent / "tuning"))
sys.path.insert(0, str(HERE.parent.parent))
import deck  # noqa: E402
import mismatch_deck  # noqa: E402
import sim  # noqa: E402
from measure import clock, edges, segments, waves  # noqa: E402

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------
CODES      = mismatch_deck.CODES
FINE       = 32
TRIMS      = 32
# A pass whose result lies in 8 to 23 visits only codes 8 to 24, so those are
# swept first. A replay that reaches a code below or above them sweeps on
# from the nearest end, away from it.
FIRST      = tuple(range(8, 25))
LOW        = tuple(range(FIRST[0] - 1, -1, -1))
HIGH       = tuple(range(FIRST[-1] + 1, TRIMS))
TARGET     = 3.5e9
# Mismatch in bias_ref moves the ring current, so a seed runs up to several
# percent off the table's frequency (3.49 to 3.72 GHz at tt). Each seed is
# judged at its own frequency, which must stay inside the output range.
RANGE      = (3.0e9, 4.0e9)
PERIOD     = 1 / TARGET
# Each trim code holds for a settling time, one whole cycle with chop low and
# one with chop high. The windows are one measured period long, so they hold
# a whole cycle of the XOR outputs wherever they start.
SETTLE     = 0.2e-9
HOLD       = 1.06 * PERIOD + 10e-12     # room for a period up to 4 % long
GUARD      = 0.04e-9                    # after the chop edge
SEGMENT    = SETTLE + HOLD + GUARD + HOLD
TAIL       = 0.3e-9
# The sweep starts from the frequency trial's end state, which holds the
# detector and the first swept code, with each buffer's coupling stepped to
# where it settles and the detector's RC averages at the XOR means of the
# trial's last cycles. Where the trial gives no step, the first code settles
# by simulation first. A restarted run holds the saved state's codes for two
# register edges.
LEAD       = 2 * deck.CODE_EDGE
FALLBACK   = 5.0e-9
AVERAGES   = {"xor_q": ("average_q_1", "average_q"), "xor_qb": ("average_qb_1", "average_qb")}
# The chosen code goes on from the sweep's state at the end of its own
# segment, and is measured over whole cycles after the chop returns low.
FINAL      = (0.5e-9, 2.2e-9)
FINAL_STOP = FINAL[1] + TAIL
PAIRS      = (("clk_i", "clk_q"), ("clk_ib", "clk_qb"))
RTL        = sim.ROOT / "rtl" / "qec_trim.sv"
REPLAY     = HERE / "trim_replay.sv"

# Comparator offset runs: copies of the seed's detector, each started with
# its own input difference, decide once on a clock edge and are read at the
# falling edge, where the logic captures qec_out.
OFFSET_COARSE = np.arange(-72e-3, 72.1e-3, 16e-3)
OFFSET_FINE   = 12
CLOCK_RISE    = 0.1e-9
CLOCK_HIGH    = 2.0e-9
CLOCK_EDGE    = 30e-12
CLOCK_SOURCE  = "200"                   # ohms, an inverter's output
OFFSET_STOP   = CLOCK_RISE + CLOCK_HIGH + 0.1e-9
OFFSET_STEP   = 20e-12
DECIDE_FLOOR  = 0.5e-3                  # inputs nearer the offset may be slow


def setup(args):
    rundir, name, vdd, _ = deck.setup(args.corner, args.dir or
                                      sim.ROOT / "build" / "quadrature" / args.corner)
    if name not in CODES:
        raise SystemExit(f"no codes for corner {name!r}")
    return rundir, name, vdd


# ------------------------------------------------------------------------------
# Trim sweep and final decks
# ------------------------------------------------------------------------------
def detector_lines():
    return mismatch_deck.oscillator_lines() + [
        "Xqec clk_i clk_q clk_ib clk_qb ref_clk chop qec_out avdd 0 qec_detect"]


def sweep_schedule(bias, medium, codes, before, lead=LEAD):
    schedule = [{"bias": bias, "medium": medium, "fine": FINE, "trim": before, "length": lead}]
    schedule += [{"bias": bias, "medium": medium, "fine": FINE, "trim": code,
                  "length": SEGMENT} for code in codes]

    # room for the Q edge after the last I edge
    schedule[-1]["length"] += TAIL
    return schedule


def segment_starts(count, lead=LEAD):
    return [lead + index * SEGMENT for index in range(count)]


def chop_source(vdd, count, high=False, lead=LEAD):
    points = [f"0 {vdd if high else 0:g}", f"{deck.CODE_EDGE:.6e} 0"]
    for start in segment_starts(count, lead):
        rise = start + SETTLE + HOLD
        points += [f"{rise:.6e} 0", f"{rise + deck.CODE_EDGE:.6e} {vdd:g}"]
        fall = start + SEGMENT
        points += [f"{fall:.6e} {vdd:g}", f"{fall + deck.CODE_EDGE:.6e} 0"]
    return f"Vchop chop 0 PWL({' '.join(points)})\n"


def oscillator_deck(title, top, subckts, schedule, vdd, chop, vectors, table, state,
                    save=False):
    sources, _, total = deck.code_sources(schedule, vdd)
    text = (f"* {title}\n.include header.spice\n\nVdd avdd 0 {vdd:g}\n\n{sources}\n"
            f"* comparator clock held low, chop\nVref ref_clk 0 0\n{chop}\n"
            f"* oscillator, buffers and detector, mismatched\n{top}\n"
            f"{subckts}\n"
            f".options method=trap\n"
            f".tran {deck.MAX_STEP:.3e} {total:.6e} 0 {deck.MAX_STEP:.3e}\n"
            f".control\nset wr_singlescale\nset wr_vecnames\nrun\n"
            f"wrdata {table} {vectors}\nrusage tranpoints\n"
            f"{mismatch_deck.SAVE_STATE if save else ''}.endc\n.end\n")
    return mismatch_deck.started(text, state)


def measure_sweep(folder, vdd, codes, lead=LEAD):
    """XOR averages at each code and chop, with the period and phase of each code."""
    data = waves.read_wrdata(pathlib.Path(folder) / "sweep.txt")
    time, level = data["time"], vdd / 2
    rows = {}
    for code, start in zip(codes, segment_starts(len(codes), lead)):
        stop = start + SEGMENT
        period = clock.mean_period(time, data["v(clk_i)"], level, start, stop)
        low = start + SETTLE
        high = start + SETTLE + HOLD + GUARD
        row = {"code": code, "period": period,
               "phase": clock.phase_error_deg(time, data["v(clk_i)"], data["v(clk_q)"], level,
                                              low, stop, "rise")}
        for chop, begin in ((0, low), (1, high)):
            row[f"xor_q{chop}"] = clock.span_mean(time, data["v(xqec.xor_q)"], begin, begin + period)
            row[f"xor_qb{chop}"] = clock.span_mean(time, data["v(xqec.xor_qb)"], begin,
                                                   begin + period)
        rows[code] = row
    return rows


def measure_final(folder, vdd):
    data = waves.read_wrdata(pathlib.Path(folder) / "final.txt")
    errors = {}
    for lead, lag in PAIRS:
        for edge in ("rise", "fall"):
            errors[f"{lead}-{lag} {edge}"] = clock.phase_error_deg(
                data["time"], data[f"v({lead})"], data[f"v({lag})"], vdd / 2, *FINAL, edge)
    frequency = segments.window_frequencies(data["time"], data["v(p1)"], data["v(vring)"] / 2,
                                            [FINAL])[0]
    return errors, frequency


# ------------------------------------------------------------------------------
# Comparator offset
# ------------------------------------------------------------------------------
def offset_deck(top, subckts, differences, vdd):
    """One detector copy per input difference, inputs held so both XORs sit high."""
    middle = vdd / 2
    lines = ["* Comparator offset", ".include header.spice", "", f"Vdd avdd 0 {vdd:g}",
             "Vi i 0 0", f"Vib ib 0 {vdd:g}", "Vq q 0 0", "Vqb qb 0 0", "Vchop chop 0 0",
             f"Vclk clk_source 0 PULSE(0 {vdd:g} {CLOCK_RISE:.4e} {CLOCK_EDGE:.3e} "
             f"{CLOCK_EDGE:.3e} {CLOCK_HIGH - CLOCK_EDGE:.4e} 4e-9)", ""]
    lines += top + ["", subckts, ""]
    for k, difference in enumerate(differences):
        lines.append(f"Rclk{k} clk_source clk{k} {CLOCK_SOURCE}")
        high, low = middle + difference / 2, middle - difference / 2
        for node, value in (("average_q_1", high), ("average_q", high),
                            ("average_qb_1", low), ("average_qb", low), ("qec_out_b", vdd)):
            lines.append(f".ic v(xoff{k}.{node})={value:.6f}")
        lines.append(f".ic v(out{k})=0")
    vectors = " ".join(f"v(xoff{k}.more_q_b) v(xoff{k}.more_qb_b) v(out{k})"
                       for k in range(len(differences)))
    # With the default charge tolerance the step stalled at chop_b on the
    # clock edge at tt.
    lines += ["", ".options method=trap chgtol=1e-18",
              f".tran {OFFSET_STEP:.3e} {OFFSET_STOP:.4e} 0 {OFFSET_STEP:.3e}",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata offset.txt v(clk0) {vectors}", "rusage tranpoints", ".endc", ".end", ""]
    return "\n".join(lines)


def offset_copies(count):
    return [f"Xoff{k} i q ib qb clk{k} chop out{k} avdd 0 qec_detect" for k in range(count)]


def read_decisions(folder, count, vdd):
    """Decision of each copy at the falling clock edge, and its decision time.

    The decision time runs from the clock's mid-rail crossing until the two
    latch nodes are half the supply apart.
    """
    data = waves.read_wrdata(pathlib.Path(folder) / "offset.txt")
    time = data["time"]
    rise = edges.crossings(time, data["v(clk0)"], vdd / 2, "rise")[0]
    sample = CLOCK_RISE + CLOCK_HIGH - 5e-12
    found = []
    for k in range(count):
        output = float(np.interp(sample, time, data[f"v(out{k})"]))
        if vdd * 0.2 < output < vdd * 0.8:
            found.append((None, None))
            continue
        split = np.abs(data[f"v(xoff{k}.more_q_b)"] - data[f"v(xoff{k}.more_qb_b)"])
        crossed = np.flatnonzero((split > vdd / 2) & (time > rise))
        decided = float(time[crossed[0]] - rise) if crossed.size else None
        if decided is None or time[crossed[0]] > sample:
            found.append((None, decided))
        else:
            found.append((output > vdd / 2, decided))
    return found


def comparator_offset(rundir, tag, subckts_for, vdd, costs):
    """Offset of the seed's comparator, as the input difference where it flips.

    Returns the offset and the slowest decision of an input at least
    DECIDE_FLOOR from it. The decisions must rise once from low to high as the
    difference grows, which also checks the sign of qec_out.
    """
    def simulate(name, differences):
        top, subckts = subckts_for(len(differences))
        folder = pathlib.Path(rundir) / tag / name
        folder.mkdir(parents=True, exist_ok=True)
        for item in (".spiceinit", "header.spice"):
            shutil.copy(pathlib.Path(rundir) / item, folder / item)
        placed = sim.place_deck(offset_deck(top, subckts, differences, vdd), folder)
        wall = time.time()
        cpu, points, failure = mismatch_deck.ngspice(placed, folder)
        costs.add(f"{tag}_{name}", OFFSET_STEP, "chgtol", cpu, time.time() - wall, points,
                  "failed" if failure else "ok")
        if failure:
            raise RuntimeError(failure)
        return read_decisions(folder, len(differences), vdd)

    def bracket(differences, decisions):
        # A copy left undecided at the sampling edge is a timing failure,
        # unless it sits next to the flip, where the input is nearly zero.
        bits = [None if decision is None else int(decision) for decision, _ in decisions]
        decided = [bit for bit in bits if bit is not None]
        text = " ".join("-" if bit is None else str(bit) for bit in bits)
        if not decided or decided[0] == 1 or decided[-1] == 0 or decided != sorted(decided):
            raise RuntimeError(f"{tag}: decisions {text} do not rise once across "
                               f"{differences[0] * 1e3:.1f} to {differences[-1] * 1e3:.1f} mV")
        low = max(k for k, bit in enumerate(bits) if bit == 0)
        high = min(k for k, bit in enumerate(bits) if bit == 1)
        if high - low > 2 or bits.count(None) > high - low - 1:
            raise RuntimeError(f"{tag}: comparator copies undecided at the sampling edge "
                               f"({text})")
        return differences[low], differences[high]

    coarse = list(OFFSET_COARSE)
    decisions = simulate("coarse", coarse)
    low, high = bracket(coarse, decisions)
    fine = list(np.linspace(low, high, OFFSET_FINE))
    fine_decisions = simulate("fine", fine)
    low, high = bracket(fine, fine_decisions)
    offset = (low + high) / 2

    slowest = 0.0
    for difference, (_, decided) in zip(coarse + fine, decisions + fine_decisions):
        if abs(difference - offset) >= DECIDE_FLOOR and decided is not None:
            slowest = max(slowest, decided)
    return offset, slowest


# ------------------------------------------------------------------------------
# Replay through the trim logic
# ------------------------------------------------------------------------------
def build_replay(rundir):
    binary = (pathlib.Path(rundir) / "trim_replay.vvp").resolve()
    subprocess.run(["iverilog", "-g2012", "-s", "trim_replay", "-o", str(binary),
                    str(RTL), str(REPLAY)], check=True, capture_output=True, text=True)
    return binary


def replay(binary, folder, decisions):
    """Final trim code of the real search on decisions by chop and code.

    Returns None for the code when the search reached a code not measured.
    """
    folder = pathlib.Path(folder)
    bits = [int(decisions[chop][code]) if code in decisions[chop] else "x"
            for chop in (0, 1) for code in range(TRIMS)]
    (folder / "decisions.txt").write_text("".join(f"{bit}\n" for bit in bits))
    result = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True,
                            text=True)
    (folder / "replay.log").write_text(result.stdout + result.stderr)
    found = waves.read_measures(result.stdout)
    if result.returncode == 0 and "missing_code" in found:
        return None, int(found["missing_code"])
    if result.returncode != 0 or "replay_error" in found or "trim_code" not in found:
        raise RuntimeError(f"trim replay failed in {folder}:\n{result.stdout[-1000:]}")
    return int(found["trim_code"]), int(found["first_pass"])


def slope(codes, values):
    return float(np.polyfit(np.asarray(codes, dtype=float), np.asarray(values, dtype=float), 1)[0])


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def run(args):
    rundir, name, vdd = setup(args)
    bias, medium = CODES[name]
    cells = mismatch_deck.library(rundir)
    sigma = mismatch_deck.sigma(rundir)
    top = detector_lines()
    binary = build_replay(rundir)
    vectors = "v(clk_i) v(clk_q) v(clk_ib) v(clk_qb) v(p1) v(vring)"
    print(f"# corner {name}, vdd {vdd} V, bias {bias}, medium {medium}, fine {FINE}, "
          f"vt sigma {sigma * 1e3:g} mV on one fin", flush=True)

    # runs from the operating point stall where restarted ones may not
    opening, restarts = mismatch_deck.Ladder(mismatch_deck.OPENING), mismatch_deck.Ladder()
    costs = mismatch_deck.Costs()
    settling = f"v(p1) v(vring) v(xqec.xor_q) v(xqec.xor_qb) {mismatch_deck.coupling_vectors()}"

    def job(seed):
        lines, subckts, table = mismatch_deck.mismatched(top, cells, seed, sigma)
        codes = {"medium": medium, "fine": FINE, "trim": FIRST[0]}

        # frequency trial with the detector, at the first swept code
        trial = [dict(codes, bias=bias, length=mismatch_deck.TRIAL[1])]
        text = oscillator_deck(f"Frequency trial, seed {seed}", lines, subckts, trial, vdd,
                               "Vchop chop 0 0\n", settling, "trial.txt", None, save=True)
        chosen, _, folder = mismatch_deck.seed_bias(rundir, f"seed{seed}_trial", text, bias,
                                                    opening, costs)
        codes["bias"] = chosen

        # a seed off the table's bias code starts again at its own
        if chosen != bias:
            (folder / "state.raw").unlink()
            trial = [dict(codes, length=mismatch_deck.TRIAL[1])]
            text = oscillator_deck(f"Own bias code, seed {seed}", lines, subckts, trial, vdd,
                                   "Vchop chop 0 0\n", settling, "trial.txt", None, save=True)
            folder = mismatch_deck.run(rundir, f"seed{seed}_own", text, opening, costs)
        data = waves.read_wrdata(folder / "trial.txt")
        state = mismatch_deck.take_state(folder)

        # coupling and averages where they settle
        state, step = mismatch_deck.settle_coupling(data, state)
        lead = LEAD if step is not None else FALLBACK
        ring = data["v(p1)"] - data["v(vring)"] / 2
        for output, nodes in AVERAGES.items():
            mean = clock.cycle_mean(data["time"], data[f"v(xqec.{output})"], ring, 0.0,
                                    sum(mismatch_deck.TRIAL) / 2, data["time"][-1])
            state.update({f"xqec.{node}": mean for node in nodes})

        # trim sweeps with both chop states, each code's end state kept
        states = {}

        def sweep(order, tag, before, lead=LEAD):
            text = oscillator_deck(f"Trim sweep, seed {seed}", lines, subckts,
                                   sweep_schedule(chosen, medium, order, before, lead), vdd,
                                   chop_source(vdd, len(order), before in states, lead),
                                   f"{vectors} v(xqec.xor_q) v(xqec.xor_qb)", "sweep.txt",
                                   states.get(before, state), save=True)
            folder = mismatch_deck.run(rundir, tag, text, restarts, costs)
            (folder / "draws.csv").write_text(table)
            ends = [begin + SEGMENT for begin in segment_starts(len(order), lead)]
            states.update(zip(order, mismatch_deck.take_state(folder, ends)))
            return folder, measure_sweep(folder, vdd, order, lead)

        folder, rows = sweep(FIRST, f"seed{seed}", FIRST[0], lead)

        # comparator offset on copies of the same detector
        def copies(count):
            names = [f"Xoff{k}" for k in range(count)]
            found = mismatch_deck.mismatched(offset_copies(count), cells, seed, sigma,
                                             keys={name: "xqec" for name in names})
            return found[0].splitlines(), found[1]
        offset, slowest = comparator_offset(rundir, f"seed{seed}", copies, vdd, costs)

        # replay, sweeping on while the search reaches codes not measured
        def decide():
            return {chop: {code: row[f"xor_q{chop}"] - row[f"xor_qb{chop}"] > offset
                           for code, row in rows.items()} for chop in (0, 1)}
        code, first = replay(binary, folder, decide())
        while code is None:
            order, tag = (LOW, "low") if first < FIRST[0] else (HIGH, "high")
            if order[0] in rows:
                raise RuntimeError(f"seed {seed}: the search reached unmeasured code {first}")
            print(f"# seed {seed}: the search reached code {first}, codes {order[0]} to "
                  f"{order[-1]} are swept", flush=True)
            _, more = sweep(order, f"seed{seed}_{tag}", order[0] + (1 if tag == "low" else -1))
            rows.update(more)
            code, first = replay(binary, folder, decide())

        # the chosen code, on from its own segment
        final = [dict(codes, trim=code, length=FINAL_STOP)]
        text = oscillator_deck(f"Chosen trim code {code}, seed {seed}", lines, subckts, final,
                               vdd, chop_source(vdd, 0, high=True), vectors, "final.txt",
                               states[code])
        folder = mismatch_deck.run(rundir, f"seed{seed}_final", text, restarts, costs)
        errors, frequency = measure_final(folder, vdd)
        return {"rows": rows, "offset": offset, "slowest": slowest, "code": code, "bias": chosen,
                "first": first, "errors": errors, "frequency": frequency, "step": step}

    results = mismatch_deck.side_by_side(job, args.seeds, args.workers)

    # per seed
    worst_error, untrimmed, phase_lsb, freq_lsb, slowest = {}, {}, [], [], 0.0
    for seed, found in results.items():
        if not RANGE[0] <= found["frequency"] <= RANGE[1]:
            raise SystemExit(f"seed {seed} runs at {found['frequency'] / 1e9:.4f} GHz, outside "
                             "3.0 to 4.0 GHz: the code table is stale")
        rows = [found["rows"][code] for code in sorted(found["rows"])]
        codes = [row["code"] for row in rows]
        middle = codes.index(16)
        worst_error[seed] = max(abs(value) for value in found["errors"].values())
        untrimmed[seed] = abs(rows[middle]["phase"])
        phase_lsb.append(slope(codes, [row["phase"] for row in rows]))
        frequencies = [1 / row["period"] for row in rows]
        freq_lsb.append(100 * slope(codes, frequencies) / frequencies[middle])
        slowest = max(slowest, found["slowest"])
        stepped = ("no xin step" if found["step"] is None
                   else f"xin step {found['step'] * 1e3:+.1f} mV")
        print(f"# seed {seed:2d}: bias {found['bias']:2d}, {stepped}, "
              f"{found['frequency'] / 1e9:.4f} GHz, "
              f"code {found['code']:2d} (first pass {found['first']:2d}), "
              f"offset {found['offset'] * 1e3:+.2f} mV, untrimmed {rows[middle]['phase']:+.2f} deg, "
              "after trim " + ", ".join(f"{key} {value:+.2f}"
                                        for key, value in found["errors"].items()) + " deg",
              flush=True)

    print(costs.table(), flush=True)
    error, seed_error = clock.worst(worst_error, "max")
    chosen = [found["code"] for found in results.values()]
    figures = {
        "iq_error_deg": error,
        "iq_error_seed": seed_error,
        "iq_untrimmed_deg": clock.worst(untrimmed, "max")[0],
        "trim_code_min": min(chosen),
        "trim_code_max": max(chosen),
        "phase_per_lsb_deg": float(np.mean(phase_lsb)),
        "freq_per_code_pct": float(np.mean(freq_lsb)),
        "offset_max_mv": max(abs(found["offset"]) for found in results.values()) * 1e3,
        "qec_decide_ns": slowest * 1e9,
        "bias_code_min": min(found["bias"] for found in results.values()),
        "bias_code_max": max(found["bias"] for found in results.values()),
        "medium_code": medium,
        "xin_step_max_mv": max(abs(found["step"] or 0.0) for found in results.values()) * 1e3,
        "unstepped_seeds": sum(found["step"] is None for found in results.values()),
        "cpu_minutes": deck.child_cpu_seconds() / 60.0,
    }
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir")
    parser.add_argument("--seeds", type=int, nargs="+", default=list(mismatch_deck.SEEDS))
    parser.add_argument("--workers", type=int, default=mismatch_deck.WORKERS,
                        help="ngspice processes at a time")
    args = parser.parse_args(argv)
    return run(args)


if __name__ == "__main__":
    sys.exit(main())

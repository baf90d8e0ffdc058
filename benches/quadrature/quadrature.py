#!/usr/bin/env python3
# ==============================================================================
# quadrature.py       Settled trim search over mismatch seeds
# ==============================================================================
"""Quadrature bench: the trim search on settled codes, replayed through qec_trim.

Under signoff it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in
$SIGNOFF_DIR; standalone it builds the same files with --corner and --dir.
"""
import argparse
import json
import os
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
from measure import quadrature as qec  # noqa: E402

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------
CODES      = mismatch_deck.CODES
FINE       = 32
TRIMS      = qec.TRIM_TOP + 1
MID        = qec.TRIM_MID
TARGET     = 3.5e9
# Mismatch in bias_ref moves the ring current, so a seed runs up to several
# percent off the table's frequency (3.49 to 3.72 GHz at tt). Each seed is
# judged at its own frequency, which must stay inside the output range.
RANGE      = (3.0e9, 4.0e9)
PERIOD     = 1 / TARGET

# Every code the search visits is held for SETTLE after its register edge
# ends, then the XOR outputs and the edge errors are averaged over whole
# periods. Over one period the XOR difference scattered by 0.18 mV rms with
# the window's start, and over four by 0.04 mV (tt, seed 2, a 3.2 ns hold).
# Code 16 reached from 8 and from 24 read at most 0.30 mV apart 1.0 ns after
# the step, against SETTLED_MV (make quadrature-settling, seeds 1 to 3, at
# tt, ss_cold and ff).
LEAD       = 2 * deck.CODE_EDGE         # saved code held first
STEP_END   = LEAD + deck.CODE_EDGE
SETTLE     = 1.0e-9
CYCLES     = 4
HOLD       = CYCLES * 1.08 * PERIOD + 10e-12    # room for a period up to 8 % long
TAIL       = 0.1e-9                     # the Q edge after the last I edge
READ       = STEP_END + SETTLE
# Where the trial gives no coupling step, code 16 settles by simulation first.
FALLBACK   = 5.0e-9
AVERAGES   = {"xor_q": ("average_q_1", "average_q"), "xor_qb": ("average_qb_1", "average_qb")}
FINAL      = 3.3 * PERIOD               # edge window of the chosen code
PAIRS      = (("clk_i", "clk_q"), ("clk_ib", "clk_qb"))
PHASES     = ("clk_i", "clk_q", "clk_ib", "clk_qb")
VECTORS    = "v(clk_i) v(clk_q) v(clk_ib) v(clk_qb) v(p1) v(vring) v(xqec.xor_q) v(xqec.xor_qb)"
RTL        = sim.ROOT / "rtl" / "qec_trim.sv"
REPLAY     = HERE / "trim_replay.sv"

# Settling check: code 16 reached from 8 and from 24, each held for SETTLE
# first, read over one period at each of these times after the step.
APPROACH       = (8, 24)
APPROACH_TIMES = (0.5e-9, 1.0e-9, 1.5e-9, 2.0e-9, 2.5e-9, 3.0e-9)
SETTLED_MV     = 1.0

# The later start holds code 16 this much longer before the search, which
# moves every code step against the ring's phase.
LATER      = 40e-12
MOVE_LIMIT = 0.2                        # deg
SLOPE_SPAN = 0.10                       # of vdd/90 per degree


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
# Decks
# ------------------------------------------------------------------------------
def detector_lines():
    return mismatch_deck.oscillator_lines() + [
        "Xqec clk_i clk_q clk_ib clk_qb ref_clk chop qec_out avdd 0 qec_detect"]


def chop_source(vdd, first, changes=()):
    """Chop from level first (0 or 1), changing at each time of changes."""
    level = first
    points = [f"0 {level * vdd:g}"]
    for at in changes:
        points += [f"{at:.6e} {level * vdd:g}", f"{at + deck.CODE_EDGE:.6e} {(1 - level) * vdd:g}"]
        level = 1 - level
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


def centre_times(lead):
    """Start of the reading at code 16 with chop low, and the end of its run."""
    low = lead + SETTLE
    return low, low + HOLD + TAIL


# ------------------------------------------------------------------------------
# Readings
# ------------------------------------------------------------------------------
def edge_errors(data, vdd, start, stop):
    """The four edge errors in degrees, I to Q and IB to QB, rising and falling."""
    errors = {}
    for lead, lag in PAIRS:
        for edge in ("rise", "fall"):
            errors[f"{lead}-{lag} {edge}"] = clock.phase_error_deg(
                data["time"], data[f"v({lead})"], data[f"v({lag})"], vdd / 2, start, stop, edge)
    return errors


def xor_means(data, begin, span):
    """I xor Q and I xor QB, each averaged from begin over span."""
    return tuple(clock.span_mean(data["time"], data[f"v(xqec.{name})"], begin, begin + span)
                 for name in ("xor_q", "xor_qb"))


def read_code(data, vdd, begin):
    """XOR averages at a held code, their difference, the period and the edge errors."""
    period = clock.mean_period(data["time"], data["v(clk_i)"], vdd / 2, begin, begin + HOLD)
    if CYCLES * period > HOLD:
        raise ValueError(f"{CYCLES} periods of {period * 1e12:.1f} ps exceed the "
                         f"{HOLD * 1e12:.1f} ps hold")
    q, qb = xor_means(data, begin, CYCLES * period)
    return {"q": q, "qb": qb, "difference": q - qb, "period": period,
            "errors": edge_errors(data, vdd, begin, begin + HOLD)}


def read_centre(data, vdd, lead):
    """Code 16 with chop low, the untrimmed edge errors and the duty of each phase."""
    low, stop = centre_times(lead)
    window = (low, stop - TAIL)
    duty = {name: clock.duty_pct(data["time"], data[f"v({name})"], vdd / 2, *window)
            for name in PHASES}
    return read_code(data, vdd, low), edge_errors(data, vdd, *window), duty


def read_final(data, vdd):
    window = (READ, READ + FINAL)
    frequency = segments.window_frequencies(data["time"], data["v(p1)"], data["v(vring)"] / 2,
                                            [window])[0]
    return edge_errors(data, vdd, *window), frequency


def read_approach(data, vdd):
    """XOR difference over CYCLES periods from each of APPROACH_TIMES after the step."""
    period = clock.mean_period(data["time"], data["v(clk_i)"], vdd / 2, STEP_END + 0.5e-9,
                               data["time"][-1] - TAIL)
    found = {}
    for after in APPROACH_TIMES:
        q, qb = xor_means(data, STEP_END + after, CYCLES * period)
        found[after] = q - qb
    return found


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
VISIT = re.compile(r"^visit (\d) (\d+)$", re.MULTILINE)


def build_replay(rundir):
    binary = (pathlib.Path(rundir) / "trim_replay.vvp").resolve()
    subprocess.run(["iverilog", "-g2012", "-s", "trim_replay", "-o", str(binary),
                    str(RTL), str(REPLAY)], check=True, capture_output=True, text=True)
    return binary


def replay(binary, folder, decisions):
    """Codes the real search visits on decisions {chop: {code: qec_out}}, and its code.

    The code is None when the search visits a code that was not measured,
    which is then the last visit.
    """
    folder = pathlib.Path(folder)
    bits = [int(decisions[chop][code]) if code in decisions.get(chop, {}) else "x"
            for chop in (0, 1) for code in range(TRIMS)]
    (folder / "decisions.txt").write_text("".join(f"{bit}\n" for bit in bits))
    result = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True,
                            text=True)
    (folder / "replay.log").write_text(result.stdout + result.stderr)
    visits = [(int(chop), int(code)) for chop, code in VISIT.findall(result.stdout)]
    found = waves.read_measures(result.stdout)
    if result.returncode == 0 and "missing_code" in found and "replay_error" not in found:
        return visits, None
    if result.returncode != 0 or "replay_error" in found or "trim_code" not in found:
        raise RuntimeError(f"trim replay failed in {folder}:\n{result.stdout[-1000:]}")
    return visits, int(found["trim_code"])


def check_replay(binary, folder, readings, offset, visits, code):
    """The replay must visit the bench's codes in order and end on its code."""
    decisions = {0: {}, 1: {}}
    for (chop, at), reading in readings.items():
        if not np.isfinite(reading["difference"]):
            raise ValueError(f"XOR difference at code {at}, chop {chop} is not finite")
        decisions[chop][at] = reading["difference"] > offset
    replayed, final = replay(binary, folder, decisions)
    if replayed != visits or final != code:
        raise RuntimeError(f"qec_trim visits {replayed} and ends on {final}; the bench visited "
                           f"{visits} and chose {code}")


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
    workers = 1 if os.environ.get("SIGNOFF_DIR") else args.workers
    later = args.later
    print(f"# corner {name}, vdd {vdd} V, bias {bias}, medium {medium}, fine {FINE}, "
          f"vt sigma {sigma * 1e3:g} mV on one fin, settle {SETTLE * 1e9:g} ns a code"
          + (f", search {later * 1e12:.0f} ps later" if later else ""), flush=True)

    # runs from the operating point stall where restarted ones may not
    opening, restarts = mismatch_deck.Ladder(mismatch_deck.OPENING), mismatch_deck.Ladder()
    costs = mismatch_deck.Costs()
    settling = f"v(p1) v(vring) v(xqec.xor_q) v(xqec.xor_qb) {mismatch_deck.coupling_vectors()}"

    def job(seed):
        lines, subckts, table = mismatch_deck.mismatched(top, cells, seed, sigma)
        codes = {"medium": medium, "fine": FINE}

        def held(*steps):
            return [dict(codes, trim=trim, length=length) for trim, length in steps]

        # frequency trial with the detector at code 16
        trial = [dict(codes, bias=bias, trim=MID, length=mismatch_deck.TRIAL[1])]
        text = oscillator_deck(f"Frequency trial, seed {seed}", lines, subckts, trial, vdd,
                               "Vchop chop 0 0\n", settling, "trial.txt", None, save=True)
        chosen, _, folder = mismatch_deck.seed_bias(rundir, f"seed{seed}_trial", text, bias,
                                                    opening, costs)
        codes["bias"] = chosen

        # a seed off the table's bias code starts again at its own
        if chosen != bias:
            (folder / "state.raw").unlink()
            trial = held((MID, mismatch_deck.TRIAL[1]))
            text = oscillator_deck(f"Own bias code, seed {seed}", lines, subckts, trial, vdd,
                                   "Vchop chop 0 0\n", settling, "trial.txt", None, save=True)
            folder = mismatch_deck.run(rundir, f"seed{seed}_own", text, opening, costs)
        (folder / "draws.csv").write_text(table)
        data = waves.read_wrdata(folder / "trial.txt")
        state = mismatch_deck.take_state(folder)

        # coupling and averages where they settle
        state, step = mismatch_deck.settle_coupling(data, state)
        ring = data["v(p1)"] - data["v(vring)"] / 2
        for output, nodes in AVERAGES.items():
            mean = clock.cycle_mean(data["time"], data[f"v(xqec.{output})"], ring, 0.0,
                                    sum(mismatch_deck.TRIAL) / 2, data["time"][-1])
            state.update({f"xqec.{node}": mean for node in nodes})

        # code 16 with chop low, the untrimmed figures
        lead = (LEAD if step is not None else FALLBACK) + later
        low, stop = centre_times(lead)
        text = oscillator_deck(f"Code 16, seed {seed}", lines, subckts, held((MID, stop)), vdd,
                               "Vchop chop 0 0\n", VECTORS, "sweep.txt", state, save=True)
        folder = mismatch_deck.run(rundir, f"seed{seed}_code16", text, restarts, costs)
        chop_low, untrimmed, duty = read_centre(waves.read_wrdata(folder / "sweep.txt"), vdd, lead)
        readings = {(0, MID): chop_low}

        # each pass goes on from its own last code, the chop-high pass from code 16
        states = dict.fromkeys((0, 1), mismatch_deck.take_state(folder))
        where, level = {0: MID, 1: MID}, {0: 0, 1: 0}

        def step_to(code, chop, tag, means, hold=SETTLE + HOLD + TAIL):
            schedule = held((where[chop], LEAD), (code, deck.CODE_EDGE + hold))
            state = dict(states[chop])
            if means is not None:
                for output, nodes in AVERAGES.items():
                    state.update({f"xqec.{node}": means[output == "xor_qb"] for node in nodes})
            turn = [LEAD] if level[chop] != chop else []
            text = oscillator_deck(f"Trim code {code}, chop {chop}, seed {seed}", lines, subckts,
                                   schedule, vdd, chop_source(vdd, level[chop], turn), VECTORS,
                                   "sweep.txt", state, save=True)
            folder = mismatch_deck.run(rundir, tag, text, restarts, costs)
            states[chop] = mismatch_deck.take_state(folder)
            where[chop], level[chop] = code, chop
            return waves.read_wrdata(folder / "sweep.txt")

        # The detector's RC averages load the XORs and settle with two 2 ns
        # poles, so each step starts them where the codes read so far put
        # them. With 2-fin XORs the last code's averages moved the reading by
        # 1.6 mV at 1.5 ns (code 16 from 8 and from 24, tt); with 8-fin XORs a
        # 9 mV error moved it by less than 0.2 mV, so the first step away from
        # code 16, which has no slope yet, keeps them where they are.
        def visit(code, chop, tag, known, hold=SETTLE + HOLD + TAIL):
            return step_to(code, chop, tag, qec.predicted_means(known, chop, code), hold)

        # settling check only: code 16 from either side
        if args.approach:
            found, centre = {}, states[0]
            for side in APPROACH:
                where[0], states[0] = MID, centre
                known = dict(readings)
                data = visit(side, 0, f"seed{seed}_from{side}", known)
                known[(0, side)] = read_code(data, vdd, READ)
                data = visit(MID, 0, f"seed{seed}_from{side}_to16", known,
                             hold=APPROACH_TIMES[-1] + HOLD + TAIL)
                found[side] = read_approach(data, vdd)
            return {"approach": found, "bias": chosen, "step": step}

        # comparator offset on copies of the same detector
        def copies(count):
            names = [f"Xoff{k}" for k in range(count)]
            found = mismatch_deck.mismatched(offset_copies(count), cells, seed, sigma,
                                             keys={name: "xqec" for name in names})
            return found[0].splitlines(), found[1]
        offset, slowest = comparator_offset(rundir, f"seed{seed}", copies, vdd, costs)

        # two passes, each code simulated from the last one's saved state
        def raise_at(chop):
            def at(code):
                if (chop, code) not in readings:
                    data = visit(code, chop, f"seed{seed}_chop{chop}_code{code}", readings)
                    readings[(chop, code)] = read_code(data, vdd, READ)
                return qec.raised(readings[(chop, code)]["difference"], offset, chop)
            return at
        first_visits, first = qec.search_pass(raise_at(0))
        second_visits, second = qec.search_pass(raise_at(1))
        code = qec.chosen_code(first, second)
        visits = [(0, at) for at in first_visits] + [(1, at) for at in second_visits]
        check_replay(binary, pathlib.Path(rundir) / f"seed{seed}_code16", readings, offset,
                     visits, code)

        # the chosen code from the last visit, chop falling with the step
        schedule = held((where[1], LEAD), (code, deck.CODE_EDGE + SETTLE + FINAL + TAIL))
        text = oscillator_deck(f"Chosen trim code {code}, seed {seed}", lines, subckts, schedule,
                               vdd, chop_source(vdd, 1, [LEAD]), VECTORS, "final.txt",
                               states[1])
        folder = mismatch_deck.run(rundir, f"seed{seed}_final", text, restarts, costs)
        errors, frequency = read_final(waves.read_wrdata(folder / "final.txt"), vdd)
        return {"readings": readings, "offset": offset, "slowest": slowest, "code": code,
                "passes": (first, second), "bias": chosen, "step": step, "errors": errors,
                "untrimmed": untrimmed, "duty": duty, "frequency": frequency}

    results = mismatch_deck.side_by_side(job, args.seeds, workers)
    print(costs.table(), flush=True)
    if args.approach:
        return report_approach(results)
    return report(args, pathlib.Path(rundir), name, vdd, later, results)


def report_approach(results):
    print("# XOR difference of code 16 reached from codes 8 and 24, mV, by time after the step")
    widest = {}
    for seed, found in results.items():
        below, above = (found["approach"][side] for side in APPROACH)
        gaps = qec.approach_gap(below, above)
        for after in APPROACH_TIMES:
            print(f"# seed {seed:2d} at {after * 1e9:.1f} ns: from 8 {below[after] * 1e3:+8.3f}, "
                  f"from 24 {above[after] * 1e3:+8.3f}, gap {gaps[after] * 1e3:+7.3f}")
        for after, gap in gaps.items():
            widest[after] = max(widest.get(after, 0.0), abs(gap))
    for after in APPROACH_TIMES:
        print(f"approach_gap_{after * 1e10:.0f}_mv = {widest[after] * 1e3:.4g}")
    settled = widest[SETTLE] * 1e3 < SETTLED_MV
    print(f"approach_settled = {int(settled)}")
    print(f"cpu_minutes = {deck.child_cpu_seconds() / 60.0:.6g}")
    return 0 if settled else 1


def report(args, rundir, name, vdd, later, results):
    worst_error, untrimmed, floors, nulls, slopes, steps, per_seed = {}, {}, {}, {}, [], [], {}
    ideal = vdd / 90.0
    for seed, found in results.items():
        if not RANGE[0] <= found["frequency"] <= RANGE[1]:
            raise SystemExit(f"seed {seed} runs at {found['frequency'] / 1e9:.4f} GHz, outside "
                             "3.0 to 4.0 GHz: the code table is stale")
        readings = found["readings"]
        worst_error[seed] = abs(qec.worst_edge(found["errors"])[0])
        untrimmed[seed] = abs(qec.worst_edge(found["untrimmed"])[0])
        floors[seed] = qec.floor_deg(found["untrimmed"])
        seed_slopes, seed_nulls = [], []
        for chop in (0, 1):
            visited = sorted(code for at, code in readings if at == chop)
            phases = [qec.mean_edge(readings[(chop, code)]["errors"]) for code in visited]
            differences = [readings[(chop, code)]["difference"] for code in visited]
            seed_slopes.append(qec.xor_slope(phases, differences, chop))
            seed_nulls.append(qec.xor_null(phases, differences))
        slopes += seed_slopes
        # the chop cancels the comparator, so the mean of the two is the detector's own
        nulls[seed] = float(np.mean(seed_nulls))
        codes = sorted(readings)
        step = qec.trim_step([code for _, code in codes],
                             [qec.mean_edge(readings[key]["errors"]) for key in codes])
        steps.append(step)
        duty = found["duty"]
        per_seed[seed] = {"code": found["code"], "passes": found["passes"],
                          "iq_error_deg": worst_error[seed], "errors": found["errors"],
                          "untrimmed": found["untrimmed"], "floor_deg": floors[seed],
                          "offset_mv": found["offset"] * 1e3, "xor_null_deg": nulls[seed],
                          "readings": {f"{chop},{code}": {
                              "q": reading["q"], "qb": reading["qb"],
                              "mean_edge_deg": qec.mean_edge(reading["errors"])}
                              for (chop, code), reading in sorted(readings.items())}}
        stepped = ("no xin step" if found["step"] is None
                   else f"xin step {found['step'] * 1e3:+.1f} mV")
        print(f"# seed {seed:2d}: bias {found['bias']:2d}, {stepped}, "
              f"{found['frequency'] / 1e9:.4f} GHz, offset {found['offset'] * 1e3:+.2f} mV, "
              f"XOR slope {seed_slopes[0] * 1e3:.3f}/{seed_slopes[1] * 1e3:.3f} mV/deg, "
              f"step {step:+.3f} deg/code, {len(readings)} codes simulated", flush=True)
        print(f"#          passes {found['passes'][0]:2d} and {found['passes'][1]:2d}, "
              f"code {found['code']:2d}; duty I-Q {duty['clk_i'] - duty['clk_q']:+.3f} %, "
              f"IB-QB {duty['clk_ib'] - duty['clk_qb']:+.3f} %, floor {floors[seed]:.2f} deg, "
              f"XOR null at mean edge error {nulls[seed]:+.2f} deg",
              flush=True)
        for label, errors in (("untrimmed", found["untrimmed"]), ("after trim", found["errors"])):
            print(f"#          {label:<10} " + ", ".join(
                f"{key} {value:+.2f}" for key, value in errors.items()) + " deg", flush=True)

    outside = [value for value in slopes if abs(qec.slope_deviation(value, vdd)) > SLOPE_SPAN]
    if outside:
        print(f"# XOR slope outside {SLOPE_SPAN:.0%} of vdd/90 ({ideal * 1e3:.3f} mV/deg) "
              f"in {len(outside)} of {len(slopes)} passes: "
              + " ".join(f"{value * 1e3:.3f}" for value in outside), flush=True)
    error, seed_error = clock.worst(worst_error, "max")
    floor, seed_floor = clock.worst(floors, "max")
    step = float(np.mean(steps))
    chosen = [found["code"] for found in results.values()]
    passes = [value for found in results.values() for value in found["passes"]]
    figures = {
        "iq_error_deg": error,
        "iq_error_seed": seed_error,
        "iq_untrimmed_deg": clock.worst(untrimmed, "max")[0],
        "iq_floor_deg": floor,
        "iq_floor_seed": seed_floor,
        "xor_slope_mv_per_deg": float(np.mean(slopes)) * 1e3,
        "xor_slope_min_mv_per_deg": min(slopes) * 1e3,
        "xor_slope_max_mv_per_deg": max(slopes) * 1e3,
        "xor_slope_ideal_mv_per_deg": ideal * 1e3,
        "xor_slope_outside": len(outside),
        "xor_null_max_deg": clock.worst({seed: abs(value) for seed, value in nulls.items()},
                                        "max")[0],
        "offset_max_mv": max(abs(found["offset"]) for found in results.values()) * 1e3,
        "trim_step_deg": step,
        "trim_range_deg": abs(step) * qec.TRIM_TOP,
        "trim_code_min": min(chosen),
        "trim_code_max": max(chosen),
        "railed_passes": sum(value in (0, qec.TRIM_TOP) for value in passes),
        "codes_simulated": sum(len(found["readings"]) for found in results.values()),
        "qec_decide_ns": max(found["slowest"] for found in results.values()) * 1e9,
        "bias_code_min": min(found["bias"] for found in results.values()),
        "bias_code_max": max(found["bias"] for found in results.values()),
        "medium_code": CODES[name][1],
        "xin_step_max_mv": max(abs(found["step"] or 0.0) for found in results.values()) * 1e3,
        "unstepped_seeds": sum(found["step"] is None for found in results.values()),
        "cpu_minutes": deck.child_cpu_seconds() / 60.0,
    }
    (rundir / "result.json").write_text(json.dumps(
        {"corner": name, "later_ps": later * 1e12, "iq_error_deg": error,
         "seeds": {str(seed): value for seed, value in per_seed.items()}}, indent=1) + "\n")

    status = 0
    if args.compare:
        before = json.loads(pathlib.Path(args.compare).read_text())
        if before["corner"] != name:
            raise SystemExit(f"{args.compare} holds corner {before['corner']}, not {name}")
        earlier = {int(seed): value["iq_error_deg"] for seed, value in before["seeds"].items()}
        codes_before = {int(seed): value["code"] for seed, value in before["seeds"].items()}
        move, seed_move = qec.largest_move(earlier, worst_error)
        figures["later_move_deg"] = abs(error - before["iq_error_deg"])
        figures["later_seed_move_deg"] = move
        figures["later_seed_move_seed"] = seed_move
        figures["later_code_changes"] = sum(codes_before[seed] != results[seed]["code"]
                                            for seed in results)
        if figures["later_move_deg"] >= MOVE_LIMIT:
            print(f"# the later start moved iq_error_deg by {figures['later_move_deg']:.3f} deg, "
                  f"not under {MOVE_LIMIT} deg", flush=True)
            status = 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir")
    parser.add_argument("--seeds", type=int, nargs="+", default=list(mismatch_deck.SEEDS))
    parser.add_argument("--workers", type=int, default=mismatch_deck.WORKERS,
                        help="ngspice processes at a time (1 under signoff)")
    parser.add_argument("--later", action="store_const", const=LATER, default=0.0,
                        help=f"start the search {LATER * 1e12:.0f} ps later")
    parser.add_argument("--compare", help="result.json of a run to compare iq_error_deg with")
    parser.add_argument("--approach", action="store_true",
                        help="only check that code 16 reads alike from codes 8 and 24")
    args = parser.parse_args(argv)
    return run(args)


if __name__ == "__main__":
    sys.exit(main())

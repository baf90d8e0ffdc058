#!/usr/bin/env python3
# ==============================================================================
# recovery.py         div678 return from every illegal state
# ==============================================================================
"""div678 started from each state outside its main cycle, at every ratio.

Standalone: recovery.py --corner CORNER [--dir DIR]. Under signoff it works in
$SIGNOFF_DIR with $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
"""
import argparse
import itertools
import sys

import numpy as np

import common
from measure import edges, waves

# ------------------------------------------------------------------------------
# Main cycles
# ------------------------------------------------------------------------------
# States are the Johnson bits s1 s2 s3 s4 in shift order. The state nodes hold
# stage1 = s1, stage2_b = not s2, bit3 = s3 and stage4_b = not s4.
MAIN_CYCLE = {
    6: ["1000", "1100", "1110", "0111", "0011", "0001"],
    7: ["0000", "1000", "1100", "1110", "0111", "0011", "0001"],
    8: ["0000", "1000", "1100", "1110", "1111", "0111", "0011", "0001"],
}
SELECT      = {6: (0, 0), 7: (1, 0), 8: (0, 1)}     # sel0, sel1
STATE_NODES = ("stage1", "stage2_b", "bit3", "stage4_b")
REF_FREQ    = 250e6
CYCLES      = 9                                   # clock cycles sampled after the start
FOLLOW      = 3                                   # main-cycle steps that must follow
EDGE        = 20e-12
START       = 0.3e-9


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def deck(mode, vdd):
    fclk = REF_FREQ * mode                       # DCO at 2 x mode x 250 MHz, halved by div2
    sel0, sel1 = SELECT[mode]
    levels = {0: "vss", 1: "vdd"}
    starts = illegal(mode)
    lines = [f"div678 recovery, divide by {mode}",
             ".include header.spice",
             ".include cells.spice",
             "",
             f".param tclk = {1 / fclk:.6e}",
             "Vsupply  vdd  0  {vdd}",
             "Vground  vss  0  0",
             f"Vclk     clk_drive  vss  PULSE({{vdd}} 0 {START:.3e} {EDGE:.3e} {EDGE:.3e} "
             f"{{tclk/2-{EDGE:.3e}}} {{tclk}})",
             ""]
    probes = []
    # Each divider drives the detector's two data inverters, its real load.
    for state in starts:
        name = f"s{state}"
        lines += [f"Nclk_n_{name}  clk_{name}  clk_drive  vss  vss  nmos_lvt l=20n nfin=3",
                  f"Nclk_p_{name}  clk_{name}  clk_drive  vdd  vdd  pmos_lvt l=20n nfin=3",
                  f"Cclk_{name}    clk_{name}  vss  {{0.5f*wire*cfac}}",
                  f"X{name}  clk_{name} {levels[sel0]} {levels[sel1]} vss div_{name} div_b_{name} "
                  f"vdd vss  div678",
                  f"Nload_n_{name}  load_{name}  div_{name}  vss  vss  nmos_lvt l=20n nfin=2",
                  f"Nload_p_{name}  load_{name}  div_{name}  vdd  vdd  pmos_lvt l=20n nfin=2",
                  f"Nloadb_n_{name}  loadb_{name}  div_b_{name}  vss  vss  nmos_lvt l=20n nfin=2",
                  f"Nloadb_p_{name}  loadb_{name}  div_b_{name}  vdd  vdd  pmos_lvt l=20n nfin=2"]
        nodes = held_nodes(state, sel1)
        lines.append(".ic " + " ".join(f"v(x{name}.{node})={value * vdd:g}"
                                       for node, value in nodes.items()))
        lines.append(f".ic v(clk_{name})=0 v(div_{name})={nodes['bit4'] * vdd:g} "
                     f"v(div_b_{name})={nodes['stage4_b'] * vdd:g}")
        probes += [f"v(x{name}.{node})" for node in STATE_NODES]
    stop = START + (CYCLES + 0.75) / fclk
    # An operating point with the state nodes held by .ic failed at tt and
    # ss_cold, so the run starts from the initial conditions alone, with every
    # node that touches a state node set to its level with clk low.
    lines += [f".ic v(vdd)={vdd:g}",
              "",
              ".options method=trap",
              f".tran 1p {stop:.4e} 0 1p uic",
              "",
              ".control",
              "set noaskquit",
              "set wr_singlescale",
              "set wr_vecnames",
              "run",
              f"wrdata states.txt v(clk_s{starts[0]}) " + " ".join(probes),
              ".endc",
              "",
              ".end"]
    return "\n".join(lines) + "\n", starts


def held_nodes(state, sel1):
    """Levels, as fractions of vdd, of every node that touches a state node."""
    bits = [int(bit) for bit in state]
    levels = dict(zip(STATE_NODES, (bits[0], 1 - bits[1], bits[2], 1 - bits[3])))
    nodes = dict(levels)

    # Each output nmos is on with its evaluate node precharged, so the node
    # under it starts at the output's level or it would share charge with it.
    for stage, node in enumerate(STATE_NODES, start=1):
        nodes[f"evaluate{stage}"] = 1
        nodes[f"out{stage}_mid"] = levels[node]

    # static nodes beside the state nodes
    nodes.update(out1_top=1, restart_b=1, use3=1 - sel1, stage2=1 - levels["stage2_b"],
                 bit4=1 - levels["stage4_b"], stage4_d=levels["stage4_b"])
    return nodes


def illegal(mode):
    states = ["".join(bits) for bits in itertools.product("01", repeat=4)]
    return [state for state in states if state not in MAIN_CYCLE[mode]]


# ------------------------------------------------------------------------------
# State readout
# ------------------------------------------------------------------------------
def sampled_states(table, name, vdd, samples):
    """Johnson bits of one divider at each sample time."""
    time = table["time"]
    found = []
    for instant in samples:
        level = {node: np.interp(instant, time, table[f"v(x{name}.{node})"]) > vdd / 2
                 for node in STATE_NODES}
        bits = (level["stage1"], not level["stage2_b"], level["bit3"], not level["stage4_b"])
        found.append("".join("1" if bit else "0" for bit in bits))
    return found


def recovery_cycles(sequence, mode):
    """Clock cycles until the main cycle is entered and then followed, or None."""
    cycle = MAIN_CYCLE[mode]
    for index, state in enumerate(sequence):
        if state in cycle:
            position = cycle.index(state)
            rest = sequence[index:]
            expected = [cycle[(position + step) % len(cycle)] for step in range(len(rest))]
            return index if rest == expected and len(rest) > FOLLOW else None
    return None


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir")
    common.sim.add_overrides(parser)
    args = parser.parse_args(argv)
    rundir, corner, vdd = common.setup(args.corner, args.dir,
                                       common.sim.corners.parse_overrides(args.set))

    failures = 0
    worst = 0
    for mode in (6, 7, 8):
        text, starts = deck(mode, vdd)
        folder = common.run(rundir, f"div{mode}", text)
        table = waves.read_wrdata(folder / "states.txt")
        clock = table[f"v(clk_s{starts[0]})"]
        falls = edges.crossings(table["time"], clock, vdd / 2, "fall")
        samples = [START * 0.5] + list(falls[falls > START])
        for state in starts:
            sequence = sampled_states(table, f"s{state}", vdd, samples)
            cycles = recovery_cycles(sequence, mode)
            if cycles is None:
                failures += 1
                print(f"div{mode} from {state}: " + " ".join(sequence), file=sys.stderr)
                cycles = len(sequence)
            worst = max(worst, cycles)
            print(f"recover_div{mode}_s{state} = {cycles}")

    print(f"recover_max_cycles = {worst}")
    print(f"recover_failures = {failures}")
    print(f"cpu_minutes = {common.cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

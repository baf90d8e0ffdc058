# ==============================================================================
# loop_deck.py        Decks of the closed-loop bench
# ==============================================================================
import pathlib
import subprocess
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(HERE.parent / "fine"))
sys.path.insert(0, str(HERE.parent / "tuning"))
import fine  # noqa: E402
from deck import SAVE_ON_STALL, restart_lines  # noqa: E402
REF_PERIOD   = 4e-9
REF_EDGE     = 40e-12
RESTART_TIME = 3e-9             # divider restart released, ring running
KICK_END     = 100e-12          # cell 0 control returns to its code
EDGE         = 10e-12           # code transitions inside stepped runs
MAX_STEP     = 3e-12            # shared by every run whose frequency is compared
STOP_MARGIN  = 20e-12           # so that a window may end at the stop time
SELECT       = {12: (0, 0), 14: (1, 0), 16: (0, 1)}
MODE         = {12: 0, 14: 1, 16: 2}
FINE_DRIVE   = fine.DRIVE       # two-fin latch output of the fine decoder


# ------------------------------------------------------------------------------
# Shared parts
# ------------------------------------------------------------------------------
def _bits(name, value, width):
    return {f"{name}{k}": (value >> k) & 1 for k in range(width)}


def fine_cells(fine):
    """Cells enabled by an integer fine code, in thermometer order."""
    return [1 if k < fine else 0 for k in range(64)]


def _top_ports():
    fine = [f"en{k}" for k in range(64)] + [f"enb{k}" for k in range(64)]
    return (["ref_in"] + [f"bias{k}" for k in range(4)] + [f"m{k}" for k in range(5)] + fine
            + [f"t{k}" for k in range(5)] + [f"tb{k}" for k in range(5)]
            + ["div_restart", "sel0", "sel1", "cnt_enable", "cnt_clear", "chop",
               "ref_clk", "pd_early", "pd_late", "clk_i", "clk_q", "clk_ib", "clk_qb", "dclk"]
            + [f"c{k}" for k in range(12)] + ["qec_out", "settle", "avdd", "0"])


def _wrap(words, width=76):
    lines, line = [], "+"
    for word in words:
        if len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return "\n".join(lines)


def _head(title, levels=True):
    text = f"* {title}\n.include header.spice\n.include cells.spice\n"
    if levels:
        text += ".include dco.sp\n.include rhoquad.sp\n"
    return text + "\nVdd avdd 0 {vdd}\n"


def _reference(delay):
    # A smooth square wave sets no breakpoints. The closed loop stalled at a
    # 2 ps step on a breakpoint of a PULSE reference, and ran through with this.
    middle = delay + REF_EDGE / 2
    sharpness = 2 * np.arctanh(0.8) / (0.8 * REF_EDGE * 2 * np.pi / REF_PERIOD)
    return ("\n* reference, 0.4 V peak to peak through 50 ohm, 10-90 % edges of 32 ps\n"
            f"Bref ref_src 0 V = 0.35 + 0.2 * tanh({sharpness:.4g} * sin(2 * pi * "
            f"{1 / REF_PERIOD:.6g} * (time - {middle:.6e})))\n"
            "Rref ref_src ref_in 50\n")


def _levels(levels, vdd, title):
    lines = [f"* {title}"]
    lines += [f"V{name} {name} 0 {vdd * bit:g}" for name, bit in levels.items()]
    return "\n".join(lines) + "\n"


def _band_levels(codes):
    trim = int(codes["trim"])
    levels = {}
    levels.update(_bits("bias", int(codes["bias"]), 4))
    levels.update(_bits("m", int(codes["medium"]), 5))
    levels.update(_bits("t", trim, 5))
    levels.update(_bits("tb", 31 - trim, 5))
    return levels


def _control_levels(ratio):
    levels = {}
    levels["sel0"], levels["sel1"] = SELECT[ratio]
    levels.update(cnt_enable=0, cnt_clear=1, chop=0)
    return levels


def _restart(vdd):
    return (f"Vrestart div_restart 0 PWL(0 {vdd:g} {RESTART_TIME:.4e} {vdd:g} "
            f"{RESTART_TIME + EDGE:.4e} 0)\n")


def _instance(settle_tied):
    tie = "\n* settle switches open, as in a locked loop\nVsettle settle 0 0" if settle_tied else ""
    return tie + "\nXtop\n" + _wrap(_top_ports()) + "\n+ rhoquad\n"


def _loads():
    return ("\n* logic inputs and observed nets\n"
            "Cref_clk ref_clk 0 {2f*cfac}\n"
            "Cpd_early pd_early 0 {1f*cfac}\n"
            "Cpd_late pd_late 0 {1f*cfac}\n")


def _transient(stop, table, vectors, lets="", until=None, saved=False):
    """Transient and waveform table; the bench may replace the step and tolerance.

    until names a node whose rise ends the run before the stop time. With
    saved set, a run that stops short writes its whole state to state.raw.
    """
    halt = f"stop when v({until}) > 0.3\n" if until else ""
    if saved:
        lets = lets + SAVE_ON_STALL.format(stop=stop)
    # A 100 Gohm shunt on every node lets the operating point of the whole
    # level converge at tt and ff, where gmin and source stepping both failed.
    return f"""
.options method=trap klu rshunt=1e11
.tran 1p {stop + STOP_MARGIN:.6e} 0 {MAX_STEP:.3e}
.control
set wr_singlescale
set wr_vecnames
{halt}run
{lets}wrdata {table} {vectors}
.endc
.end
"""


# ------------------------------------------------------------------------------
# Trial deck: oscillator and its eight buffers, codes stepped
# ------------------------------------------------------------------------------
def _dco_ports():
    return ([f"bias{k}" for k in range(4)] + [f"m{k}" for k in range(5)]
            + [f"en{k}" for k in range(64)] + [f"enb{k}" for k in range(64)]
            + [f"t{k}" for k in range(5)] + [f"tb{k}" for k in range(5)]
            + ["p0", "p1", "p2", "p3", "n0", "n1", "n2", "n3", "vring", "settle", "avdd", "0"])


def _stepped(levels, starts, vdd, kick=True):
    """One source per control, holding levels[s] from starts[s] on.

    Fine controls are driven through the decoder latch's output resistance.
    With kick set, cell 0 starts inverted to start the ring.
    """
    lines = []
    for name in levels[0]:
        values = [vdd * step[name] for step in levels]
        node = name
        if name.startswith("en"):
            node = f"{name}_drive"
            lines.append(f"R{name} {node} {name} {FINE_DRIVE}")
        kicked = kick and name == "en0"
        if kicked:
            values[0] = vdd * (1 - levels[0][name])
        if all(value == values[0] for value in values) and not kicked:
            lines.append(f"V{name} {node} 0 {values[0]:g}")
            continue
        points = [f"0 {values[0]:g}"]
        changes = list(zip(starts[1:], values[1:]))
        if kicked:
            changes.insert(0, (KICK_END, vdd * levels[0][name]))
        last = values[0]
        for time, value in changes:
            if value != last:
                points.append(f"{time:.4e} {last:g} {time + EDGE:.4e} {value:g}")
                last = value
        lines.append(f"V{name} {node} 0 PWL({' '.join(points)})")
    return "\n".join(lines) + "\n"


def trial(settings, starts, stop, vdd, state=None):
    """Oscillator with the buffers and loads that it sees in rhoquad.

    settings is a list of code sets (bias, medium, fine, trim), each held
    from its start time; cell 0 starts inverted to kick the ring, unless a
    state (node voltages of an earlier run) starts it.
    """
    levels = []
    for codes in settings:
        step = _band_levels(codes)
        cells = fine_cells(int(codes["fine"]))
        step.update({f"en{k}": cells[k] for k in range(64)})
        step.update({f"enb{k}": 1 - cells[k] for k in range(64)})
        levels.append(step)
    buffers = {"p0": "clk_i", "p2": "clk_q", "n0": "clk_ib", "n2": "clk_qb",
               "p1": "dclk", "n1": "dummy1", "p3": "dummy2", "n3": "dummy3"}
    lines = ["\nVsettle settle 0 0\nXdco", _wrap(_dco_ports()), "+ dco", "\n* buffers as in rhoquad"]
    for node, out in buffers.items():
        lines.append(f"Xbuf_{node} {node} {out} avdd 0 clkbuf")
    for out in ("clk_i", "clk_q", "clk_ib", "clk_qb"):
        lines.append(f"Cspine_{out} {out} 0 {{25f*cfac}}")
    for out in ("dummy1", "dummy2", "dummy3"):
        lines.append(f"Cload_{out} {out} 0 {{0.5f*wire*cfac}}")
    lines.append("Cload_dclk dclk 0 {2f*cfac}")
    sources = _stepped(levels, starts, vdd, kick=state is None)
    begin = ""
    if state is not None:
        begin = "\n* saved state\n" + restart_lines(state, "Vdd avdd 0\n" + sources)
    return (_head("Rhoquad oscillator trial, codes stepped", levels=False)
            + ".include dco.sp\n\n* codes, one segment each\n"
            + sources + "\n".join(lines) + "\n" + begin
            + _transient(stop, "trial.txt", "v(p1) v(vring)", saved=True))


# ------------------------------------------------------------------------------
# Settling deck: behavioural oscillator and dividers, the rest real
# ------------------------------------------------------------------------------
def _counter_model(vdd):
    """div2 and the edge counter as XSPICE gates on the behavioural DCO."""
    lines = ["\n* div2 and edge counter on the behavioural DCO",
             f".model dco_in adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} "
             "rise_delay=1p fall_delay=1p",
             ".model toggle d_tff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p",
             ".model gate_and d_and rise_delay=1p fall_delay=1p",
             ".model tie_high d_pullup",
             ".model tie_low d_pulldown",
             "Ahigh dhigh tie_high",
             "Alow dlow tie_low",
             "Adco [dco] [ddco] dco_in",
             "Ahalf dhigh ddco dlow dlow dhalf dhalf_b toggle",
             "Agate [dhalf dcnt_enable] dgated gate_and",
             "Abit0 dhigh dgated dlow dcnt_clear dc0 dc0_b toggle"]
    lines += [f"Abit{k} dhigh dc{k - 1}_b dlow dcnt_clear dc{k} dc{k}_b toggle" for k in range(1, 12)]
    return "\n".join(lines) + "\n"


def settling(fit, ratio, logic, vdd, delay, t0, first, stop):
    """The fine loop with the oscillator and dividers fitted at the corner.

    The receiver and the phase detector are transistors and the loop logic is
    the real RTL, so only the oscillator, the dividers and the counter are
    models.
    """
    target = ratio / REF_PERIOD
    fine = [f"en{k}" for k in range(64)]
    return ("* Rhoquad fine loop, behavioural oscillator and dividers\n"
            ".include header.spice\n.include cells.spice\n"
            ".include blocks.sp\n\nVdd avdd 0 {vdd}\n"
            + _reference(delay) + f"""
Xrx ref_in ref_clk avdd 0 refrx
Xpd ref_clk div div_b pd_early pd_late avdd 0 bbpd
Cpd_early pd_early 0 {{1f*cfac}}
Cpd_late pd_late 0 {{1f*cfac}}

* oscillator and dividers fitted to the transistor trials
Vrun run 0 PWL(0 0 {first + 3.5e-9:.6e} 0 {first + 3.51e-9:.6e} {vdd:g})
Xdco
{_wrap(fine + ["dco", "excess", "run", "avdd"])}
+ dco_model fnom={target:.9e} step={fit["step"]:.6e} lock_code={fit["fine"]:.6f}
Xdiv excess div_model avdd divider_model fnom={target:.9e} ratio={ratio} t0={t0:.6e}
Bdiv div 0 V = {{v(avdd) / 2 * (1 + tanh(4 * (2 * v(div_model) / v(avdd) - 1)))}}
Bdiv_b div_b 0 V = {{v(avdd) - v(div)}}
Vqec qec_out 0 0
Vrestart restart_src 0 0
"""
            + (_counter_model(vdd) if logic.counts else "")
            + logic.deck(vdd, first, complementary=False, kick=False, analog=False)
            + _transient(stop, "settle.txt", "v(ref_clk) v(div) v(pd_early)" + logic.monitors,
                         until="done" if getattr(logic, "hold", 0) else None))


# ------------------------------------------------------------------------------
# Closed-loop deck: whole level with the loop logic co-simulated
# ------------------------------------------------------------------------------
def closed(codes, ratio, logic, vdd, delay, first, stop, vectors=""):
    """The whole level with the loop logic; vectors adds to the waveform table."""
    return (_head("Rhoquad closed loop, transistors with the loop logic co-simulated")
            + _reference(delay) + logic.presets(codes, ratio, vdd)
            + logic.deck(vdd, first, complementary=True, kick=True, analog=True)
            + _instance(not logic.drives_settle) + _loads()
            + _transient(stop, "loop.txt",
                         "v(ref_clk) div v(dclk) v(pd_early) ring vring i(vdd)"
                         + logic.monitors + vectors,
                         lets="let div = v(xtop.div)\nlet ring = v(xtop.p1)\n"
                              "let vring = v(xtop.vring)\n",
                         until="done" if getattr(logic, "hold", 0) else None))


# ------------------------------------------------------------------------------
# Loop logic under Icarus
# ------------------------------------------------------------------------------
def _iverilog(name, parameters, sources, outdir):
    outdir = pathlib.Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    vvp = outdir / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-s", name, "-o", str(vvp)]
    for key, value in parameters.items():
        command += ["-P", f"{name}.{key}={value}"]
    command += [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not vvp.exists():
        raise RuntimeError(f"iverilog failed for {name}:\n{result.stderr}")
    return vvp


def _fixed(preset):
    if not 0 <= preset <= 64:
        raise ValueError(f"fine preset {preset:.3f} lies outside 0 to 64")
    return int(round(preset * 4096))


class CoreLogic:
    """loop_core with acquire gains for a short count, then tracking gains."""

    name = "core_cosim"
    counts = False
    drives_settle = False
    monitors = ""

    def __init__(self, reset_code, preset, acquire, ratio=14, gains_acquire=(4, 2),
                 gains_track=(1, 6)):
        self.reset_code = int(reset_code)
        self.preset = float(preset)
        self.acquire = int(acquire)
        self.gains_acquire = gains_acquire
        self.gains_track = gains_track

    def build(self, outdir):
        parameters = {"KP_ACQUIRE": self.gains_acquire[0], "KI_ACQUIRE": self.gains_acquire[1],
                      "KP_TRACK": self.gains_track[0], "KI_TRACK": self.gains_track[1],
                      "ACQUIRE": self.acquire, "RESET_CODE": self.reset_code,
                      "PRESET": _fixed(self.preset)}
        sources = [ROOT / "rtl" / name for name in
                   ("pd_capture.sv", "pi_filter.sv", "sigma_delta.sv", "fine_decoder.sv",
                    "loop_core.sv")]
        self.vvp = _iverilog(self.name, parameters, sources + [HERE / f"{self.name}.sv"], outdir)
        return self.vvp

    def presets(self, codes, ratio, vdd):
        return (_levels(_band_levels(codes), vdd, "band and trim codes held")
                + _levels(_control_levels(ratio), vdd, "divider and counter controls")
                + _restart(vdd))

    def deck(self, vdd, first, complementary, kick, analog):
        high = " ".join(f"den{k}" for k in range(63, 31, -1))
        low = " ".join(f"den{k}" for k in range(31, -1, -1))
        release = first - REF_PERIOD / 4
        return (_kick(vdd, kick) + f"""
* loop logic reset, released a quarter cycle before the first loop edge
Vrst rst_n 0 PWL(0 0 {release:.6e} 0 {release + EDGE:.6e} {vdd:g})
.model logic_in adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1p fall_delay=1p
Ain [rst_n pd_early ref_clk] [d_rst d_pd d_clk] logic_in

* loop logic, real RTL under Icarus
* The output nodes fill the module's ports in order, most significant first.
.model loop_logic d_cosim simulation="ivlng" sim_args=["{self.vvp.name}"] delay=10p
Alogic [d_rst d_pd d_clk]
+ [{high}
+ {low}
+ dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0] loop_logic
""" + _fine_bridges(vdd, self.reset_code, complementary, kick, analog))


CONTROLS = (["ddone", "dsettle", "dstep3", "dstep2", "dstep1", "dstep0", "dhandover", "dcal_fail", "dloss", "dlock",
             "dchop", "dcnt_clear", "dcnt_enable", "drestart", "dsel1", "dsel0"]
            + [f"dt{k}" for k in range(4, -1, -1)] + [f"dm{k}" for k in range(4, -1, -1)]
            + [f"dbias{k}" for k in range(3, -1, -1)])


class CtrlLogic:
    """rhoquad_ctrl in its warm-start mode, loaded through the register port."""

    name = "ctrl_cosim"
    counts = True
    drives_settle = True
    monitors = " v(handover) v(lock) v(loss) v(restart_out) v(settle)"
    BURST = 12                      # edges up to the acquire step
    BURST_START = 1.5e-9            # before the first loop edge, ref_clk low
    BURST_PERIOD = 120e-12

    def __init__(self, reset_code, preset, acquire, ratio=14, codes=None, gain=(1, 6),
                 acquire_gain=(1, 6), settle=1, hold=0):
        self.reset_code = int(reset_code)
        self.preset = float(preset)
        self.acquire = int(acquire)
        self.ratio = ratio
        self.codes = codes or {"bias": 0, "medium": 0, "trim": 16}
        self.gain = gain
        self.acquire_gain = acquire_gain
        self.settle = int(settle)
        self.hold = int(hold)

    def build(self, outdir):
        fixed = _fixed(self.preset)
        parameters = {"MODE": MODE[self.ratio], "BIAS": int(self.codes["bias"]),
                      "MEDIUM": int(self.codes["medium"]), "FINE": fixed >> 12,
                      "FRACTION": fixed & 0xFFF, "TRIM": int(self.codes["trim"]),
                      "GAIN": (self.gain[0] | (self.gain[1] << 3) | (self.acquire_gain[0] << 8)
                               | (self.acquire_gain[1] << 11)),
                      "ACQUIRE": self.acquire, "SETTLE": self.settle, "HOLD": self.hold,
                      "RESET_CODE": self.reset_code}
        sources = sorted((ROOT / "rtl").glob("*.sv")) + [HERE / f"{self.name}.sv"]
        self.vvp = _iverilog(self.name, parameters, sources, outdir)
        return self.vvp

    def presets(self, codes, ratio, vdd):
        return ("\n* divider restart before the logic takes over\n"
                f"Vrestart restart_src 0 PWL(0 {vdd:g} {RESTART_TIME:.4e} {vdd:g} "
                f"{RESTART_TIME + EDGE:.4e} 0)\n")

    def _presets(self):
        """Preset level of each digital output, as the wrapper encodes it."""
        cells = fine_cells(self.reset_code)
        mode = MODE[self.ratio]
        trim = int(self.codes["trim"])
        levels = {f"den{k}": cells[k] for k in range(64)}
        levels.update({f"dbias{k}": (int(self.codes["bias"]) >> k) & 1 for k in range(4)})
        levels.update({f"dm{k}": (int(self.codes["medium"]) >> k) & 1 for k in range(5)})
        levels.update({f"dt{k}": (trim >> k) & 1 for k in range(5)})
        levels.update(dsel0=mode & 1, dsel1=mode >> 1, drestart=1, dcnt_clear=1)
        return levels

    def deck(self, vdd, first, complementary, kick, analog):
        levels = self._presets()

        def raw(name):
            return f"x{name}" if levels.get(name) else name

        high = " ".join(raw(f"den{k}") for k in range(63, 31, -1))
        low = " ".join(raw(f"den{k}") for k in range(31, -1, -1))
        release = first - self.BURST_START - 0.1e-9
        points = ["0 0"]
        for k in range(self.BURST):
            rise = first - self.BURST_START + k * self.BURST_PERIOD
            points.append(f"{rise:.6e} 0 {rise + 5e-12:.6e} {vdd:g} "
                          f"{rise + 55e-12:.6e} {vdd:g} {rise + 60e-12:.6e} 0")
        counts = " ".join(f"dc{k}" for k in range(11, -1, -1))
        text = _kick(vdd, kick) + f"""
* loop logic reset and register burst
Vrst rst_n 0 PWL(0 0 {release:.6e} 0 {release + EDGE:.6e} {vdd:g})
Vburst burst 0 PWL({" ".join(points)})
.model logic_in adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1p fall_delay=1p
Ain [rst_n burst ref_clk pd_early qec_out restart_src] [d_rst d_burst d_clk d_pd d_qec d_restart] logic_in
"""
        if analog:
            text += ("Acount [" + " ".join(f"c{k}" for k in range(12)) + "] ["
                     + " ".join(f"dc{k}" for k in range(12)) + "] logic_in\n")
        text += f"""
* loop logic, real RTL under Icarus
* The output nodes fill the module's ports in order, most significant first.
.model loop_logic d_cosim simulation="ivlng" sim_args=["{self.vvp.name}"] delay=10p
Alogic [d_rst d_burst d_clk d_pd d_qec d_restart {counts}]
+ [{high}
+ {low}
{_wrap([raw(name) for name in CONTROLS])}] loop_logic

* outputs with a high preset, restored
.model restore d_inverter rise_delay=1p fall_delay=1p
""" + "\n".join(f"Ax{name} x{name} {name} restore" for name in levels if levels[name]) + "\n"
        text += _fine_bridges(vdd, self.reset_code, complementary, kick, analog)
        nodes = [("dhandover", "handover"), ("dlock", "lock"), ("dloss", "loss"),
                 ("drestart", "restart_out"), ("dsettle", "settle"), ("ddone", "done")]
        if analog:
            nodes += ([(f"dbias{k}", f"bias{k}") for k in range(4)]
                      + [(f"dm{k}", f"m{k}") for k in range(5)]
                      + [(f"dt{k}", f"t{k}") for k in range(5)]
                      + [(f"dtb{k}", f"tb{k}") for k in range(5)]
                      + [("dsel0", "sel0"), ("dsel1", "sel1"), ("drestart", "div_restart"),
                         ("dcnt_enable", "cnt_enable"), ("dcnt_clear", "cnt_clear"),
                         ("dchop", "chop")])
            levels.update({f"dtb{k}": 1 - levels[f"dt{k}"] for k in range(5)})
            text += ("* trim complement for Q and QB\n"
                     + "\n".join(f"Atb{k} dt{k} dtb{k} fine_inv" for k in range(5)) + "\n")
            if not complementary:
                text += ".model fine_inv d_inverter rise_delay=1p fall_delay=1p\n"
        pairs = [(digital, node, levels.get(digital, 0)) for digital, node in nodes]
        return text + _bridges("controls", pairs, vdd)


def _kick(vdd, kick):
    if not kick:
        return ""
    # same kick as the level deck, cell 0's bridge ramping from 100 ps
    return ("\n* cell 0 kicks the ring off its operating point\n"
            f"Vkick kick 0 PWL(0 {vdd:g} {KICK_END - 2.5e-12:.4e} {vdd:g} "
            f"{KICK_END - 1.5e-12:.4e} 0)\n"
            f".model kick_in adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} "
            "rise_delay=1p fall_delay=1p\n"
            "Akick [kick] [dkick] kick_in\n"
            ".model kick_xor d_xor rise_delay=1p fall_delay=1p\n"
            "Axor [den0 dkick] dkicked0 kick_xor\n")


def _fine_bridges(vdd, reset_code, complementary, kick, analog):
    cells = fine_cells(reset_code)
    pairs = [(f"den{k}", f"en{k}", cells[k]) for k in range(64)]
    if kick:
        pairs[0] = ("dkicked0", "en0", 1 - cells[0])
    inverters = ""
    if complementary:
        pairs += [(f"denb{k}", f"enb{k}", 1 - cells[k]) for k in range(64)]
        inverters = ("* complementary controls of the fine cells\n"
                     ".model fine_inv d_inverter rise_delay=1p fall_delay=1p\n"
                     + "\n".join(f"Ainv{k} den{k} denb{k} fine_inv" for k in range(64)) + "\n")
    models = "".join(f".model start{level} dac_bridge out_low=0 out_high={vdd:g} "
                     f"out_undef={vdd * level:g} t_rise=10p t_fall=10p\n" for level in (0, 1))

    # The varactor cells see the decoder latch's output resistance. Driven
    # from the bridges alone, the fine step read 0.0407 % at tt against
    # 0.0289 % through 5 kohm, and the whole loop corrected its 20 ps step in
    # 4.0 reference cycles against 5.0.
    drives = ""
    if analog:
        drives = ("* fine controls through the decoder latch's output resistance\n"
                  + "\n".join(f"R{node} {node}_drive {node} {FINE_DRIVE}"
                               for _, node, _ in pairs) + "\n")
        pairs = [(digital, f"{node}_drive", preset) for digital, node, preset in pairs]
    return inverters + models + _bridges("fine", pairs, vdd) + drives


def _bridges(name, pairs, vdd):
    """dac_bridges that hold each node at its preset until the logic drives it.

    d_cosim's outputs are still unknown at the operating point, and a bridge
    would then drive its out_undef level into every control at once.
    """
    text = ""
    for level in (0, 1):
        chosen = [(digital, node) for digital, node, preset in pairs if preset == level]
        if not chosen:
            continue
        model = f"start{level}"
        text += (f"A{name}{level}\n" + _wrap(["["] + [digital for digital, _ in chosen] + ["]"])
                 + "\n" + _wrap(["["] + [node for _, node in chosen] + ["]"])
                 + f"\n+ {model}\n")
    return text


# ------------------------------------------------------------------------------
# Lock transient plot
# ------------------------------------------------------------------------------
def plot(runs, png, corner, ratio, hold=20, crossing=None, crossed_by=""):
    """Phase error against reference cycle for each (table, label) in runs.

    With a zero crossing given (of the run named by crossed_by), the hold
    window is shaded from the first cycle after it, and otherwise over the
    last cycles of the longest run.
    """
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    longest = 0
    for table, label in runs:
        values = np.loadtxt(table, ndmin=2)
        longest = max(longest, values.shape[0])
        axis.plot(np.arange(values.shape[0]), values[:, 1] * 1e12, marker="o", markersize=3,
                  linewidth=0.8, label=label)
    if crossing is not None:
        start = int(np.floor(crossing)) + 1
        axis.axvline(crossing, color="grey", linewidth=0.8, linestyle="--",
                     label=f"zero crossing{crossed_by}, cycle {crossing:.1f}")
        axis.axvspan(start - 0.5, start + hold - 0.5, color="grey", alpha=0.12,
                     label=f"{hold} cycles after it, hold_error_ps")
    elif longest >= hold:
        axis.axvspan(longest - hold - 0.5, longest - 0.5, color="grey", alpha=0.12,
                     label=f"last {hold} cycles, hold_error_ps")
    axis.axhline(0, color="grey", linewidth=0.5)
    axis.set_xlabel("reference cycle")
    axis.set_ylabel("divider - reference (ps)")
    axis.set_title(f"Closed loop at {corner}, divide by {ratio}", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)

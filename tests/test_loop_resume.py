# ==============================================================================
# test_loop_resume.py  Step ladder and resumed trials of the loop bench
# ==============================================================================
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "loop"))
sys.path.insert(0, str(ROOT / "tests"))
import loop as bench  # noqa: E402
import loop_deck  # noqa: E402
from test_deck_runs import raw_state  # noqa: E402

STARTS = [0.0, 5e-9, 7e-9]
STOP   = 9e-9


class FakeRuns:
    """ngspice stand-in: the first run stalls at `stall` and saves its state."""

    def __init__(self, stall):
        self.stall = stall
        self.runs = []

    def __call__(self, deck, folder, part):
        self.runs.append((pathlib.Path(folder).name, pathlib.Path(deck).read_text()))
        stop = STOP if len(self.runs) == 1 else STOP - self.origin
        end = self.stall if len(self.runs) == 1 else stop
        times = np.arange(0.0, end + 1e-13, 0.5e-9)
        (folder / "trial.txt").write_text(
            " time v(p1)\n" + "".join(f" {t:.9e} {0.1 * k:.3e}\n" for k, t in enumerate(times)))
        if len(self.runs) == 1:
            raw_state(folder / "state.raw", times, {"p1": times * 1e8, "vring": times * 0 + 0.5})
            (folder / "run.log").write_text(
                f"doAnalyses: TRAN: Timestep too small; time = {self.stall:.6e}, timestep = 1e-20\n")
            raise RuntimeError("ngspice failed: Timestep too small")
        (folder / "run.log").write_text("ok\n")
        return 1.0


@pytest.fixture
def runner(tmp_path):
    for name in (".spiceinit", "header.spice", "cells.spice"):
        (tmp_path / name).write_text("* tt\n")
    for level in bench.LEVELS:
        (tmp_path / level.name).write_text("* level\n")
    return bench.Runner(tmp_path, 1, lambda text: None, "tt")


def test_ff_ladder_starts_at_2_ps(tmp_path):
    assert bench.Runner(tmp_path, 1, print, "ff").steps[0] == (2e-12, None)
    assert bench.Runner(tmp_path, 1, print, "tt").steps == bench.STEP_LADDER


def test_settling_run_skips_5_ps_where_it_stalls_late(tmp_path):
    assert bench.Runner(tmp_path, 1, print, "ff").settles[0] == (2e-12, 1e-18)
    assert bench.Runner(tmp_path, 1, print, "tt").settles[0] == (2e-12, 1e-18)
    assert bench.Runner(tmp_path, 1, print, "ss").settles == bench.SETTLE_LADDER


def test_late_stall_goes_on_from_its_segment(runner, monkeypatch):
    fake = FakeRuns(stall=7.6e-9)
    fake.origin = 7e-9
    monkeypatch.setattr(runner, "ngspice", fake)
    made = []

    def remake(index, moment, state):
        made.append((index, moment, state))
        return "* resumed\n.options method=trap\n.tran 1p 2e-09 0 3.000e-12\n"

    folder, rung, _ = runner.simulate("trial", "* first\n.options method=trap\n"
                                      ".tran 1p 9e-09 0 3.000e-12\n",
                                      resume=(STARTS, remake, "trial.txt"))
    assert rung == 1
    assert [name for name, _ in fake.runs] == ["trial", "resume1"]
    assert "2.000e-12" in fake.runs[1][1]
    index, moment, state = made[0]
    assert index == 2 and moment == pytest.approx(7e-9)
    assert state["p1"] == pytest.approx(0.7)

    data = np.loadtxt(folder / "trial.txt", skiprows=1)
    assert data[0, 0] == 0.0
    assert data[-1, 0] == pytest.approx(STOP)
    assert np.all(np.diff(data[:, 0]) > 0)
    seam = np.searchsorted(data[:, 0], 7e-9)
    assert data[seam, 1] == pytest.approx(0.0)       # the resumed run's first row
    assert data[seam - 1, 1] == pytest.approx(1.3)   # the stalled run's row at 6.5 ns


def test_stall_in_the_first_segment_repeats_whole(runner, monkeypatch):
    fake = FakeRuns(stall=3e-9)
    fake.origin = 0.0
    monkeypatch.setattr(runner, "ngspice", fake)
    folder, rung, _ = runner.simulate("trial", "* first\n.options method=trap\n"
                                      ".tran 1p 9e-09 0 3.000e-12\n",
                                      resume=(STARTS, None, "trial.txt"))
    assert rung == 1
    assert [name for name, _ in fake.runs] == ["trial", "trial"]


def test_decks_with_logic_repeat_whole(runner, monkeypatch, tmp_path):
    fake = FakeRuns(stall=7.6e-9)
    fake.origin = 0.0
    monkeypatch.setattr(runner, "ngspice", fake)

    class Logic:
        vvp = tmp_path / "logic.vvp"

    Logic.vvp.write_text("")
    runner.simulate("level", "* first\n.options method=trap\n.tran 1p 9e-09 0 3.000e-12\n",
                    logic=Logic, resume=(STARTS, None, "trial.txt"))
    assert [name for name, _ in fake.runs] == ["level", "level"]


def test_trial_from_a_state_has_no_kick():
    settings = [{"bias": 2, "medium": m, "fine": 32, "trim": 16} for m in (8, 16)]
    kicked = loop_deck.trial(settings, [0.0, 5e-9], 7e-9, 0.7)
    resumed = loop_deck.trial(settings[1:], [0.0], 2e-9, 0.7, {"p1": 0.3, "en0": 0.7})
    assert "PWL(0 0 " in kicked.split("Ven0 ")[1].splitlines()[0]
    assert resumed.split("Ven0 ")[1].splitlines()[0] == "en0_drive 0 0.7"
    assert ".ic v(p1)=0.3" in resumed and ".ic v(en0)=0.7" in resumed
    assert "write state.raw" in kicked



# An ASCII operating point as ngspice writes it: two circuit nodes, one
# internal device node and a branch current.
OPERATING_POINT = ("Title: * level\nDate: today\nPlotname: Operating Point\nFlags: real\n"
                   "No. Variables: 4\nNo. Points: 1\nVariables:\n\t0\tv(avdd)\tvoltage\n"
                   "\t1\tv(OUT)\tvoltage\n\t2\tv(n.x1.m1#di)\tvoltage\n\t3\ti(vdd)\tcurrent\n"
                   "Values:\n 0\t7.0e-01\n\t3.5e-01\n\t-1.25e-02\n\t-1.0e-03\n")


class FailedOperatingPoint:
    """ngspice stand-in: the deck's operating point fails under KLU until it
    carries nodesets; the guiding run writes the operating point, or fails."""

    def __init__(self, guided_fails=False, shunted_fails=False):
        self.guided_fails = guided_fails
        self.shunted_fails = shunted_fails
        self.runs = []

    def __call__(self, deck, folder, part):
        text = pathlib.Path(deck).read_text()
        self.runs.append((pathlib.Path(deck).name, text))
        (folder / "run.log").write_text("log\n")
        if "\nop\n" in text:
            if self.shunted_fails:
                raise RuntimeError("ngspice failed:\nError: Transient op failed")
            (folder / "op.raw").write_text(OPERATING_POINT)
            return 1.0
        if " klu" in text and (self.guided_fails or ".nodeset" not in text):
            raise RuntimeError("ngspice failed:\nError: Transient op failed, timestep too small")
        return 1.0


DECK = ("* level\n.options method=trap klu rshunt=1e11\n.tran 1p 9e-09 0 3.000e-12\n"
        ".control\nrun\nwrdata loop.txt v(p1)\n.endc\n.end\n")


def test_failed_operating_point_is_guided_by_nodesets(runner, monkeypatch):
    fake = FailedOperatingPoint()
    monkeypatch.setattr(runner, "ngspice", fake)
    folder, rung, _ = runner.simulate("level", DECK)
    assert rung == 0
    assert [name for name, _ in fake.runs] == ["deck.sp", "nodesets.sp", "deck.sp"]
    guide = fake.runs[1][1]
    assert ".options method=trap klu rshunt=1e+10" in guide
    assert "\nop\nwrite op.raw\n" in guide and "wrdata" not in guide
    final = fake.runs[2][1]
    # every circuit node of the guiding point, no internal node or current, same shunt
    assert ".nodeset v(avdd)=0.7\n.nodeset v(out)=0.35\n.options" in final
    assert "#" not in final and "i(vdd)" not in final
    assert ".options method=trap klu rshunt=1e11" in final
    assert (folder / "op_failed0.log").exists()


def test_guided_failure_falls_back_to_the_default_solver(runner, monkeypatch):
    fake = FailedOperatingPoint(guided_fails=True)
    monkeypatch.setattr(runner, "ngspice", fake)
    runner.simulate("level", DECK)
    assert [name for name, _ in fake.runs] == ["deck.sp", "nodesets.sp", "deck.sp", "deck.sp"]
    last = fake.runs[3][1]
    assert ".options method=trap rshunt=1e11" in last and ".nodeset v(avdd)=0.7" in last


def test_failed_shunted_point_falls_back_to_the_default_solver(runner, monkeypatch):
    fake = FailedOperatingPoint(shunted_fails=True)
    monkeypatch.setattr(runner, "ngspice", fake)
    runner.simulate("level", DECK)
    assert [name for name, _ in fake.runs] == ["deck.sp", "nodesets.sp", "deck.sp"]
    last = fake.runs[2][1]
    assert ".options method=trap rshunt=1e11" in last and ".nodeset" not in last

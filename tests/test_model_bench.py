# ==============================================================================
# test_model_bench.py Tests of the model bench's readers and measurements
# ==============================================================================
import pathlib
import shutil
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches" / "model"))
import model  # noqa: E402


def result_text(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Model run output
# ------------------------------------------------------------------------------
def test_results_read():
    found = model.parse_results(result_text("model_result_good.txt"), 0, "cold")
    assert found["lock_time_us"] == pytest.approx(6.749)
    assert found["settled"] == 1.0


@pytest.mark.parametrize("name, words", [
    ("model_result_garbled.txt", "unparsed"),
    ("model_result_unfinished.txt", "did not finish"),
    ("model_result_assert.txt", "assertion"),
])
def test_bad_results_fail(name, words):
    with pytest.raises(model.BenchError, match=words):
        model.parse_results(result_text(name), 0, "cold")


def test_simulator_exit_fails():
    with pytest.raises(model.BenchError, match="exited 1"):
        model.parse_results(result_text("model_result_good.txt"), 1, "cold")


# ------------------------------------------------------------------------------
# Ripple table
# ------------------------------------------------------------------------------
def test_ripple_figures(tmp_path):
    shutil.copy(CASES / "model_ripple_good.txt", tmp_path / "ripple.txt")
    found = model.ripple_figures(tmp_path)
    assert found["quiet_pp_ps"] == pytest.approx(2.0)
    assert found["ripple_pp_ps"] == pytest.approx(4.0, rel=0.02)
    assert found["own_rms_ps"] == pytest.approx(0.5)


@pytest.mark.parametrize("name, words", [
    ("model_ripple_ragged.txt", "fields"),
    ("model_ripple_quiet_only.txt", "no ripple samples"),
])
def test_bad_ripple_tables_fail(tmp_path, name, words):
    shutil.copy(CASES / name, tmp_path / "ripple.txt")
    with pytest.raises(model.BenchError, match=words):
        model.ripple_figures(tmp_path)


def test_missing_ripple_table_fails(tmp_path):
    with pytest.raises(OSError):
        model.ripple_figures(tmp_path)


# ------------------------------------------------------------------------------
# Decks and ring measurements
# ------------------------------------------------------------------------------
def test_fine_lines_driven_through_the_latch_resistance():
    schedule = [model.segment(6, 16, 3, 1e-9), model.segment(6, 16, 4, 1e-9)]
    text, _, _ = model.deck.deck("drive", schedule, 0.7, "wave.txt")
    lines = text.splitlines()
    ohms = f"{model.deck.FINE_OHMS:g}"
    assert model.deck.FINE_OHMS == pytest.approx(5e3)
    assert "Ven3 en3_drive 0 PWL(0 0 1.000000e-09 0 1.020000e-09 0.7)" in lines
    assert "Venb3 enb3_drive 0 PWL(0 0.7 1.000000e-09 0.7 1.020000e-09 0)" in lines
    assert f"Ren3 en3_drive en3 {ohms}" in lines
    assert f"Renb63 enb63_drive enb63 {ohms}" in lines
    sources = [line.split() for line in lines if line.startswith("Ven")]
    assert len(sources) == 128
    assert all(words[1] == f"{words[0][1:]}_drive" for words in sources)
    assert "Vbias1 bias1 0 PWL(0 0.7)" in lines


@pytest.mark.parametrize("lag", [92.0, 87.5])
def test_quadrature_lag(lag):
    period = 1 / 3.5e9
    time = np.linspace(0, 10 * period, 20001)
    data = {"time": time, "v(vring)": np.full_like(time, 0.4),
            "v(p0)": 0.2 + 0.2 * np.sin(2 * np.pi * time / period),
            "v(p2)": 0.2 + 0.2 * np.sin(2 * np.pi * time / period - np.radians(lag))}
    assert model.quadrature_lag(data, 2 * period, 9 * period) == pytest.approx(lag, abs=0.05)


def test_nearest_bias():
    power = {"scale": 1e9, "base": 7.0, "alpha": 0.6}
    chosen = model.nearest_bias(power, 0.8)
    middle = lambda code: 2 / (1 / (1e9 * (7 + code) ** 0.6) + 1 / (0.8e9 * (7 + code) ** 0.6))
    best = min(range(16), key=lambda code: abs(np.log(middle(code) / model.TARGET)))
    assert chosen == best


def test_bias_step_deck_holds_the_switches_closed():
    schedule = [model.segment(8, 0, 32, 1e-9), model.segment(4, 0, 32, 1e-9)]
    text, starts, _ = model.deck.deck("bias step", schedule, 0.7, "wave.txt")
    closed = model.hold_settle(text, schedule, starts, 0.7)
    settle = [line for line in closed.splitlines() if line.startswith("Vsettle ")]
    assert settle == ["Vsettle settle 0 PWL(0 0.7)"]
    assert "Vbias3 bias3 0 PWL(0 0.7 1.000000e-09 0.7 1.020000e-09 0)" in closed


@pytest.mark.parametrize("text", ["Vbias0 bias0 0 PWL(0 0)\n",
                                  "Vsettle settle 0 PWL(0 0)\nVsettle settle 0 PWL(0 0)\n"])
def test_bias_step_deck_without_one_settle_source_fails(text):
    schedule = [model.segment(8, 0, 32, 1e-9)]
    with pytest.raises(model.BenchError, match="settle"):
        model.hold_settle(text, schedule, [0.0], 0.7)


# ------------------------------------------------------------------------------
# CPU parts
# ------------------------------------------------------------------------------
class ChildClock:
    """Stand-in for the reaped CPU total, advanced by each fake run."""

    def __init__(self):
        self.seconds = 0.0

    def __call__(self):
        return self.seconds

    def run(self, seconds):
        self.seconds += seconds
        return seconds


def test_timed_parts_follow_each_group(monkeypatch):
    clock = ChildClock()
    monkeypatch.setattr(model, "children_cpu", clock)
    parts = {}
    assert model.timed(parts, "short", clock.run, 20.0) == 20.0
    model.timed(parts, "long", clock.run, 70.0)
    model.timed(parts, "short", clock.run, 30.0)
    assert parts == {"short": 50.0, "long": 70.0}


def test_timed_counts_a_failed_run(monkeypatch):
    clock = ChildClock()
    monkeypatch.setattr(model, "children_cpu", clock)
    parts = {}

    def failing():
        clock.run(40.0)
        raise model.BenchError("no figure")

    with pytest.raises(model.BenchError):
        model.timed(parts, "failing", failing)
    assert parts == {"failing": 40.0}


def test_parts_are_not_split_beside_other_runs():
    lines = []
    model.log_parts(lines.append, {"kicks": 120.0}, 300.0, False)
    assert len(lines) == 1 and "not split" in lines[0]
    lines.clear()
    model.log_parts(lines.append, {"kicks": 120.0, "dividers": 60.0}, 300.0, True)
    assert any("kicks" in line and "2.00" in line for line in lines)
    assert any("other" in line and "2.00" in line for line in lines)


# ------------------------------------------------------------------------------
# Operating-point options
# ------------------------------------------------------------------------------
def test_source_stepping_goes_first():
    text = "* deck\n.options method=trap klu\n.tran 1p 1n\n.end\n"
    placed = model.source_first(text)
    assert ".options method=trap noopiter gminsteps=0 klu\n" in placed
    assert placed.count(".options") == 1


@pytest.mark.parametrize("text", ["* deck\n.tran 1p 1n\n.end\n",
                                  "* deck\n.options method=trap\n.options method=trap\n.end\n"])
def test_source_first_needs_one_options_line(text):
    with pytest.raises(model.BenchError):
        model.source_first(text)


# ------------------------------------------------------------------------------
# Supply runs and supply jitter
# ------------------------------------------------------------------------------
def ripple(pp):
    return {"quiet_pp_ps": 1.0, "quiet_rms_ps": 0.2, "ripple_pp_ps": pp, "own_rms_ps": 0.5}


@pytest.mark.parametrize("values", [(2.0, 3.0, 5.0), (5.0, 3.0, 2.0)])
def test_supply_jitter_is_the_worst_ratio(values):
    found = model.supply_figures(dict(zip((12, 14, 16), map(ripple, values))))
    assert found["supply_jitter_pp_ps"] == 5.0
    assert found["supply_jitter_x12_pp_ps"] == values[0]
    assert found["supply_jitter_x16_pp_ps"] == values[2]
    assert found["locked_jitter_pp_ps"] == 1.0


def test_supply_jitter_without_the_middle_ratio_fails():
    with pytest.raises(model.BenchError, match="x14"):
        model.supply_figures({12: ripple(2.0), 16: ripple(3.0)})


def test_supply_runs_share_one_deck_form():
    long = model.supply_deck((6, 16, 32), 0.7, 0.7, 14e-9)
    short = model.supply_deck((6, 16, 32), 0.71, 0.71, model.RIPPLE_SETTLE)
    ripple_line = [line for line in long.splitlines() if line.startswith("Vdd ")]
    assert ripple_line == ["Vdd avdd 0 SIN(0.7 0.01 1e+08 3.000e-09)"]
    assert "Vdd avdd 0 SIN(0.71 0.01 1e+08 3.000e-09)" in short
    assert long.count("noopiter gminsteps=0") == 1


def test_window_frequency():
    rises = np.arange(40) * 0.25e-9
    assert model.window_frequency(rises, 2e-9, 3e-9) == pytest.approx(4e9)
    with pytest.raises(model.BenchError, match="three"):
        model.window_frequency(rises, 2e-9, 2.3e-9)


# ------------------------------------------------------------------------------
# Quadrature detector run
# ------------------------------------------------------------------------------
def test_clock_sources_rise_at_their_phase():
    period = 1 / model.QEC_RATE
    ramp = model.QEC_EDGE / 0.8
    early = model.clock_source("q", "q", 0.25 * period, 0.7).split()
    late = model.clock_source("qb", "qb", 0.75 * period, 0.7).split()
    assert early[3:5] == ["PULSE(0", "0.7"]
    assert float(early[5]) == pytest.approx(0.25 * period)
    # a clock whose rise lies in the second half starts high and falls first
    assert late[3:5] == ["PULSE(0.7", "0"]
    assert float(late[5]) == pytest.approx(0.25 * period)
    assert float(late[8]) == pytest.approx(period / 2 - ramp)


def test_detector_deck_holds_each_copy_in_its_chop_state():
    text = model.qec_deck(0.7)
    copies = [line.split() for line in text.splitlines() if line.startswith("Xqec")]
    assert len(copies) == 2 * len(model.QEC_ERRORS)
    assert [words[6] for words in copies] == ["0"] * 3 + ["avdd"] * 3
    # Q late by 4 degrees with chop low: xor_q averages (90 + 4) / 180 of vdd
    assert f".ic v(xqec2.average_q)={0.7 * 94 / 180:.6f}" in text
    assert f".ic v(xqec5.average_q)={0.7 * 86 / 180:.6f}" in text


def test_xor_differences_over_whole_periods():
    window, _ = model.qec_timing()
    time = np.linspace(0, window[1] + 1e-10, 4001)
    data = {"time": time}
    for k, (error, chop) in enumerate(model.qec_copies()):
        data[f"v(xqec{k}.xor_q)"] = np.full_like(time, 0.35 + (-1) ** chop * error * 1e-3)
        data[f"v(xqec{k}.xor_qb)"] = np.full_like(time, 0.35)
    found = model.xor_differences(data, window)
    assert found[(4.0, 0)] == pytest.approx(4e-3)
    assert found[(4.0, 1)] == pytest.approx(-4e-3)
    with pytest.raises(KeyError):
        model.xor_differences({"time": time}, window)


@pytest.mark.parametrize("bits, bracket", [
    ([0, 0, 0, 1, 1], (2e-3, 3e-3)),
    ([0, 0, None, 1, 1], (1e-3, 3e-3)),
])
def test_flip_bracket(bits, bracket):
    differences = [0.0, 1e-3, 2e-3, 3e-3, 4e-3]
    decisions = [(None if bit is None else bool(bit), None) for bit in bits]
    assert model.flip_bracket(differences, decisions, "t") == pytest.approx(bracket)


@pytest.mark.parametrize("bits", [[1, 1, 0, 0, 0], [0, 1, 0, 1, 1], [0, 0, 0, 0, 0],
                                  [0, None, None, None, 1]])
def test_flip_bracket_without_one_clean_rise_fails(bits):
    decisions = [(None if bit is None else bool(bit), None) for bit in bits]
    with pytest.raises(model.BenchError):
        model.flip_bracket([0.0, 1e-3, 2e-3, 3e-3, 4e-3], decisions, "t")


def test_offset_grids_hold_no_balanced_copy():
    assert all(abs(value) > 1e-4 for value in model.QEC_COARSE)
    fine = model.fine_grid(-1e-3, 1e-3)
    assert len(fine) == model.QEC_FINE
    assert all(abs(value) > 1e-4 for value in fine)
    assert -1e-3 < min(fine) and max(fine) < 1e-3
    assert np.allclose(np.diff(fine), 2e-3 / model.QEC_FINE)


# ------------------------------------------------------------------------------
# Comparator offset decks
# ------------------------------------------------------------------------------
def offset_text():
    return (".tran 2.000e-11 2.2000e-09 0 2.000e-11\n")


def test_offset_deck_steps_down_until_it_runs(monkeypatch):
    tried = []

    def fake_run(rundir, tag, text):
        tried.append(text.split()[1])
        if len(tried) < 3:
            raise RuntimeError("ngspice failed")
        return pathlib.Path(rundir) / tag

    monkeypatch.setattr(model, "run_deck", fake_run)
    folder = model.offset_deck_run(pathlib.Path("/run"), "qec_offset_coarse", offset_text())
    assert tried == ["2.000e-11", "1.000e-11", "5.000e-12"]
    assert folder == pathlib.Path("/run/qec_offset_coarse")


def test_offset_deck_fails_after_its_last_step(monkeypatch):
    def fake_run(rundir, tag, text):
        raise RuntimeError("ngspice failed")

    monkeypatch.setattr(model, "run_deck", fake_run)
    with pytest.raises(RuntimeError):
        model.offset_deck_run(pathlib.Path("/run"), "qec_offset_fine", offset_text())


def test_offset_deck_without_its_step_fails():
    with pytest.raises(model.BenchError):
        model.offset_deck_run(pathlib.Path("/run"), "qec_offset_fine", ".tran 1e-11 2e-9\n")


# ------------------------------------------------------------------------------
# Cold starts, relocks and their watches
# ------------------------------------------------------------------------------
def watched_start(lock_us, drops=0, low=0, relocks=()):
    found = {"settled": 1.0, "lock_time_us": lock_us, "alignment_ns": 0.1,
             "watched": float(model.WATCH_CYCLES * (1 + len(relocks))),
             "lock_drops": float(drops), "lock_low_cycles": float(low), "loss_cycles": 0.0,
             "slips": 0.0}
    for number, (ratio, relock_us) in enumerate(relocks, start=1):
        found[f"relock_{number}_settled"] = 1.0
        found[f"relock_{number}_x{ratio}_us"] = relock_us
    return found


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_cold_figures_take_the_worst_and_sum_the_watches(order):
    starts = [watched_start(7.1, drops=2, low=30, relocks=((16, 6.4), (12, 6.2))),
              watched_start(8.3),
              watched_start(6.9, drops=1, low=5)]
    found = model.cold_figures({f"cold_{k}": starts[k] for k in order}, lambda text: None)
    assert found["lock_time_us"] == pytest.approx(8.3)
    assert found["lock_time_min_us"] == pytest.approx(6.9)
    assert found["lock_starts"] == 3
    assert found["lock_drops"] == 3
    assert found["lock_low_cycles"] == 35
    assert found["relock_time_us"] == pytest.approx(6.4)
    assert found["relock_time_min_us"] == pytest.approx(6.2)


def test_unsettled_start_counts_at_the_bound():
    starts = {"cold_a": watched_start(7.0), "cold_b": {"settled": 0.0}}
    found = model.cold_figures(starts, lambda text: None)
    assert found["lock_time_us"] == pytest.approx(model.COLD_LIMIT * model.REF_PERIOD * 1e6)
    assert "relock_time_us" not in found


def test_unsettled_relock_counts_at_the_bound():
    start = watched_start(7.0, relocks=((16, 6.4),))
    start["relock_2_settled"] = 0.0
    found = model.cold_figures({"cold_a": start}, lambda text: None)
    assert found["relock_time_us"] == pytest.approx(model.COLD_LIMIT * model.REF_PERIOD * 1e6)


def test_short_watch_fails():
    start = watched_start(7.0)
    start["watched"] = model.WATCH_CYCLES - 1.0
    with pytest.raises(model.BenchError, match="watched"):
        model.cold_figures({"cold_a": start}, lambda text: None)


def test_watch_without_drops_fails():
    start = watched_start(7.0)
    del start["lock_drops"]
    with pytest.raises(model.BenchError, match="lock_drops"):
        model.cold_figures({"cold_a": start}, lambda text: None)


def test_no_cold_start_fails():
    with pytest.raises(model.BenchError, match="no cold start"):
        model.cold_figures({}, lambda text: None)


# ------------------------------------------------------------------------------
# Long locked runs
# ------------------------------------------------------------------------------
def held_run(drops=0, low=0, losses=0, slips=0, held=None):
    return {"settled": 1.0, "lock_time_us": 7.0,
            "held": float(model.HELD_CYCLES if held is None else held),
            "lock_drops": float(drops), "lock_low_cycles": float(low),
            "loss_cycles": float(losses), "slips": float(slips)}


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_held_figures_sum_every_run(order):
    runs = [held_run(), held_run(drops=2, low=152), held_run(drops=1, low=76, losses=3),
            held_run(slips=1)]
    found = model.held_figures({f"held_{k}": runs[k] for k in order}, lambda text: None)
    assert found == {"held_cycles": 4 * model.HELD_CYCLES, "held_lock_drops": 3,
                     "held_lock_low_cycles": 228, "held_loss_cycles": 3, "held_slips": 1}


def test_held_figures_need_every_run():
    runs = {f"held_{k}": held_run() for k in range(len(model.HELD_SEEDS) - 1)}
    with pytest.raises(model.BenchError, match="locked runs"):
        model.held_figures(runs, lambda text: None)
    with pytest.raises(model.BenchError, match="locked runs"):
        model.held_figures({}, lambda text: None, 0)


def test_unsettled_held_run_fails():
    runs = {f"held_{k}": held_run() for k in range(len(model.HELD_SEEDS))}
    runs["held_0"] = {"settled": 0.0}
    with pytest.raises(model.BenchError, match="no settled lock"):
        model.held_figures(runs, lambda text: None)


def test_short_held_run_fails():
    runs = {f"held_{k}": held_run() for k in range(len(model.HELD_SEEDS))}
    runs["held_1"] = held_run(held=model.HELD_CYCLES - 1)
    with pytest.raises(model.BenchError, match="cycles held"):
        model.held_figures(runs, lambda text: None)


def test_held_run_without_drops_fails():
    runs = {f"held_{k}": held_run() for k in range(len(model.HELD_SEEDS))}
    del runs["held_2"]["lock_drops"]
    with pytest.raises(model.BenchError, match="lock_drops"):
        model.held_figures(runs, lambda text: None)


def test_locked_windows_with_lock_high(tmp_path):
    shutil.copy(CASES / "lock_windows_good.txt", tmp_path / "windows.txt")
    found = model.locked_windows(tmp_path, "noise_x14", lambda text: None)
    assert (found["run_max"], found["balance_max"]) == (47, 44)


def test_missing_lock_windows_fail(tmp_path):
    with pytest.raises(OSError):
        model.locked_windows(tmp_path, "noise_x14", lambda text: None)


def test_garbled_lock_windows_fail(tmp_path):
    shutil.copy(CASES / "lock_windows_garbled.txt", tmp_path / "windows.txt")
    with pytest.raises(model.BenchError, match="lock windows"):
        model.locked_windows(tmp_path, "noise_x14", lambda text: None)

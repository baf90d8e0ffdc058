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

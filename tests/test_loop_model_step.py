# ==============================================================================
# test_loop_model_step.py  Tests of the loop bench's model step
# ==============================================================================
import pathlib
import shutil
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "loop"))
import loop as bench  # noqa: E402

CONDITION = {"vdd": 0.7, "temp": 25.0, "rfac": 1.0, "cfac": 1.0}
FOUND     = {"bias": 5, "medium": 3, "fine": 31.7}
LEVEL     = {"error": 0.05, "high_cycles": 6, "preset": 31.75}

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="no iverilog")


def model_crossing(tmp_path, step, first_ps=11.0):
    found = dict(FOUND, step=step)
    image = bench.step_params(tmp_path / "model", "tt", CONDITION, 14, found, LEVEL, 0.65)
    errors = np.concatenate([[first_ps], np.linspace(8.0, -2.0, 29)]) * 1e-12
    model_time, _ = bench.model_step(image, tmp_path, "tt", 14, found, LEVEL, errors,
                                     (0.0, 0.0), "test", lambda text: None)
    lags = np.loadtxt(tmp_path / "model_errors.txt")[:, 1]
    return model_time, lags


@needs_icarus
def test_step_params_hold_only_the_step_case(tmp_path):
    found = dict(FOUND, step=2.8e-4)
    bench.step_params(tmp_path / "model", "tt", CONDITION, 14, found, LEVEL, 0.65)
    text = (tmp_path / "model" / "fitted_params.svh").read_text()
    # the fine step at the preset is the trials' step
    fraction = float(text.split("fine_cell_frac")[1].split("=")[1].split(";")[0])
    preset = FOUND["fine"] + LEVEL["error"]
    assert fraction / (1 + preset * fraction) == pytest.approx(2.8e-4, rel=1e-6)
    assert "div_high_cycles[1]      = 6;" in text
    assert "div_high_cycles[0]      = 0;" in text
    assert "bbpd_offset_ps          = 0.650;" in text
    assert "medium_bit_frac[4]      = 0.0;" in text


@needs_icarus
def test_model_step_starts_at_the_transistor_error_and_scales_with_the_step(tmp_path):
    base, lags = model_crossing(tmp_path / "base", 2.8e-4)
    assert lags[0] == pytest.approx(11e-12, abs=0.05e-12)
    assert 20.0 < base < 28.0

    # a fine step twice as large crosses zero much sooner
    doubled, _ = model_crossing(tmp_path / "doubled", 5.6e-4)
    assert doubled < 0.7 * base


def test_detector_zero_from_the_run_decisions():
    # early up to 1.6 ps, late from 1.9 ps: the run's detector flips at 1.75 ps
    errors = np.array([14.1, 8.5, 3.2, 1.5, 1.6, 2.0, 1.9, 2.1]) * 1e-12
    decided = np.array([0, 0, 0, 1, 1, 0, 0, 0])
    assert bench.detector_zero(errors, decided) == pytest.approx(1.75e-12)
    with pytest.raises(ValueError):
        bench.detector_zero(errors, np.zeros(8, dtype=int))


def step_trace(errors):
    ref = 12e-9 + 4e-9 * np.arange(errors.size)
    time = np.linspace(0.0, ref[-1] + 2e-9, 400)
    return {"part": "step run", "ref": ref, "time": time, "current": np.full(time.size, -1e-3),
            "decided": (errors < 0).astype(int)}


def test_step_run_holds_its_cycles_after_the_crossing():
    # crossing at cycle 10.5; the run must go on for SHORT_HOLD - 1 cycles after cycle 11
    errors = np.concatenate([np.linspace(10.5, 0.5, 11), [-0.5, -0.4, 0.3, -0.2]]) * 1e-12
    figures = bench.lock_figures({}, errors, step_trace(errors), 0.0, 0.7, False,
                                 lambda text: None)
    assert figures["zero_crossing_cycle"] == pytest.approx(10.5)
    assert figures["power_mw"] == pytest.approx(0.7)
    with pytest.raises(RuntimeError, match="after its zero crossing"):
        bench.lock_figures({}, errors[:13], step_trace(errors[:13]), 0.0, 0.7, False,
                           lambda text: None)


def test_step_run_that_never_crosses_fails():
    errors = np.linspace(10.0, 4.0, 20) * 1e-12
    with pytest.raises(ValueError, match="keeps its sign"):
        bench.lock_figures({}, errors, step_trace(errors), 0.0, 0.7, False, lambda text: None)


def test_simulated_cycles_counts_captured_edges():
    # reference rising every 4 ns from 1 ns; the run ends 1 ns after the edge at 25 ns
    time = np.arange(0.0, 26e-9, 1e-12)
    clock = 0.7 * (((time - 1e-9) % 4e-9) < 2e-9) * (time >= 1e-9)
    data = {"time": time, "v(ref_clk)": clock}
    assert bench.simulated_cycles(data, 0.7, 4e-9, 64) == 5
    assert bench.simulated_cycles(data, 0.7, 4e-9, 3) == 3
    assert bench.simulated_cycles(data, 0.7, 30e-9, 64) == 0

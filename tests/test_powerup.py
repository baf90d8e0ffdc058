# ==============================================================================
# test_powerup.py     Tests of the power-up bench's figures
# ==============================================================================
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "powerup"))
import powerup  # noqa: E402

TIMES  = {"t_ramp": 100e-9, "t_up": 4e-6, "t_down": 5e-6, "t_open": 6e-6, "t_stop": 10e-6}
CLOSED = 1.7e-3
OPENED = 1.698e-3
TAU    = 30e-9


def wave(step=-0.001):
    """Array current: rises after the ramp, steps 7 to 22 units and back, then releases."""
    time = np.sort(np.concatenate([np.linspace(0, 10e-6, 20001),
                                   np.array([4e-6, 5e-6, 6e-6]) + 1e-12]))
    current = CLOSED * (1 - np.exp(-np.clip(time - 60e-9, 0, None) / TAU))
    high = CLOSED * 22 / 7
    up = (time >= 4e-6) & (time < 5e-6)
    current[up] = high + (CLOSED - high) * np.exp(-(time[up] - 4e-6) / TAU)
    down = (time >= 5e-6) & (time < 6e-6)
    current[down] = CLOSED + (high - CLOSED) * np.exp(-(time[down] - 5e-6) / (2 * TAU))
    after = time >= 6e-6
    current[after] = CLOSED * (1 + step) + (OPENED - CLOSED * (1 + step)) * \
        (1 - np.exp(-(time[after] - 6e-6) / 32e-6))
    return {"time": time, "leg": current}


def test_timeline_of_the_deck():
    found = powerup.timeline((ROOT / "benches" / "powerup" / "powerup.sp").read_text())
    assert found == pytest.approx(TIMES)


def test_missing_parameter_fails():
    text = (ROOT / "benches" / "powerup" / "powerup.sp").read_text().replace(".param t_open", "* ")
    with pytest.raises(ValueError, match="t_open"):
        powerup.timeline(text)


def test_known_settling_and_release():
    found = powerup.figures(wave(), TIMES, CLOSED, OPENED)
    assert found["powerup_s"] == pytest.approx(TAU * np.log(200) - 40e-9, rel=0.02)
    assert found["bias_up_s"] == pytest.approx(TAU * np.log(200 * 15 / 22), rel=0.02)
    assert found["bias_down_s"] == pytest.approx(2 * TAU * np.log(200 * 15 / 7), rel=0.02)
    assert found["unit_ratio"] == pytest.approx(0.0, abs=1e-6)
    assert found["release_step"] == pytest.approx(-0.001, abs=2e-5)
    assert found["closed_to_open"] == pytest.approx(OPENED / CLOSED - 1)
    assert found["release_drift"] < 0


def test_release_step_sign():
    assert powerup.figures(wave(step=0.002), TIMES, CLOSED, OPENED)["release_step"] > 0
    assert powerup.figures(wave(step=-0.002), TIMES, CLOSED, OPENED)["release_step"] < 0


def test_unsettled_power_up_fails():
    data = wave()
    data["leg"] = np.where(data["time"] < 4.5e-6, 0.9 * data["leg"], data["leg"])
    with pytest.raises(ValueError, match="outside"):
        powerup.figures(data, TIMES, CLOSED, OPENED)

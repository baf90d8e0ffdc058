# ==============================================================================
# test_clock.py       Tests of duty, I/Q phase and whole-cycle averages
# ==============================================================================
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from measure import clock, waves  # noqa: E402

CASES  = pathlib.Path(__file__).resolve().parent / "cases"
PERIOD = 1 / 3.5e9
VDD    = 0.7
EDGE   = 20e-12
STOP   = 6e-9


def time_axis():
    steps = np.random.default_rng(3).uniform(0.5e-12, 3e-12, 6000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time < STOP]


def square(time, duty, delay):
    """A clock with linear edges of EDGE, rising at delay plus whole periods."""
    phase = np.mod(time - delay, PERIOD)
    high = duty * PERIOD
    rise = np.clip(phase / EDGE, 0, 1)
    fall = np.clip((phase - high) / EDGE, 0, 1)
    return VDD * (rise - fall)


def analog_xor(first, second):
    a, b = first / VDD, second / VDD
    return VDD * (a + b - 2 * a * b)


# duty

@pytest.mark.parametrize("duty", [0.47, 0.50, 0.535])
def test_duty_known(duty):
    time = time_axis()
    found = clock.duty_pct(time, square(time, duty, 0.1e-9), VDD / 2, 1e-9, 5e-9)
    assert found == pytest.approx(100 * duty, abs=0.01)


def test_duty_of_inverse_is_complement():
    time = time_axis()
    wave = square(time, 0.46, 0.1e-9)
    assert clock.duty_pct(time, VDD - wave, VDD / 2, 1e-9, 5e-9) == pytest.approx(54.0, abs=0.01)


def test_duty_window_without_cycles_fails():
    time = time_axis()
    with pytest.raises(ValueError, match="rising edges"):
        clock.duty_pct(time, np.full_like(time, VDD), VDD / 2, 1e-9, 5e-9)


def test_duty_glitch_fails():
    time = time_axis()
    wave = square(time, 0.5, 0.1e-9)
    wave[(time > 1.86e-9) & (time < 1.864e-9)] = 0.0
    with pytest.raises(ValueError, match="falling edges|glitch"):
        clock.duty_pct(time, wave, VDD / 2, 1e-9, 5e-9)


def test_duty_backward_window_fails():
    time = time_axis()
    with pytest.raises(ValueError, match="forward"):
        clock.duty_pct(time, square(time, 0.5, 0.1e-9), VDD / 2, 5e-9, 1e-9)


# I/Q phase

@pytest.mark.parametrize("error", [-4.0, 0.0, 2.5])
def test_phase_error_rising_and_falling(error):
    time = time_axis()
    lead = square(time, 0.50, 0.1e-9)
    # Q late by the error on its rising edge, and its duty 1 % longer
    lag = square(time, 0.51, 0.1e-9 + (90 + error) / 360 * PERIOD)
    rise = clock.phase_error_deg(time, lead, lag, VDD / 2, 1e-9, 5e-9, "rise")
    fall = clock.phase_error_deg(time, lead, lag, VDD / 2, 1e-9, 5e-9, "fall")
    assert rise == pytest.approx(error, abs=0.02)
    assert fall == pytest.approx(error + 3.6, abs=0.02)


def test_phase_error_sign_follows_order():
    time = time_axis()
    first = square(time, 0.5, 0.1e-9)
    early = square(time, 0.5, 0.1e-9 + 87 / 360 * PERIOD)
    late = square(time, 0.5, 0.1e-9 + 93 / 360 * PERIOD)
    assert clock.phase_error_deg(time, first, early, VDD / 2, 1e-9, 5e-9, "rise") == \
        pytest.approx(-3.0, abs=0.02)
    assert clock.phase_error_deg(time, first, late, VDD / 2, 1e-9, 5e-9, "rise") == \
        pytest.approx(3.0, abs=0.02)
    with pytest.raises(ValueError, match="three quarters"):
        clock.phase_error_deg(time, early, first, VDD / 2, 1e-9, 5e-9, "rise")


def test_phase_error_far_clock_fails():
    time = time_axis()
    first = square(time, 0.5, 0.1e-9)
    second = square(time, 0.5, 0.1e-9 + 300 / 360 * PERIOD)
    with pytest.raises(ValueError, match="three quarters"):
        clock.phase_error_deg(time, first, second, VDD / 2, 1e-9, 5e-9, "rise")


def test_phase_error_bad_edge_fails():
    time = time_axis()
    wave = square(time, 0.5, 0.1e-9)
    with pytest.raises(ValueError, match="rise"):
        clock.phase_error_deg(time, wave, wave, VDD / 2, 1e-9, 5e-9, "both")


# whole-cycle mean

def test_cycle_mean_of_xor_gives_phase():
    time = time_axis()
    lead = square(time, 0.5, 0.1e-9)
    lag = square(time, 0.5, 0.1e-9 + 99 / 360 * PERIOD)
    xor = analog_xor(lead, lag)
    found = clock.cycle_mean(time, xor, lead, VDD / 2, 1e-9, 5e-9)
    assert found == pytest.approx(VDD * 99 / 180, abs=0.0005)


def test_cycle_mean_ignores_part_cycles():
    time = time_axis()
    lead = square(time, 0.5, 0.1e-9)
    ramp = np.where(np.mod(time - 0.1e-9, PERIOD) < PERIOD / 4, 1.0, 0.0)
    found = clock.cycle_mean(time, ramp, lead, VDD / 2, 1.05e-9, 4.93e-9)
    assert found == pytest.approx(0.25, abs=0.005)


def test_cycle_mean_from_wrdata_garbled_fails():
    with pytest.raises(ValueError):
        waves.read_wrdata(CASES / "wrdata_garbled.txt")


# worst over seeds

def test_worst_both_orders():
    assert clock.worst({1: 48.2, 2: 47.1, 3: 49.0}, "min") == (47.1, 2)
    assert clock.worst({3: 49.0, 2: 47.1, 1: 48.2}, "min") == (47.1, 2)
    assert clock.worst({1: 51.0, 2: 52.5, 3: 50.2}, "max") == (52.5, 2)
    assert clock.worst({3: 50.2, 2: 52.5, 1: 51.0}, "max") == (52.5, 2)


def test_worst_rejects_empty_and_nan():
    with pytest.raises(ValueError, match="no seeds"):
        clock.worst({}, "max")
    with pytest.raises(ValueError, match="non-finite"):
        clock.worst({1: float("nan")}, "max")
    with pytest.raises(ValueError, match="pick"):
        clock.worst({1: 1.0}, "mean")


def test_span_mean_over_one_period_anywhere():
    time = time_axis()
    lead = square(time, 0.5, 0.1e-9)
    lag = square(time, 0.5, 0.1e-9 + 84 / 360 * PERIOD)
    xor = analog_xor(lead, lag)
    for start in (1.0e-9, 1.13e-9, 2.71e-9):
        found = clock.span_mean(time, xor, start, start + PERIOD)
        assert found == pytest.approx(VDD * 84 / 180, abs=0.0005)


def test_span_mean_outside_fails():
    time = time_axis()
    with pytest.raises(ValueError, match="outside"):
        clock.span_mean(time, np.ones_like(time), 5.9e-9, 6.5e-9)


def test_mean_period_known():
    time = time_axis()
    found = clock.mean_period(time, square(time, 0.4, 0.05e-9), VDD / 2, 0.5e-9, 5.5e-9)
    assert found == pytest.approx(PERIOD, rel=1e-4)
    with pytest.raises(ValueError, match="rising edges"):
        clock.mean_period(time, np.zeros_like(time), VDD / 2, 0.5e-9, 5.5e-9)


# settling step

def decaying(k=0.64, constant=2.8e-9, settled=0.347, error0=0.045, period=1 / 3.5e9):
    time = np.linspace(0, 3e-9, 30001)
    error = error0 * np.exp(-time / constant)
    ripple = 0.05 * np.sin(2 * np.pi * time / period)
    return time, settled - k * error + ripple, error + ripple, np.sin(2 * np.pi * time / period)


def test_settled_shift_known():
    time, slow, error, clock_wave = decaying()
    step, k, constant = clock.settled_shift(time, slow, error, clock_wave, 1.5e-9, 3e-9, 3e-9)
    assert k == pytest.approx(0.64, rel=0.02)
    assert constant == pytest.approx(2.8e-9, rel=0.02)
    assert step == pytest.approx(0.64 * 0.045 * np.exp(-3e-9 / 2.8e-9), rel=0.02)


def test_settled_shift_follows_sign_of_error():
    time, slow, error, clock_wave = decaying(settled=0.30, error0=-0.02)
    step, _, _ = clock.settled_shift(time, slow, error, clock_wave, 1.5e-9, 3e-9, 3e-9)
    assert step == pytest.approx(-0.64 * 0.02 * np.exp(-3e-9 / 2.8e-9), rel=0.02)


def test_settled_shift_of_settled_wave_is_zero():
    time, slow, error, clock_wave = decaying(error0=1e-5)
    assert clock.settled_shift(time, slow, error, clock_wave, 1.5e-9, 3e-9, 3e-9)[0] == 0.0


def test_settled_shift_refuses_growing_error():
    time, slow, error, clock_wave = decaying(constant=-2.8e-9, error0=0.01)
    with pytest.raises(ValueError, match="does not decay"):
        clock.settled_shift(time, slow, error, clock_wave, 1.5e-9, 3e-9, 3e-9)


def test_settled_shift_needs_cycles():
    time, slow, error, clock_wave = decaying()
    with pytest.raises(ValueError, match="whole cycles"):
        clock.settled_shift(time, slow, error, clock_wave, 2.6e-9, 3e-9, 3e-9)

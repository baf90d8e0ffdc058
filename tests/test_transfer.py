# ==============================================================================
# test_transfer.py    Tests of the jitter transfer and bandwidth measurement
# ==============================================================================
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from measure import transfer  # noqa: E402

PERIOD = 4e-9


def first_order(tone, corner):
    return 1 / complex(1, tone / corner)


def rows_for(response, tones, amplitude=1e-12, cycles=4096):
    rows = []
    for tone in tones:
        time = np.arange(cycles) * PERIOD
        gain = response(tone)
        source = amplitude * np.sin(2 * np.pi * tone * time)
        output = amplitude * abs(gain) * np.sin(2 * np.pi * tone * time + np.angle(gain)) + 3e-12
        rows += [(tone, t, x, y) for t, x, y in zip(time, source, output)]
    return np.array(rows)


def test_phasor_of_sine_and_cosine():
    time = np.arange(1000) * PERIOD
    tone = 1e6
    assert transfer.tone_phasor(time, 2.0 * np.sin(2 * np.pi * tone * time), tone) == pytest.approx(2.0)
    found = transfer.tone_phasor(time, 2.0 * np.cos(2 * np.pi * tone * time) + 5.0, tone)
    assert found.real == pytest.approx(0.0, abs=1e-9)
    assert found.imag == pytest.approx(2.0)


def test_first_order_bandwidth_recovered():
    tones = [0.25e6 * 2 ** k for k in range(9)]
    gains = transfer.transfer_gains(rows_for(lambda f: first_order(f, 5e6), tones))
    assert dict(gains)[4e6] == pytest.approx(abs(first_order(4e6, 5e6)), rel=1e-6)
    width = transfer.bandwidth(gains)
    assert width == pytest.approx(5e6, rel=0.1)
    assert transfer.bandwidth(list(reversed(gains))) == width


def test_phasors_keep_the_lag_of_a_first_order_loop():
    tones = [1e6, 5e6, 20e6]
    found = dict(transfer.transfer_phasors(rows_for(lambda f: first_order(f, 5e6), tones)))
    assert found[5e6] == pytest.approx(complex(0.5, -0.5), abs=1e-6)
    assert abs(1 - found[20e6]) == pytest.approx(abs(1 - first_order(20e6, 5e6)), rel=1e-6)


def test_loop_gains_split_reference_and_oscillator():
    tones = [0.25e6 * 2 ** k for k in range(9)]
    phasors = transfer.transfer_phasors(rows_for(lambda f: first_order(f, 5e6), tones))
    frequency, oscillator, reference = transfer.loop_gains(phasors, 0.1e6, 125e6)
    assert frequency[0] == 0.1e6 and frequency[-1] == 125e6
    at_5mhz = np.interp(5e6, frequency, oscillator)
    assert oscillator[3] == pytest.approx(abs(1 - first_order(1e6, 5e6)), rel=1e-6)
    assert reference[3] == pytest.approx(abs(first_order(1e6, 5e6)), rel=1e-6)
    assert 0.5 < at_5mhz < 0.8
    # extended ends: |1 - H| in proportion to frequency below, |H| above
    assert oscillator[0] == pytest.approx(oscillator[1] * 0.4, rel=1e-9)
    assert reference[0] == reference[1]
    assert reference[-1] == pytest.approx(reference[-2] * 64e6 / 125e6, rel=1e-9)
    assert oscillator[-1] == oscillator[-2]
    reversed_order = transfer.loop_gains(list(reversed(phasors)), 0.1e6, 125e6)
    assert np.array_equal(reversed_order[1], oscillator)


@pytest.mark.parametrize("phasors, low, high, words", [
    ([(1e6, 1.0)], 0.1e6, 1e8, "two or more"),
    ([(1e6, 1.0), (1e6, 0.5)], 0.1e6, 1e8, "once"),
    ([(1e6, complex("nan")), (2e6, 0.5)], 0.1e6, 1e8, "finite"),
    ([(1e6, 1.0), (2e6, 0.5)], 1e8, 0.1e6, "band"),
])
def test_loop_gains_refuse_bad_input(phasors, low, high, words):
    with pytest.raises(ValueError, match=words):
        transfer.loop_gains(phasors, low, high)


def test_peaking_crosses_once_on_the_way_down():
    gains = [(1e6, 1.0), (2e6, 1.3), (4e6, 1.2), (8e6, 0.5), (16e6, 0.2)]
    width = transfer.bandwidth(gains)
    assert 4e6 < width < 8e6


@pytest.mark.parametrize("gains, words", [
    ([(1e6, 0.5), (2e6, 0.2)], "already lies beyond"),
    ([(1e6, 1.0), (2e6, 0.9)], "stays above"),
    ([(1e6, float("nan")), (2e6, 0.2)], "finite"),
    ([(1e6, 1.0)], "two or more"),
])
def test_bandwidth_refuses_bad_sweeps(gains, words):
    with pytest.raises(ValueError, match=words):
        transfer.bandwidth(gains)


def test_garbled_rows_fail():
    with pytest.raises(ValueError):
        transfer.transfer_gains(np.zeros((10, 3)))
    rows = rows_for(lambda f: 1.0, [1e6])
    rows[5, 3] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        transfer.transfer_gains(rows)


def test_peak_to_peak():
    assert transfer.peak_to_peak([1.0, -2.5, 0.5]) == pytest.approx(3.5)
    assert transfer.peak_to_peak([-2.5, 1.0]) == pytest.approx(3.5)
    with pytest.raises(ValueError):
        transfer.peak_to_peak([1.0])
    with pytest.raises(ValueError):
        transfer.peak_to_peak([1.0, math.inf])


# ------------------------------------------------------------------------------
# Correction time
# ------------------------------------------------------------------------------
def test_zero_crossing_of_either_sign():
    assert transfer.zero_crossing([20.0, 15.0, 10.0, 5.0, -5.0, 3.0]) == pytest.approx(3.5)
    assert transfer.zero_crossing([-20.0, -10.0, 10.0]) == pytest.approx(1.5)
    assert transfer.zero_crossing([20.0, 0.0, -1.0]) == pytest.approx(1.0)


def test_zero_crossing_about_the_detector_zero():
    # a loop settling at +0.4 ps crosses that level, not zero
    errors = [11.0, 5.0, 0.6, 0.2, 0.5, -0.3]
    assert transfer.zero_crossing(errors, 0.4) == pytest.approx(2.5)
    assert transfer.zero_crossing(errors) == pytest.approx(4.625)
    assert transfer.correction_times(errors, [11.0, 0.8, 0.0], 0.4) == pytest.approx((2.5, 1.5))
    with pytest.raises(ValueError, match="finite"):
        transfer.zero_crossing(errors, math.nan)
    with pytest.raises(ValueError, match="opposite sides"):
        transfer.correction_times([0.2, 1.0], [0.6, -1.0], 0.4)


@pytest.mark.parametrize("errors, words", [
    ([20.0, 10.0, 5.0], "keeps its sign"),
    ([0.0, 1.0], "no step"),
    ([20.0, float("nan"), -1.0], "non-finite"),
    ([20.0], "two or more"),
])
def test_zero_crossing_refuses(errors, words):
    with pytest.raises(ValueError, match=words):
        transfer.zero_crossing(errors)


# ------------------------------------------------------------------------------
# Cycle model of the step
# ------------------------------------------------------------------------------
def test_step_errors_proportional_slew():
    # Kp 1 LSB of 1 ps with no latency takes 1 ps a cycle, less the integral part
    errors = transfer.step_errors(5.5, 1.0, 1.0, 1e-6, 8, latency=0)
    np.testing.assert_allclose(errors[:6], [5.5, 4.5, 3.5, 2.5, 1.5, 0.5], atol=1e-4)
    assert transfer.zero_crossing(errors) == pytest.approx(5.5, abs=1e-3)


def test_step_errors_gain_latency_and_sign():
    base = transfer.zero_crossing(transfer.step_errors(10.0, 1.12, 0.5, 2 ** -6, 60))
    doubled = transfer.zero_crossing(transfer.step_errors(10.0, 2.24, 0.5, 2 ** -6, 60))
    later = transfer.zero_crossing(transfer.step_errors(10.0, 1.12, 0.5, 2 ** -6, 60, latency=2))
    assert 14.0 < base < 17.0
    assert doubled < 0.6 * base
    assert later == pytest.approx(base + 1.0, abs=0.3)
    # a lead is corrected from below zero
    lead = transfer.step_errors(-10.0, 1.12, 0.5, 2 ** -6, 60)
    assert lead[2] > lead[0] and transfer.zero_crossing(lead) == pytest.approx(base)


@pytest.mark.parametrize("step, lsb, kp, ki, cycles", [(0.0, 1.0, 0.5, 0.01, 10),
                                                       (10.0, 0.0, 0.5, 0.01, 10),
                                                       (10.0, 1.0, -0.5, 0.01, 10),
                                                       (10.0, 1.0, 0.5, 0.0, 10),
                                                       (math.nan, 1.0, 0.5, 0.01, 10),
                                                       (10.0, 1.0, 0.5, 0.01, 1)])
def test_step_errors_refuse(step, lsb, kp, ki, cycles):
    with pytest.raises(ValueError):
        transfer.step_errors(step, lsb, kp, ki, cycles)


# ------------------------------------------------------------------------------
# Model against transistors
# ------------------------------------------------------------------------------
def test_correction_times_known():
    model = [20.0, 19.0, 12.0, 4.0, -4.0, -10.0]
    transistor = [21.0, 20.0, 14.0, 6.0, -2.0]
    assert transfer.correction_times(model, transistor) == pytest.approx((3.5, 3.75))
    assert transfer.correction_times(transistor, model) == pytest.approx((3.75, 3.5))


def test_correction_times_refuse():
    with pytest.raises(ValueError, match="keeps its sign"):
        transfer.correction_times([20.0, 15.0, 10.0], [20.0, 5.0, -5.0])
    with pytest.raises(ValueError, match="keeps its sign"):
        transfer.correction_times([20.0, 5.0, -5.0], [20.0, 15.0, 10.0])
    with pytest.raises(ValueError, match="opposite sides"):
        transfer.correction_times([-20.0, 5.0], [20.0, -5.0])
    with pytest.raises(ValueError, match="non-finite"):
        transfer.correction_times([20.0, math.nan, -5.0], [20.0, -5.0])


def test_mismatch_against_the_transistor_run():
    assert transfer.mismatch_pct(5.0, 4.0) == pytest.approx(25.0)
    assert transfer.mismatch_pct(4.0, 5.0) == pytest.approx(20.0)
    assert transfer.mismatch_pct(3.98, 3.98) == 0.0


@pytest.mark.parametrize("model, transistor", [(4.0, 0.0), (4.0, -1.0), (-1.0, 4.0),
                                               (math.nan, 4.0), (4.0, math.inf)])
def test_mismatch_refuses(model, transistor):
    with pytest.raises(ValueError):
        transfer.mismatch_pct(model, transistor)

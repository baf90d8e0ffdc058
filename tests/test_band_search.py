# ==============================================================================
# test_band_search.py  Code search of the closed-loop bench
# ==============================================================================
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "loop"))
sys.path.insert(0, str(ROOT))
import loop as bench  # noqa: E402

TARGET = 3.5e9


def oscillator(base=2.0e9, bias_gain=0.12, medium_step=0.008, fine_step=2e-4):
    """Frequency rising with bias and falling with medium and fine codes."""
    def frequency(bias, medium, fine):
        return base * (1 + bias_gain * bias) * (1 - medium_step * medium) * (1 - fine_step * fine)
    return frequency


def measured(frequency, log=None):
    """measure() of the bench, from a frequency function, recording each call."""
    def measure(triples, kind):
        if log is not None:
            log.append((kind, list(triples)))
        return [frequency(*triple) for triple in triples]
    return measure


def brute_force(frequency):
    bias = min(b for b in range(16) if frequency(b, 0, 32) >= TARGET)
    medium = min(range(32), key=lambda m: abs(frequency(bias, m, 32) - TARGET))
    return bias, medium


# known answer
@pytest.mark.parametrize("base", [1.6e9, 2.0e9, 2.9e9])
def test_search_matches_brute_force(base):
    frequency = oscillator(base=base)
    found = bench.search_codes(measured(frequency), TARGET)
    assert (found["bias"], found["medium"]) == brute_force(frequency)
    assert frequency(found["bias"], found["medium"], found["fine"]) == pytest.approx(TARGET, rel=2e-5)
    assert 1 <= found["fine"] <= 63


def test_fine_step_is_relative_and_positive():
    found = bench.search_codes(measured(oscillator(fine_step=2e-4)), TARGET)
    assert found["step"] == pytest.approx(2e-4, rel=0.05)
    doubled = bench.search_codes(measured(oscillator(fine_step=4e-4)), TARGET)
    assert doubled["step"] == pytest.approx(4e-4, rel=0.05)


# one bias code a transient, medium and fine codes stepped
def test_trials_by_kind():
    log = []
    bench.search_codes(measured(oscillator(), log), TARGET)
    assert all(len(triples) == 1 for kind, triples in log if kind == "bias")
    assert sum(kind == "bias" for kind, _ in log) <= 5
    medium = [triples for kind, triples in log if kind == "medium"]
    assert len(medium[0]) == len(bench.MEDIUM_COARSE)
    assert sum(len(triples) for triples in medium) <= 12
    assert [kind for kind, _ in log][-1] == "fine"


# medium codes beside the interpolated one, on a binary bank with uneven bits
@pytest.mark.parametrize("target", [3.41e9, 3.5e9, 3.53e9, 3.62e9])
def test_medium_interpolation_matches_brute_force(target):
    bits = (0.0041, 0.0079, 0.0172, 0.0301, 0.0655)

    def frequency(bias, medium, fine):
        load = 1 + sum(share for k, share in enumerate(bits) if medium >> k & 1)
        return 3.75e9 / load * (1 - 2e-4 * (fine - 32))

    log = []
    bands = {code: frequency(5, code, 32) for code in range(32)}
    found = bench.search_codes(measured(frequency, log), target)
    assert found["medium"] == bench.pick_medium(bands, target)
    assert sum(len(triples) for kind, triples in log if kind == "medium") <= 8


def test_medium_candidates_stop_once_the_band_and_the_next_are_known():
    bands = {0: 3.7e9, 7: 3.51e9, 8: 3.49e9, 16: 3.3e9}
    assert bench.medium_candidates(bands, 3.5e9) == []
    assert bench.medium_candidates({0: 3.7e9, 8: 3.49e9}, 3.5e9) == [6, 7]
    assert bench.medium_candidates({0: 3.4e9, 8: 3.3e9}, 3.5e9) == [1]


def test_fastest_bias_tried_only_when_the_search_ends_there():
    log = []
    bench.search_codes(measured(oscillator(), log), TARGET)
    assert (15, 0, 32) not in [triple for kind, triples in log for triple in triples]
    log = []
    found = bench.search_codes(measured(oscillator(base=1.28e9), log), TARGET)
    assert found["bias"] == 15
    assert [triples for kind, triples in log if kind == "bias"][-1] == [(15, 0, 32)]


# nearer band picked from either side
@pytest.mark.parametrize("offset, expected", [(+0.002, 1), (-0.002, 0)])
def test_nearer_medium_band(offset, expected):
    step = 0.008

    def frequency(bias, medium, fine):
        top = TARGET * (1 + step / 2 + offset) if bias >= 3 else TARGET * 0.5
        return top * (1 - step * medium) * (1 - 2e-4 * (fine - 32))

    found = bench.search_codes(measured(frequency), TARGET)
    assert found["bias"] == 3
    assert found["medium"] == expected


# inputs that must fail
def test_fastest_band_below_target_fails():
    with pytest.raises(RuntimeError, match="below the target"):
        bench.search_codes(measured(oscillator(base=0.5e9)), TARGET)


def test_fine_bank_of_wrong_sign_fails():
    with pytest.raises(RuntimeError, match="does not slow"):
        bench.search_codes(measured(oscillator(fine_step=-2e-4)), TARGET)


def test_fine_code_out_of_range_fails():
    with pytest.raises(RuntimeError, match="outside the fine range"):
        bench.search_codes(measured(oscillator(fine_step=1e-6)), TARGET)


# trial layout
def test_trial_layout_windows_end_segments():
    starts, stop, windows = bench.trial_layout(3, 8e-9, 2e-9, 1.5e-9)
    assert starts == [0.0, 8e-9, 10e-9]
    assert stop == pytest.approx(12e-9)
    assert windows == [pytest.approx((6.5e-9, 8e-9)), pytest.approx((8.5e-9, 10e-9)),
                       pytest.approx((10.5e-9, 12e-9))]


# stalled runs are repeated with a finer step
def test_tran_line_takes_a_new_maximum_step():
    deck = "* title\n.tran 1p 8.000000e-09 0 5.000e-12\n.control\nrun\n"
    text = bench.TRAN_LINE.sub(lambda found: f"{found.group(1)} 2.000e-12", deck)
    assert ".tran 1p 8.000000e-09 0 2.000e-12\n" in text
    assert text.count(".tran") == 1

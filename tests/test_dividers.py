# ==============================================================================
# test_dividers.py    Tests of the divider bench measurements
# ==============================================================================
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches" / "dividers"))
import recovery  # noqa: E402
import restart  # noqa: E402

VDD = 0.7


# ------------------------------------------------------------------------------
# Recovery count
# ------------------------------------------------------------------------------
def test_recovery_counts_cycles_to_main_cycle():
    sequence = "0100 1010 0101 0010 0001 1000 1100 1110".split()
    assert recovery.recovery_cycles(sequence, 6) == 4


def test_recovery_of_a_legal_start_is_zero():
    sequence = "0000 1000 1100 1110 1111 0111".split()
    assert recovery.recovery_cycles(sequence, 8) == 0


def test_recovery_rejects_a_wrong_successor():
    sequence = "0100 1010 0101 0010 0001 1100 1110".split()
    assert recovery.recovery_cycles(sequence, 6) is None


def test_recovery_needs_main_cycle_steps_after_entry():
    sequence = "0100 1010 0101 0010 0001 1000".split()
    assert recovery.recovery_cycles(sequence, 6) is None


def test_recovery_rejects_a_second_loop():
    sequence = "0101 0010 1001 0100 1010 0101 0010 1001".split()
    assert recovery.recovery_cycles(sequence, 6) is None


def test_illegal_states_complement_the_main_cycle():
    for mode, cycle in recovery.MAIN_CYCLE.items():
        starts = recovery.illegal(mode)
        assert len(starts) + len(cycle) == 16
        assert not set(starts) & set(cycle)


def test_state_decode_follows_node_polarity():
    time = np.array([0.0, 1.0, 2.0])
    table = {"time": time,
             "v(xs.stage1)": np.full(3, VDD),
             "v(xs.stage2_b)": np.full(3, VDD),
             "v(xs.bit3)": np.zeros(3),
             "v(xs.stage4_b)": np.zeros(3)}
    assert recovery.sampled_states(table, "s", VDD, [0.5]) == ["1001"]


def test_state_decode_needs_every_node():
    table = {"time": np.array([0.0, 1.0]), "v(xs.stage1)": np.zeros(2)}
    with pytest.raises(KeyError):
        recovery.sampled_states(table, "s", VDD, [0.5])


# ------------------------------------------------------------------------------
# Restart latency
# ------------------------------------------------------------------------------
def square(time, rises, width):
    """A wave that is high for width after each rise, with 1 ps edges."""
    wave = np.zeros_like(time)
    for rise in rises:
        wave[(time >= rise) & (time < rise + width)] = VDD
    return wave


def chain_table(ratio, delay):
    """Releases of the bench, a dclk at the ratio, div a fixed delay after catch."""
    period = restart.REF_PERIOD / ratio
    released = np.array(restart.releases(ratio))
    time = np.arange(0, released[-1] + restart.TRIAL, 1e-12)
    clock = 0.1e-9 + period * np.arange(int(time[-1] / period))
    divided = [clock[clock > instant][0] + delay for instant in released]
    level = np.full_like(time, VDD)
    for instant in released:
        level[(time >= instant) & (time < instant + 3e-9)] = 0
    return {"time": time, "v(div_restart)": level,
            "v(dclk)": square(time, clock, period / 2),
            "v(div)": square(time, divided, 1e-9)}


def test_trials_read_gap_and_delay():
    period = restart.REF_PERIOD / 16
    found = restart.trials(chain_table(16, 45e-12), VDD)
    assert found.shape == (restart.PHASES, 2)
    assert np.allclose(found[:, 1], 45e-12, atol=2e-12)
    assert np.all((found[:, 0] > 0) & (found[:, 0] <= period))


def test_trials_need_every_release():
    table = chain_table(16, 45e-12)
    table["v(div_restart)"][:] = VDD
    with pytest.raises(RuntimeError):
        restart.trials(table, VDD)


def test_bounds_from_a_missed_and_a_caught_release():
    period = 0.25e-9
    delay = 45e-12
    found = np.array([[2e-12, delay + period], [30e-12, delay], [150e-12, delay]])
    low, high = restart.latency_bounds(found, period)
    assert low == pytest.approx(delay + 2e-12)
    assert high == pytest.approx(delay + period + 30e-12)


def test_bounds_do_not_depend_on_order():
    period = 0.25e-9
    found = np.array([[150e-12, 45e-12], [30e-12, 45e-12], [2e-12, 295e-12]])
    assert restart.latency_bounds(found, period) == pytest.approx(
        restart.latency_bounds(found[::-1], period))


def test_bounds_reject_a_drifting_delay():
    found = np.array([[30e-12, 45e-12], [90e-12, 95e-12]])
    with pytest.raises(RuntimeError):
        restart.latency_bounds(found, 0.25e-9)


def test_bounds_widen_by_a_small_drift():
    period = 0.25e-9
    found = np.array([[30e-12, 51e-12], [150e-12, 45e-12]])
    low, high = restart.latency_bounds(found, period)
    assert low == pytest.approx(45e-12)
    assert high == pytest.approx(51e-12 + period + 30e-12)


def test_landing_counts_half_cycles():
    assert restart.landing(2.3e-9, 1) == pytest.approx(0.3e-9)
    assert restart.landing(1.7e-9, 1) == pytest.approx(-0.3e-9)

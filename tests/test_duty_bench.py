# ==============================================================================
# test_duty_bench.py  I to Q duty difference and spread of the duty bench
# ==============================================================================
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "duty"))
import duty as bench  # noqa: E402


def duties(i, q, ib=50.0, qb=50.0):
    return {"clk_i": i, "clk_q": q, "clk_ib": ib, "clk_qb": qb}


# ------------------------------------------------------------------------------
# I to Q difference
# ------------------------------------------------------------------------------
def test_difference_is_i_less_q():
    assert bench.iq_difference(duties(50.6, 49.8)) == pytest.approx(0.8)
    assert bench.iq_difference(duties(49.8, 50.6)) == pytest.approx(-0.8)


def test_difference_ignores_the_complements():
    assert bench.iq_difference(duties(50.0, 50.0, 53.0, 47.0)) == pytest.approx(0.0)


def test_difference_without_q_fails():
    with pytest.raises(KeyError):
        bench.iq_difference({"clk_i": 50.0, "clk_ib": 50.0})


def test_difference_of_nan_fails():
    with pytest.raises(ValueError):
        bench.iq_difference(duties(math.nan, 50.0))


# ------------------------------------------------------------------------------
# Spread over seeds
# ------------------------------------------------------------------------------
def test_sigma_known_answer():
    # 49, 50, 51: sample deviation exactly 1, not the population's 0.816
    table = {1: duties(49.0, 50.0), 2: duties(50.0, 50.0), 3: duties(51.0, 50.0)}
    found = bench.sigma_by_phase(table)
    assert found["clk_i"] == pytest.approx(1.0)
    assert found["clk_q"] == pytest.approx(0.0)
    assert set(found) == set(bench.PHASES)


def test_sigma_keeps_phases_apart():
    table = {1: duties(50.0, 49.5, 50.2, 50.0), 2: duties(50.0, 50.5, 49.8, 50.0)}
    found = bench.sigma_by_phase(table)
    assert found["clk_q"] == pytest.approx(math.sqrt(0.5))
    assert found["clk_ib"] == pytest.approx(0.4 / math.sqrt(2))
    assert found["clk_i"] == pytest.approx(0.0)


def test_sigma_of_one_seed_fails():
    with pytest.raises(ValueError):
        bench.sigma_by_phase({1: duties(50.0, 50.0)})


def test_sigma_with_missing_phase_fails():
    with pytest.raises(KeyError):
        bench.sigma_by_phase({1: duties(50.0, 50.0), 2: {"clk_i": 50.0, "clk_q": 50.0}})


def test_sigma_with_nan_fails():
    with pytest.raises(ValueError):
        bench.sigma_by_phase({1: duties(50.0, 50.0), 2: duties(50.0, 50.0, math.inf)})


# ------------------------------------------------------------------------------
# Widest difference over seeds
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_widest_difference_in_either_order(order):
    values = {1: 0.3, 2: -0.8}
    assert bench.widest_difference({seed: values[seed] for seed in order}) == \
        (pytest.approx(-0.8), 2)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_widest_positive_difference_in_either_order(order):
    values = {1: 1.2, 2: -0.8}
    assert bench.widest_difference({seed: values[seed] for seed in order}) == \
        (pytest.approx(1.2), 1)


def test_widest_of_no_seeds_fails():
    with pytest.raises(ValueError):
        bench.widest_difference({})


def test_widest_with_nan_fails():
    with pytest.raises(ValueError):
        bench.widest_difference({1: 0.2, 2: math.nan})

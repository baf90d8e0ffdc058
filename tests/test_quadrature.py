# ==============================================================================
# test_quadrature.py  Tests of the trim search, XOR slope and error floor
# ==============================================================================
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
for folder in ("benches", "benches/tuning", "benches/quadrature"):
    sys.path.insert(0, str(ROOT / folder))
sys.path.insert(0, str(ROOT))
import quadrature  # noqa: E402
from measure import clock  # noqa: E402
from measure import quadrature as qec  # noqa: E402

PERIOD = 1 / 3.5e9
VDD    = 0.7
EDGE   = 20e-12
STOP   = 3.2e-9


def time_axis():
    steps = np.random.default_rng(5).uniform(0.5e-12, 2e-12, 4000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time < STOP]


def square(time, duty, delay):
    """A clock with linear edges of EDGE, rising at delay plus whole periods."""
    phase = np.mod(time - delay, PERIOD)
    rise = np.clip(phase / EDGE, 0, 1)
    fall = np.clip((phase - duty * PERIOD) / EDGE, 0, 1)
    return VDD * (rise - fall)


def analog_xor(first, second):
    a, b = first / VDD, second / VDD
    return VDD * (a + b - 2 * a * b)


def waves(lag_deg, duty_q=0.5, chop=0):
    """Clocks with Q lagging I by 90 + lag_deg, and the detector's XOR outputs."""
    time = time_axis()
    delay = (90 + lag_deg) / 360 * PERIOD
    i, ib = square(time, 0.5, 0.0), square(time, 0.5, PERIOD / 2)
    q, qb = square(time, duty_q, delay), square(time, 1 - duty_q, delay + duty_q * PERIOD)
    if chop:
        q, qb = qb, q
    return {"time": time, "v(clk_i)": i, "v(clk_q)": q if not chop else qb,
            "v(clk_ib)": ib, "v(clk_qb)": qb if not chop else q,
            "v(xqec.xor_q)": analog_xor(i, q), "v(xqec.xor_qb)": analog_xor(i, qb)}


def errors(values):
    return dict(zip(qec.EDGES, values))


# search
def test_search_pass_rails_both_ways():
    assert qec.search_pass(lambda code: True) == ([16, 24, 28, 30, 31], 31)
    assert qec.search_pass(lambda code: False) == ([16, 8, 4, 2, 1], 0)


@pytest.mark.parametrize("null", [0.5, 7.2, 12.6, 16.4, 30.7])
def test_search_pass_finds_the_null(null):
    visits, result = qec.search_pass(lambda code: code < null)
    assert result == math.ceil(null) - 1 and len(visits) == 5


def test_raised_follows_offset_and_chop():
    assert qec.raised(3e-3, 1e-3, 0) and not qec.raised(-3e-3, 1e-3, 0)
    assert not qec.raised(3e-3, 1e-3, 1) and qec.raised(-3e-3, 1e-3, 1)
    assert not qec.raised(0.5e-3, 1e-3, 0)
    with pytest.raises(ValueError):
        qec.raised(float("nan"), 0.0, 0)


def test_chosen_code_is_the_rounded_mean():
    assert qec.chosen_code(12, 13) == 13 and qec.chosen_code(13, 12) == 13
    assert qec.chosen_code(31, 0) == 16 and qec.chosen_code(0, 0) == 0
    with pytest.raises(ValueError):
        qec.chosen_code(32, 4)


# edges
def test_worst_edge_keeps_sign_in_both_orders():
    assert qec.worst_edge(errors([0.5, -1.5, 1.0, 0.2])) == (-1.5, qec.EDGES[1])
    assert qec.worst_edge(errors([0.2, 1.0, -1.5, 0.5])) == (-1.5, qec.EDGES[2])


def test_floor_of_one_percent_duty_is_1_8_deg():
    data = waves(0.0, duty_q=0.51)
    found = quadrature.edge_errors(data, VDD, 0.3e-9, 2.9e-9)
    assert found["clk_i-clk_q rise"] == pytest.approx(0.0, abs=0.02)
    assert found["clk_i-clk_q fall"] == pytest.approx(3.6, abs=0.03)
    assert qec.floor_deg(found) == pytest.approx(1.8, abs=0.02)
    assert qec.mean_edge(found) == pytest.approx(1.8, abs=0.02)


def test_edge_errors_garbled_fail():
    with pytest.raises(ValueError, match="missing"):
        qec.floor_deg({"clk_i-clk_q rise": 1.0})
    with pytest.raises(ValueError, match="finite"):
        qec.floor_deg(errors([1.0, float("nan"), 0.0, 0.0]))


# XOR readings
@pytest.mark.parametrize("lag", [-2.0, 0.0, 1.5])
def test_xor_difference_is_vdd_over_90_a_degree(lag):
    found = quadrature.read_code(waves(lag), VDD, 1.6e-9)
    assert found["period"] == pytest.approx(PERIOD, rel=1e-3)
    assert found["difference"] == pytest.approx(VDD * lag / 90, abs=0.3e-3)
    assert qec.mean_edge(found["errors"]) == pytest.approx(lag, abs=0.03)


@pytest.mark.parametrize("chop", [0, 1])
def test_xor_slope_sign_comes_out_of_chop(chop):
    lags = [-2.0, -1.0, 0.0, 1.0, 2.5]
    readings = [quadrature.read_code(waves(lag, chop=chop), VDD, 1.6e-9) for lag in lags]
    slope = qec.xor_slope([qec.mean_edge(found["errors"]) for found in readings],
                          [found["difference"] for found in readings], chop)
    assert slope == pytest.approx(VDD / 90, rel=0.02)
    assert abs(qec.slope_deviation(slope, VDD)) < 0.02
    assert qec.slope_deviation(0.5 * VDD / 90, VDD) == pytest.approx(-0.5)


@pytest.mark.parametrize("chop", [0, 1])
def test_xor_null_of_shifted_lines(chop):
    phases = [-2.0, -1.0, 0.5, 1.5]
    sign = -1 if chop else 1
    assert qec.xor_null(phases, [sign * 7.8e-3 * (phase - 0.4) for phase in phases]) == \
        pytest.approx(0.4)
    assert qec.xor_null(phases, [sign * 7.8e-3 * (phase + 0.7) for phase in phases]) == \
        pytest.approx(-0.7)
    with pytest.raises(ValueError):
        qec.xor_null([0.1, 0.2, 0.3], [1e-3, 2e-3, 3e-3])


def test_read_code_rejects_a_long_period():
    data = waves(0.0)
    data["time"] = data["time"] * 1.2
    with pytest.raises(ValueError):
        quadrature.read_code(data, VDD, 1.6e-9)


def test_trim_step_and_its_limits():
    codes = [16, 8, 12, 14, 13]
    assert qec.trim_step(codes, [0.5 - 0.36 * code for code in codes]) == pytest.approx(-0.36)
    with pytest.raises(ValueError):
        qec.trim_step([16, 17], [0.1, 0.2])
    with pytest.raises(ValueError):
        qec.trim_step([16, 16, 17], [0.1, 0.2, 0.3])


# settling and repeat runs
def test_approach_gap():
    gaps = qec.approach_gap({1.0: 2e-3, 1.5: 1.2e-3}, {1.0: 5e-3, 1.5: 1.5e-3, 2.0: 1e-3})
    assert gaps == pytest.approx({1.0: 3e-3, 1.5: 0.3e-3})
    with pytest.raises(ValueError):
        qec.approach_gap({1.0: 0.0}, {2.0: 0.0})


def test_largest_move_in_both_orders():
    assert qec.largest_move({1: 1.0, 2: 2.0}, {1: 1.3, 2: 2.1}) == pytest.approx((0.3, 1))
    assert qec.largest_move({1: 2.0, 2: 1.0}, {1: 2.1, 2: 1.3}) == pytest.approx((0.3, 2))
    with pytest.raises(ValueError):
        qec.largest_move({1: 1.0}, {2: 1.0})
    with pytest.raises(ValueError):
        qec.largest_move({1: 1.0}, {1: float("nan")})


def test_predicted_means():
    def reading(code, chop):
        q, qb = 0.35 + 1.4e-3 * (code - 12), 0.35 - 1.4e-3 * (code - 12)
        return {"q": qb, "qb": q} if chop else {"q": q, "qb": qb}
    readings = {(0, 16): reading(16, 0)}
    assert qec.predicted_means(readings, 0, 8) is None
    readings[(0, 8)] = reading(8, 0)
    assert qec.predicted_means(readings, 0, 12) == pytest.approx((0.35, 0.35))
    assert qec.predicted_means(readings, 1, 20) == pytest.approx(
        (reading(20, 1)["q"], reading(20, 1)["qb"]))
    assert qec.predicted_means({key: readings[key] for key in ((0, 8), (0, 16))}, 1, 16) == \
        pytest.approx((reading(16, 1)["q"], reading(16, 1)["qb"]))
    assert qec.predicted_means({(0, 16): reading(16, 0)}, 1, 16) is None
    readings[(1, 16)] = reading(16, 1)
    assert qec.predicted_means(readings, 1, 20) == pytest.approx(
        (reading(20, 1)["q"], reading(20, 1)["qb"]))

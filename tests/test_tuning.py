# ==============================================================================
# test_tuning.py      Tests of the band coverage and overlap arithmetic
# ==============================================================================
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from measure import tuning  # noqa: E402

MEDIUMS = range(4)
STEP    = 0.007                 # medium step, fraction of frequency
FINE    = 0.018                 # fine range, fraction of frequency


def band_table(bases, step=STEP, fine=FINE):
    """Bands that fall by step a medium code and by fine from fine 0 to 64."""
    table = {}
    for bias, base in bases.items():
        for medium in MEDIUMS:
            fast = base * (1 - step) ** medium
            table[(bias, medium, 0)] = fast
            table[(bias, medium, 64)] = fast * (1 - fine)
    return table


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_medium_overlap_known():
    table = band_table({0: 3.5e9})
    kind, bias, medium, worst = tuning.smallest_overlap(table, [0], MEDIUMS)
    # top of band m + 1 against the bottom of band m
    expected = 100 * ((1 - STEP) / (1 - FINE) - 1)
    assert kind == "medium"
    assert worst == pytest.approx(expected, rel=1e-9)
    assert worst == pytest.approx(1.12, abs=0.01)


def test_gap_is_negative():
    table = band_table({0: 3.5e9}, step=0.03)
    worst = tuning.smallest_overlap(table, [0], MEDIUMS)[3]
    assert worst == pytest.approx(100 * (0.97 / 0.982 - 1), rel=1e-9)
    assert worst < 0


def test_bias_overlap_known():
    # bias 1 is 1.5 % above the slowest band of bias 0's top
    slowest_top = 3.5e9
    table = band_table({0: slowest_top, 1: 0.0})
    bottom = slowest_top * 0.985
    for medium in MEDIUMS:
        fast = bottom / ((1 - STEP) ** 3 * (1 - FINE)) * (1 - STEP) ** medium
        table[(1, medium, 0)] = fast
        table[(1, medium, 64)] = fast * (1 - FINE)
    found = [item for item in tuning.overlaps(table, [0, 1], MEDIUMS) if item[0] == "bias"]
    assert len(found) == 1
    assert found[0][1] == 1
    assert found[0][3] == pytest.approx(100 * (1 / 0.985 - 1), rel=1e-9)


def test_coverage_margins_known():
    table = band_table({0: 4.2e9, 1: 4.6e9})
    table[(0, 3, 64)] = 2.85e9
    cover = tuning.coverage(table, 3.0e9, 4.0e9)
    assert cover["fmin"] == 2.85e9
    assert cover["fmax"] == 4.6e9
    assert cover["margin_low_pct"] == pytest.approx(5.0)
    assert cover["margin_high_pct"] == pytest.approx(15.0)


def test_coverage_miss_is_negative():
    table = band_table({0: 3.9e9})
    cover = tuning.coverage(table, 3.0e9, 4.0e9)
    assert cover["margin_high_pct"] == pytest.approx(-2.5)
    assert cover["margin_low_pct"] < 0


def test_touching_codes():
    table = band_table({0: 2.9e9, 1: 3.2e9, 2: 4.5e9})
    assert tuning.touching(table, [0, 1, 2], MEDIUMS, 3.0e9, 4.0e9) == [1]
    table = band_table({0: 3.05e9, 1: 4.05e9})
    assert tuning.touching(table, [0, 1], MEDIUMS, 3.0e9, 4.0e9) == [0, 1]


# ------------------------------------------------------------------------------
# Worst of unequal values, both orders
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("narrow", [0, 2])
def test_worst_medium_pair_found_in_either_place(narrow):
    table = band_table({0: 3.5e9})
    # pull band narrow + 1 down so that it barely meets band narrow
    bottom = table[(0, narrow, 64)]
    table[(0, narrow + 1, 0)] = bottom * 1.001
    table[(0, narrow + 1, 64)] = bottom * 1.001 * (1 - FINE)
    kind, bias, medium, worst = tuning.smallest_overlap(table, [0], MEDIUMS)
    assert medium == narrow + 1
    assert worst == pytest.approx(0.1, rel=1e-6)


@pytest.mark.parametrize("order", [(0.002, 0.03), (0.03, 0.002)])
def test_worst_bias_pair_in_either_order(order):
    first, second = order
    table = band_table({0: 3.0e9})
    for bias, gap in ((1, first), (2, second)):
        top = table[(bias - 1, 0, 0)]
        bottom = top / (1 + gap)
        for medium in MEDIUMS:
            fast = bottom / ((1 - STEP) ** 3 * (1 - FINE)) * (1 - STEP) ** medium
            table[(bias, medium, 0)] = fast
            table[(bias, medium, 64)] = fast * (1 - FINE)
    kind, bias, medium, worst = tuning.smallest_overlap(table, [0, 1, 2], MEDIUMS)
    assert kind == "bias"
    assert bias == (1 if first < second else 2)
    assert worst == pytest.approx(100 * min(order), rel=1e-9)


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------
def test_missing_code_fails():
    table = band_table({0: 3.5e9})
    del table[(0, 2, 64)]
    with pytest.raises(ValueError, match="no frequency"):
        tuning.overlaps(table, [0], MEDIUMS)


@pytest.mark.parametrize("bad", [math.nan, -3.5e9, 0.0, "3.5e9", math.inf])
def test_garbled_frequency_fails(bad):
    table = band_table({0: 3.5e9})
    table[(0, 1, 0)] = bad
    with pytest.raises(ValueError):
        tuning.overlaps(table, [0], MEDIUMS)
    with pytest.raises(ValueError):
        tuning.coverage(table, 3.0e9, 4.0e9)


def test_empty_or_malformed_table_fails():
    with pytest.raises(ValueError, match="empty"):
        tuning.coverage({}, 3.0e9, 4.0e9)
    with pytest.raises(ValueError, match="not"):
        tuning.coverage({(0, 1): 3.5e9}, 3.0e9, 4.0e9)
    with pytest.raises(ValueError):
        tuning.smallest_overlap(band_table({0: 3.5e9}), [], MEDIUMS)


# ------------------------------------------------------------------------------
# Sensitivities
# ------------------------------------------------------------------------------
def test_relative_slope_known_and_signed():
    # 0.3 % over 10 mV is 0.3 per volt
    up = tuning.relative_slope(3.5e9, 3.5e9 * 1.003, 0.700, 0.710)
    assert up == pytest.approx(0.3, rel=2e-3)
    down = tuning.relative_slope(3.5e9 * 1.003, 3.5e9, 0.700, 0.710)
    assert down == pytest.approx(-0.3, rel=2e-3)


def test_relative_slope_garbled_fails():
    with pytest.raises(ValueError):
        tuning.relative_slope(math.nan, 3.5e9, 0.70, 0.71)
    with pytest.raises(ValueError):
        tuning.relative_slope(3.5e9, 3.6e9, 25, 25)
    with pytest.raises(ValueError):
        tuning.relative_slope(-1.0, 3.5e9, 0.70, 0.71)


def modulated_edges(mean, depth, tone, stop, phase=0.4):
    """Rising edges of a ring whose frequency swings by depth * mean at tone."""
    time = np.linspace(0, stop, 400001)
    frequency = mean * (1 + depth * np.sin(2 * np.pi * tone * time + phase))
    cycles = np.concatenate(([0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1])
                                              * np.diff(time))))
    return np.interp(np.arange(1, int(cycles[-1])), cycles, time)


@pytest.mark.parametrize("depth", [0.002, 0.006])
def test_modulation_known_depth(depth):
    edges = modulated_edges(3.5e9, depth, 100e6, 20e-9)
    mean, peak = tuning.modulation(edges, 100e6)
    assert mean == pytest.approx(3.5e9, rel=2e-4)
    assert peak / mean == pytest.approx(depth, rel=0.03)


def test_modulation_ignores_other_tone():
    edges = modulated_edges(3.5e9, 0.004, 200e6, 20e-9)
    mean, peak = tuning.modulation(edges, 100e6)
    assert peak / mean < 0.0004


def test_modulation_garbled_fails():
    edges = modulated_edges(3.5e9, 0.004, 100e6, 20e-9)
    with pytest.raises(ValueError):
        tuning.modulation(edges[:5], 100e6)
    with pytest.raises(ValueError, match="span"):
        tuning.modulation(edges[:20], 100e6)
    broken = edges.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError):
        tuning.modulation(broken, 100e6)
    with pytest.raises(ValueError):
        tuning.modulation(edges[::-1], 100e6)


# ------------------------------------------------------------------------------
# Bands near the target range
# ------------------------------------------------------------------------------
def test_near_band_keeps_edges_and_neighbours():
    mediums = range(32)
    table = {}
    for medium in mediums:
        fast = 4.6e9 / (1 + 0.007 * medium)
        table[(0, medium, 0)] = fast
        table[(0, medium, 64)] = fast / 1.018
    chosen = tuning.near_band(table, 0, mediums, 3.0e9, 4.0e9)
    # bands below 4.12 GHz start near medium 16, and one neighbour is kept
    estimate = [tuning.estimate(table, 0, m, mediums) for m in mediums]
    first = min(m for m in mediums if estimate[m] / 1.02 <= 4.12e9)
    assert chosen[0] == first - 1
    assert chosen[-1] == 31
    assert chosen == list(range(chosen[0], 32))


def test_estimate_known_ends():
    mediums = range(32)
    table = {(0, 0, 0): 4.0e9, (0, 31, 64): 3.0e9}
    assert tuning.estimate(table, 0, 0, mediums) == pytest.approx(4.0e9)
    assert tuning.estimate(table, 0, 34, mediums) == pytest.approx(3.0e9)


def test_pairs_only_between_measured_neighbours():
    table = band_table({0: 3.5e9})
    found = tuning.overlaps(table, [0], MEDIUMS, bands={0: [0, 1, 3]})
    assert [item[2] for item in found] == [1]


# ------------------------------------------------------------------------------
# Ring windows
# ------------------------------------------------------------------------------
def ring(freq, span=2e-9, step=1e-12, level=0.2):
    time = np.arange(0.0, span, step)
    nodes = {f"n{k}": level + 0.2 * np.sin(2 * np.pi * freq * time - k * np.pi / 4)
             for k in range(8)}
    return time, nodes


@pytest.mark.parametrize("freq", [2.0e9, 4.0e9])
def test_ring_frequency_known(freq):
    time, nodes = ring(freq)
    found = tuning.ring_frequency(time, nodes, 0.2, (1e-9, 1e-9 + 1.4 / freq))
    assert found == pytest.approx(freq, rel=1e-3)


def test_ring_frequency_follows_a_moving_level():
    time, nodes = ring(3.0e9, level=0.0)
    drift = 0.05 * time / time[-1]
    nodes = {name: values + drift for name, values in nodes.items()}
    found = tuning.ring_frequency(time, nodes, drift, (1e-9, 1.5e-9))
    assert found == pytest.approx(3.0e9, rel=1e-3)


def test_ring_frequency_too_short_a_window_fails():
    time, nodes = ring(3.0e9)
    with pytest.raises(ValueError, match="whole periods"):
        tuning.ring_frequency(time, nodes, 0.2, (1e-9, 1e-9 + 1.1 / 3.0e9))
    with pytest.raises(ValueError, match="whole periods"):
        tuning.ring_frequency(time, {"n0": nodes["n0"]}, 0.2, (1e-9, 1.5e-9))


def test_ring_frequency_bad_input_fails():
    time, nodes = ring(3.0e9)
    with pytest.raises(ValueError, match="no ring node"):
        tuning.ring_frequency(time, {}, 0.2, (1e-9, 1.5e-9))
    with pytest.raises(ValueError, match="outside"):
        tuning.ring_frequency(time, nodes, 0.2, (1.8e-9, 2.5e-9))
    with pytest.raises(ValueError, match="forward"):
        tuning.ring_frequency(time, nodes, 0.2, (1.5e-9, 1.0e-9))
    with pytest.raises(ValueError, match="time axis"):
        tuning.ring_frequency(time, {"n0": nodes["n0"][:-5]}, 0.2, (1e-9, 1.5e-9))
    garbled = dict(nodes, n3=np.where(time > 1.2e-9, np.nan, nodes["n3"]))
    with pytest.raises(ValueError):
        tuning.ring_frequency(time, garbled, 0.2, (1e-9, 1.5e-9))

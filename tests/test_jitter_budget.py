# ==============================================================================
# test_jitter_budget.py  Tests of the ISF, phase-noise and jitter code
# ==============================================================================
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))
import jitter_budget  # noqa: E402
from measure import isf, phase_noise  # noqa: E402

CASES   = ROOT / "tests" / "cases"
CARRIER = 3.5e9
PERIOD  = 1 / CARRIER
VRING   = 0.4
H_DC    = 30.0          # s/C, the same number in fs/fC
H_SINE  = 120.0
H_VRING = 250.0


# ------------------------------------------------------------------------------
# Synthetic ring
# ------------------------------------------------------------------------------
def ring_waves(kicks, stop, period=PERIOD, sensitivity=None):
    """Eight node waves whose phase steps by h(phase) * charge at each kick."""
    steps = np.random.default_rng(7).uniform(0.6e-12, 1.4e-12, int(stop / 1e-12) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= stop]
    phase = time / period
    delay = 0.0
    for centre, charge, kind in sorted(kicks):
        at = ((centre - delay) / period) % 1.0
        h = sensitivity(at) if kind == "node" else H_VRING
        shift = h * charge
        delay += shift
        phase -= shift / period * 0.5 * (1 + np.tanh((time - centre) / 3e-12))
    table = {"time": time, "v(vring)": np.full_like(time, VRING)}
    for index, name in enumerate(jitter_budget.NODES):
        table[f"v({name})"] = VRING / 2 + 0.2 * np.sin(2 * np.pi * (phase - index / 8))
    return table


def sine_isf(at):
    return H_DC + H_SINE * np.sin(2 * np.pi * at)


# rms jitter of a known phase-noise shape

def test_flat_phase_noise_gives_known_jitter():
    offsets = np.geomspace(1e5, 125e6, 50)
    noise = np.full_like(offsets, 1e-10)                       # -100 dBc/Hz
    expected = math.sqrt(2 * 1e-10 * (125e6 - 1e5)) / (2 * math.pi * CARRIER)
    result = phase_noise.rms_jitter(offsets, noise, CARRIER)
    assert result == pytest.approx(expected, rel=1e-4)
    assert result * 1e12 == pytest.approx(7.187, abs=0.002)


def test_one_over_f_squared_gives_known_jitter():
    offsets = np.geomspace(1e5, 125e6, 400)
    noise = 1e-9 * (1e6 / offsets) ** 2                        # -90 dBc/Hz at 1 MHz
    area = 1e-9 * 1e12 * (1 / 1e5 - 1 / 125e6)
    expected = math.sqrt(2 * area) / (2 * math.pi * CARRIER)
    assert phase_noise.rms_jitter(offsets, noise, CARRIER) == pytest.approx(expected, rel=1e-3)


def test_reference_jitter_comes_back_through_its_own_band():
    # white timing jitter sampled at 250 MHz fills 0 to 125 MHz
    sigma = 0.5e-12
    offsets = np.geomspace(1e5, 125e6, 20)
    noise = phase_noise.reference_noise(offsets, CARRIER, sigma, 250e6)
    result = phase_noise.rms_jitter(offsets, noise, CARRIER)
    assert result == pytest.approx(sigma * math.sqrt(1 - 1e5 / 125e6), rel=1e-4)


def test_free_running_noise_has_known_level():
    # h = 100 s/C and 1e-22 A^2/Hz at 1 MHz from 3.5 GHz
    level = phase_noise.free_running([1e6], CARRIER, 100.0 ** 2, 1e-22)[0]
    expected = (2 * math.pi * CARRIER) ** 2 * 1e4 * 1e-22 / (2 * (2 * math.pi * 1e6) ** 2)
    assert level == pytest.approx(expected, rel=1e-9)
    assert phase_noise.dbc(level) == pytest.approx(-112.13, abs=0.01)


def test_accumulated_jitter_matches_its_white_level():
    offsets = np.geomspace(1e5, 125e6, 30)
    noise = 1e-10 * (1e6 / offsets) ** 2
    # L = f0^2 c / f^2, so c = 1e-10 * 1e12 / f0^2 and sigma(4 ns) = sqrt(c * 4 ns)
    expected = math.sqrt(1e-10 * 1e12 / CARRIER ** 2 * 4e-9)
    assert phase_noise.accumulated_jitter(offsets, CARRIER, noise, 4e-9) == pytest.approx(
        expected, rel=1e-9)


def test_synthesized_flat_noise_has_the_integrated_jitter():
    offsets = np.geomspace(1e5, 125e6, 50)
    level = 1e-10
    series = phase_noise.synthesize(offsets, np.full(50, level), 3.5e9, 250e6, 2 ** 16, seed=3)
    expected = phase_noise.rms_jitter(offsets, np.full(50, level), 3.5e9)
    assert phase_noise.band_rms(series, 250e6) == pytest.approx(expected, rel=0.02)
    again = phase_noise.synthesize(offsets, np.full(50, level), 3.5e9, 250e6, 2 ** 16, seed=3)
    assert np.array_equal(series, again)
    below = phase_noise.band_rms(series, 250e6, 10e3, 90e3)
    assert below < 1e-3 * expected


def test_synthesized_slope_puts_the_power_low():
    offsets = np.geomspace(1e5, 125e6, 50)
    noise = 1e-6 * (1e5 / offsets) ** 2
    series = phase_noise.synthesize(offsets, noise, 3.5e9, 250e6, 2 ** 16, seed=5)
    low = phase_noise.band_rms(series, 250e6, 1e5, 1e6)
    high = phase_noise.band_rms(series, 250e6, 1e7, 125e6)
    assert low == pytest.approx(phase_noise.rms_jitter(offsets, noise, 3.5e9, 1e5, 1e6), rel=0.05)
    assert high == pytest.approx(phase_noise.rms_jitter(offsets, noise, 3.5e9, 1e7, 125e6),
                                 rel=0.05)
    assert low > 5 * high


def test_band_rms_keeps_only_the_band():
    time = np.arange(2 ** 14) / 250e6
    tone = 250e6 / 2 ** 14 * 100                     # on a bin, near 1.5 MHz
    slow = 250e6 / 2 ** 14 * 3                       # near 46 kHz, below the band
    series = 2e-12 * np.sin(2 * np.pi * tone * time) + 5e-12 * np.sin(2 * np.pi * slow * time)
    assert phase_noise.band_rms(series, 250e6) == pytest.approx(2e-12 / math.sqrt(2), rel=1e-6)


@pytest.mark.parametrize("series, words", [
    (np.zeros(8), "16 or more"),
    (np.array([0.0] * 20 + [np.nan]), "finite"),
    (np.zeros(64), "cannot resolve"),
])
def test_band_rms_refuses_bad_series(series, words):
    with pytest.raises(ValueError, match=words):
        phase_noise.band_rms(series, 250e6)


def test_synthesis_refuses_short_noise():
    offsets = np.geomspace(1e5, 1e7, 10)
    with pytest.raises(ValueError, match="half the sample rate"):
        phase_noise.synthesize(offsets, np.full(10, 1e-10), 3.5e9, 250e6, 1024, seed=1)
    with pytest.raises(ValueError, match="not negative"):
        phase_noise.synthesize(np.geomspace(1e5, 2e8, 10), np.full(10, -1.0), 3.5e9, 250e6,
                               1024, seed=1)


def test_band_not_spanned_fails():
    offsets = np.geomspace(1e6, 125e6, 10)
    with pytest.raises(ValueError, match="span"):
        phase_noise.rms_jitter(offsets, np.full_like(offsets, 1e-10), CARRIER)


def test_negative_phase_noise_fails():
    offsets = np.geomspace(1e5, 125e6, 10)
    noise = np.full_like(offsets, 1e-10)
    noise[3] = -1e-12
    with pytest.raises(ValueError, match="not negative"):
        phase_noise.rms_jitter(offsets, noise, CARRIER)


# kick response of a known sensitivity

@pytest.mark.parametrize("sign", [1, -1])
def test_kick_shift_recovers_known_step(sign):
    centre, charge = 20.3 * PERIOD, 2e-15
    table = ring_waves([(centre, charge, "node")], 30 * PERIOD,
                       sensitivity=lambda at: sign * 150.0)
    series = isf.crossing_series(table["time"], {name: table[f"v({name})"]
                                                 for name in jitter_budget.NODES},
                                 table["v(vring)"] / 2)
    shift, residual, period = isf.kick_shift(series, centre, 1.75 * PERIOD, PERIOD)
    assert shift == pytest.approx(sign * 150.0 * charge, rel=0.01)
    assert period == pytest.approx(PERIOD, rel=1e-4)
    assert residual < 0.02e-12


def test_sensitivity_over_the_cycle_is_recovered():
    node, vring, stop, _, _, _ = jitter_budget.kick_plan(PERIOD)
    kicks = [(c, q, "node") for c, q in node] + [(c, q, "vring") for c, q in vring]
    table = ring_waves(kicks, stop, sensitivity=sine_isf)
    found = jitter_budget.sensitivity(table, node, vring, PERIOD)
    assert found["period"] == pytest.approx(PERIOD, rel=1e-4)
    np.testing.assert_allclose(found["values"], sine_isf(found["phases"]), atol=2.0)
    dc, rms = isf.statistics(found["phases"], found["values"])
    assert dc == pytest.approx(H_DC, abs=1.0)
    # 16 samples read a sine's rms about 1 % low between them
    assert rms == pytest.approx(math.sqrt(H_DC ** 2 + H_SINE ** 2 / 2), rel=0.02)
    assert found["vring_value"] == pytest.approx(H_VRING, rel=0.01)
    assert abs(found["linear"]) < 0.01
    assert abs(found["floor"]) < 0.005e-12
    assert found["caught"] == pytest.approx(1.0, abs=0.01)
    # the kicks cover the cycle
    assert np.max(np.diff(np.sort(found["phases"]))) < 0.1


def test_swapped_phase_reference_is_caught():
    # the same kicks read against n0 put every sample half a cycle off
    node, vring, stop, _, _, _ = jitter_budget.kick_plan(PERIOD)
    kicks = [(c, q, "node") for c, q in node] + [(c, q, "vring") for c, q in vring]
    table = ring_waves(kicks, stop, sensitivity=sine_isf)
    table["v(p0)"], table["v(n0)"] = table["v(n0)"], table["v(p0)"].copy()
    found = jitter_budget.sensitivity(table, node, vring, PERIOD)
    assert not np.allclose(found["values"], sine_isf(found["phases"]), atol=2.0)


def test_isf_statistics_of_a_known_shape():
    phases = np.arange(64) / 64
    dc, rms = isf.statistics(phases, 2.0 - 3.0 * np.cos(2 * np.pi * phases))
    assert dc == pytest.approx(2.0, abs=1e-3)
    assert rms == pytest.approx(math.sqrt(4 + 4.5), rel=2e-3)


def test_kick_without_crossings_fails():
    table = ring_waves([], 10 * PERIOD, sensitivity=sine_isf)
    series = isf.crossing_series(table["time"], {"p0": table["v(p0)"]},
                                 table["v(vring)"] / 2)
    with pytest.raises(ValueError, match="too few crossings"):
        isf.kick_shift(series, 9.5 * PERIOD, 1.75 * PERIOD, PERIOD)


def test_repeated_kick_phase_fails():
    with pytest.raises(ValueError, match="share one phase"):
        isf.periodic_interp([0.1, 0.1, 0.5], [1.0, 2.0, 3.0], [0.2])


# device mapping

def test_crossed_return_of_the_last_stage():
    assert jitter_budget.classify("xdco.xstage3.nmain_p_lo") == ("ring", "n0", "node")
    assert jitter_budget.classify("xdco.xstage3.nlatch_n_hi") == ("latch", "p0", "node_vring")
    assert jitter_budget.classify("xdco.xstage0.nmain_n_hi") == ("ring", "n1", "node_vring")
    assert jitter_budget.classify("xdco.xfine13.non") == ("fine", "n1", "node")
    assert jitter_budget.classify("xdco.xtrim_qb.ns0") == ("trim", "n2", "node")
    assert jitter_budget.classify("xdco.xref.rset") == ("bias_ref", None, "vring")
    assert jitter_budget.classify("xbuf_p3.nslice_n") == ("buffers", "p3", "node")


def test_unknown_device_fails():
    with pytest.raises(ValueError):
        jitter_budget.classify("xdco.xmystery.n1")
    with pytest.raises(ValueError):
        jitter_budget.classify("xref.rset")


def test_device_list_walks_the_hierarchy():
    cells = "".join(f".include {path}\n" for path in sorted((ROOT / "spice").glob("*.sp"))
                    if path.name not in ("dco.sp", "rhoquad.sp"))
    devices = jitter_budget.noisy_devices(cells, [("xdco", "dco")])
    assert "xdco.xstage3.nlatch_p_hi" in devices
    assert "xdco.xfine63.noff" in devices
    assert "xdco.xref.rset" in devices
    assert sum(1 for name in devices if ".xstage" in name) == 32


# noise files

# An ngspice ASCII noise file of three points, written out by each test.
NOISE_HEADER = """Title: * DCO device noise at phase 0.0000
Date: Mon Dec 21 03:00:00  2026
Plotname: Noise Spectral Density Curves - (V^2 or A^2)/Hz
Flags: real
No. Variables: 6
No. Points: 3
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise_n.xdco.xstage0.nmain_n_lo.id\tvoltage
\t2\tonoise_n.xdco.xstage0.nmain_n_lo.flicker\tvoltage
\t3\tonoise_n.xdco.xfine1.non\tvoltage
\t4\tonoise_n.xdco.xfine10.non\tvoltage
\t5\tonoise_spectrum\tvoltage
Values:
"""
NOISE_POINTS = ((1e5, 2e-22, 8e-21, 1e-30, 3e-30, 8.2e-21),
                (1e6, 2e-22, 8e-22, 1e-29, 3e-29, 1e-21),
                (1e7, 2e-22, 8e-23, 1e-28, 3e-28, 2.8e-22))


def noise_file(folder, points=NOISE_POINTS, garble=None):
    """Write the noise file; garble replaces one value (point, vector) by text."""
    text = NOISE_HEADER
    for index, point in enumerate(points):
        values = [f"{value:.6e}" for value in point]
        if garble is not None and garble[0] == index:
            values[garble[1]] = "not_a_number"
        text += f" {index}\t{values[0]}\n" + "".join(f"\t{value}\n" for value in values[1:])
    path = folder / "noise.raw"
    path.write_text(text)
    return path


def test_raw_noise_file_sums_generators(tmp_path):
    vectors = phase_noise.read_raw(noise_file(tmp_path))
    devices = ["xdco.xstage0.nmain_n_lo", "xdco.xfine1.non", "xdco.xfine10.non"]
    found = phase_noise.device_densities(vectors, devices)
    np.testing.assert_allclose(found["xdco.xstage0.nmain_n_lo"], [8.2e-21, 1e-21, 2.8e-22])
    np.testing.assert_allclose(found["xdco.xfine1.non"], [1e-30, 1e-29, 1e-28])
    np.testing.assert_allclose(found["xdco.xfine10.non"], [3e-30, 3e-29, 3e-28])


def test_garbled_raw_file_fails(tmp_path):
    with pytest.raises(ValueError, match="non-numeric"):
        phase_noise.read_raw(noise_file(tmp_path, garble=(1, 2)))


def test_truncated_raw_file_fails(tmp_path):
    with pytest.raises(ValueError):
        phase_noise.read_raw(noise_file(tmp_path, points=()))


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        phase_noise.read_raw(tmp_path / "absent.raw")


def test_ambiguous_noise_vector_fails():
    vectors = {"onoise_n.xdco.xfine1.non": np.ones(2)}
    with pytest.raises(ValueError, match="matches 2 devices"):
        phase_noise.device_densities(vectors, ["xdco.xfine1.non", "xfine1.non"])


# loop shaping

def test_transfer_file_is_read():
    frequency, dco, reference = phase_noise.read_transfer(CASES / "jitter_transfer_good.csv")
    assert frequency[0] == 1e5 and dco[2] == 0.89 and reference[1] == 0.98


@pytest.mark.parametrize("name", ["jitter_transfer_missing.csv", "jitter_transfer_garbled.csv",
                                  "jitter_transfer_absent.csv"])
def test_bad_transfer_file_fails(name):
    with pytest.raises((ValueError, FileNotFoundError)):
        phase_noise.read_transfer(CASES / name)


def test_stand_in_splits_the_noise_at_its_bandwidth():
    dco, reference = phase_noise.first_order(np.array([1e6, 5e6, 25e6]), 5e6)
    np.testing.assert_allclose(dco ** 2 + reference ** 2, 1.0)
    assert dco[1] == pytest.approx(1 / math.sqrt(2))
    assert dco[0] < 0.2 and reference[2] < 0.2


def test_closed_loop_shapes_each_source_its_own_way():
    offsets = jitter_budget.OFFSETS
    flat = np.full_like(offsets, 1e-10)
    wide = np.geomspace(offsets[0], offsets[-1], 50)
    # a loop that passes the DCO and blocks the reference, and the reverse
    passing = (wide, np.ones_like(wide), np.zeros_like(wide))
    blocking = (wide, np.zeros_like(wide), np.ones_like(wide))
    full = phase_noise.rms_jitter(offsets, flat, CARRIER)
    _, jitter, total = jitter_budget.closed_loop(offsets, CARRIER, {"ring": flat}, flat / 4,
                                                 passing)
    assert jitter["ring"] == pytest.approx(full, rel=1e-3)
    assert jitter["reference"] < 1e-6 * full
    _, jitter, total = jitter_budget.closed_loop(offsets, CARRIER, {"ring": flat}, flat / 4,
                                                 blocking)
    assert jitter["reference"] == pytest.approx(full / 2, rel=1e-3)
    assert total == pytest.approx(full / 2, rel=1e-3)


@pytest.mark.parametrize("order", [("ring", "latch"), ("latch", "ring")])
def test_largest_source_is_found_in_either_order(order):
    offsets = jitter_budget.OFFSETS
    levels = {"ring": 4e-10, "latch": 1e-10}
    sources = {name: np.full_like(offsets, levels[name]) for name in order}
    wide = np.geomspace(offsets[0], offsets[-1], 20)
    transfer = (wide, np.ones_like(wide), np.ones_like(wide))
    _, jitter, total = jitter_budget.closed_loop(offsets, CARRIER, sources,
                                                 np.zeros_like(offsets), transfer)
    assert jitter_budget.largest(jitter) == "ring"
    assert jitter["ring"] == pytest.approx(2 * jitter["latch"], rel=1e-3)
    assert total == pytest.approx(math.hypot(jitter["ring"], jitter["latch"]), rel=1e-3)


def test_short_loop_response_fails():
    offsets = jitter_budget.OFFSETS
    narrow = np.geomspace(1e6, 1e8, 10)
    transfer = (narrow, np.ones_like(narrow), np.ones_like(narrow))
    with pytest.raises(ValueError, match="span"):
        jitter_budget.closed_loop(offsets, CARRIER, {"ring": np.ones_like(offsets)},
                                  np.zeros_like(offsets), transfer)


# phase noise by source

def test_device_noise_is_assembled_by_group():
    frequency = np.geomspace(1e4, 1e11, 701)
    white, flicker = 1e-22, 1e-22 * 1e7 / frequency
    sens = {"phases": np.arange(32) / 32, "values": np.full(32, 100.0), "vring_value": 40.0}
    devices = ["xdco.xstage0.nmain_p_lo", "xdco.xstage0.nmain_p_hi", "xdco.xbias.nbase_top"]
    found = {"ring": {devices[0]: white + flicker, devices[1]: np.full_like(frequency, white)},
             "vring": {devices[1]: np.full_like(frequency, white),
                       devices[2]: np.full_like(frequency, white)}}
    points = [{"phase": index / 16} for index in range(16)]
    white_l, low_l, ratio = jitter_budget.dco_phase_noise(CARRIER, sens, devices, frequency,
                                                          [found] * 16, points)
    offsets = jitter_budget.OFFSETS
    # the white part is read at the carrier, the rest is counted as flicker
    at_carrier = white + 1e-22 * 1e7 / CARRIER
    expected_ring = (phase_noise.free_running(offsets, CARRIER, 100.0 ** 2, at_carrier)
                     + phase_noise.free_running(offsets, CARRIER, (100.0 - 40.0) ** 2, white))
    np.testing.assert_allclose(white_l["ring"], expected_ring, rtol=1e-4)
    np.testing.assert_allclose(low_l["ring"], phase_noise.free_running(
        offsets, CARRIER, 100.0 ** 2, 1e-22 * 1e7 * (1 / offsets - 1 / CARRIER)), rtol=5e-3)
    np.testing.assert_allclose(white_l["bias_array"], phase_noise.free_running(
        offsets, CARRIER, 40.0 ** 2, white), rtol=1e-6)
    assert np.all(low_l["bias_array"] == 0)
    assert ratio == pytest.approx(1.0)


def test_noise_and_kick_decks_step_sources_first():
    point = {name: 0.35 for name in jitter_budget.NODES + ("vring",)}
    point["phase"] = 0.25
    noise = jitter_budget.noise_deck((6, 16, 32), 0.7, point, "sum_ring")
    kicks, _, _ = jitter_budget.kick_deck((6, 16, 32), 0.7, 1 / 3.5e9)
    for text in (noise, kicks):
        assert text.count(".options noopiter gminsteps=0\n") == 1
        assert text.index(".options noopiter") < text.index(".control")


# ------------------------------------------------------------------------------
# Three output frequencies
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("values, worst", [((1.4, 1.6, 1.5), 14), ((1.6, 1.4, 1.5), 12)])
def test_worst_ratio(values, worst):
    found = {ratio: {"rj_rms_ps": value} for ratio, value in zip((12, 14, 16), values)}
    assert jitter_budget.worst_ratio(found) == worst


def test_worst_ratio_without_figures_fails():
    with pytest.raises(ValueError):
        jitter_budget.worst_ratio({})
    with pytest.raises(KeyError):
        jitter_budget.worst_ratio({12: {"carrier_ghz": 3.0}})


def test_ratios_exclude_a_given_loop_or_noise(capsys):
    with pytest.raises(SystemExit):
        jitter_budget.main(["--ratios", "12", "--transfer", "loop.csv"])
    assert "--ratios" in capsys.readouterr().err


def test_kicks_placed_for_another_frequency_fail():
    node, vring, stop, _, _, _ = jitter_budget.kick_plan(PERIOD)
    kicks = [(c, q, "node") for c, q in node] + [(c, q, "vring") for c, q in vring]
    table = ring_waves(kicks, stop, period=PERIOD * 3.5 / 3.0, sensitivity=sine_isf)
    with pytest.raises(ValueError, match="placed the kicks|settled cycles"):
        jitter_budget.sensitivity(table, node, vring, PERIOD)
    table = ring_waves(kicks, stop, period=PERIOD * 1.07, sensitivity=sine_isf)
    with pytest.raises(ValueError, match="placed the kicks"):
        jitter_budget.sensitivity(table, node, vring, PERIOD)

# ==============================================================================
# test_fit_blocks.py  Tests of the model parameter fit
# ==============================================================================
import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))
import fit_blocks  # noqa: E402

BASE  = 7.0
ALPHA = 0.6
SCALE = 1.0e9
BITS  = [0.008, 0.016, 0.031, 0.063, 0.125]
CELL  = 0.0003
TRIM  = 0.0001


def levels(alpha=ALPHA):
    return {code: SCALE * (BASE + fit_blocks.bias_units(code)) ** alpha
            for code in fit_blocks.BIAS_BITS}


def loads(bits=BITS):
    fastest = 4.0e9
    mediums = {code: fastest / (1 + bits[k]) for k, code in enumerate(fit_blocks.MEDIUM_BITS)}
    trims = {0: fastest / (1 - 16 * TRIM), 31: fastest / (1 + 15 * TRIM)}
    return fastest, mediums, fastest / (1 + 64 * CELL), trims


def whole_runs():
    fastest, mediums, fine_end, trims = loads()
    return {"bias": levels(), "fastest": fastest, "mediums": mediums, "fine_end": fine_end,
            "trims": trims, "lags": {0: 93.0, 16: 91.0, 31: 89.125}, "supply_dc": 0.25,
            "supply_ac": 0.3, "tempco": -1e-4, "latency": [2.2, 1.9, 1.7], "high": [6, 6, 8],
            "offset_ps": 0.4, "bias_settle_ns": 0.35,
            "qec": {"mv_per_deg": 8.0, "offset_deg": 0.05, "skew_deg": -0.1}}


# ------------------------------------------------------------------------------
# Bias power law
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("alpha", [0.6, 1.2])
def test_power_law_fitted_back(alpha):
    fit = fit_blocks.fit_bias(levels(alpha))
    assert fit["alpha"] == pytest.approx(alpha, abs=0.01)
    assert fit["base"] == pytest.approx(BASE, abs=0.1)
    top = SCALE * (BASE + 15) ** alpha
    assert fit_blocks.bias_level(fit, 15) == pytest.approx(top, rel=1e-3)


def test_swapped_bias_bit_is_caught():
    table = levels()
    table[1], table[2] = table[2], table[1]
    with pytest.raises(fit_blocks.FitError, match="bias 2"):
        fit_blocks.fit_bias(table)


def test_missing_or_garbled_bias_fails():
    table = levels()
    del table[4]
    with pytest.raises(fit_blocks.FitError, match="not run"):
        fit_blocks.fit_bias(table)
    table = levels()
    table[8] = float("nan")
    with pytest.raises(fit_blocks.FitError, match="not a positive number"):
        fit_blocks.fit_bias(table)


# ------------------------------------------------------------------------------
# Medium, fine and trim
# ------------------------------------------------------------------------------
def test_loads_fitted_back():
    fit = fit_blocks.fit_loads(*loads())
    assert fit["bits"] == pytest.approx(BITS, rel=1e-9)
    assert fit["fine"] == pytest.approx(CELL, rel=1e-9)
    assert fit["trim"] == pytest.approx(TRIM, rel=1e-9)


@pytest.mark.parametrize("first, second", [(1, 2), (3, 4)])
def test_swapped_medium_bit_is_caught(first, second):
    bits = list(BITS)
    bits[first], bits[second] = bits[second], bits[first]
    with pytest.raises(fit_blocks.FitError, match="medium bit"):
        fit_blocks.fit_loads(*loads(bits))


def test_fine_bank_that_speeds_the_ring_fails():
    fastest, mediums, _, trims = loads()
    with pytest.raises(fit_blocks.FitError, match="fine bank"):
        fit_blocks.fit_loads(fastest, mediums, fastest * 1.01, trims)


def test_missing_medium_code_fails():
    fastest, mediums, fine_end, trims = loads()
    del mediums[8]
    with pytest.raises(fit_blocks.FitError, match="medium code 8"):
        fit_blocks.fit_loads(fastest, mediums, fine_end, trims)


# ------------------------------------------------------------------------------
# Held-out error
# ------------------------------------------------------------------------------
def test_held_out_error_sign_and_size():
    fit = fit_blocks.fit_all(whole_runs())
    model = fit_blocks.frequency(fit, 6, 11, 32)
    load = 1 + BITS[0] + BITS[1] + BITS[3] + 32 * CELL
    assert model == pytest.approx(SCALE * (BASE + 6) ** ALPHA / load, rel=2e-3)

    # a run 1 % faster than the model reads -0.990 %, one 1 % slower +1.010 %
    checks = fit_blocks.held_out(fit, [(6, 11, 32, 16, model * 1.01), (6, 11, 32, 16, model / 1.01)])
    assert checks[0][-1] == pytest.approx(100 * (1 / 1.01 - 1), abs=1e-6)
    assert checks[1][-1] == pytest.approx(1.0, abs=1e-6)


def test_held_out_garbled_run_fails():
    fit = fit_blocks.fit_all(whole_runs())
    with pytest.raises(fit_blocks.FitError):
        fit_blocks.held_out(fit, [(6, 11, 32, 16, float("inf"))])


# ------------------------------------------------------------------------------
# Trim phase, divider and detector
# ------------------------------------------------------------------------------
def test_trim_phase_slope_sign_in_either_order():
    assert fit_blocks.trim_phase_slope({0: 93.0, 31: 89.125}) == pytest.approx(0.125)
    assert fit_blocks.trim_phase_slope({31: 89.125, 0: 93.0}) == pytest.approx(0.125)
    assert fit_blocks.trim_phase_slope({0: 89.125, 31: 93.0}) == pytest.approx(-0.125)
    with pytest.raises(fit_blocks.FitError):
        fit_blocks.trim_phase_slope({16: 90.0})


def test_high_cycles():
    period = 4e-9 / 12
    assert fit_blocks.high_cycles(6 * period, period) == 6
    assert fit_blocks.high_cycles(8 * period + 5e-12, period) == 8
    with pytest.raises(fit_blocks.FitError, match="whole number"):
        fit_blocks.high_cycles(6.5 * period, period)


def test_detector_offset_in_both_orders():
    assert fit_blocks.detector_offset(-1e-12, 2e-12) == pytest.approx(0.5e-12)
    with pytest.raises(fit_blocks.FitError, match="not bracketed"):
        fit_blocks.detector_offset(2e-12, -1e-12)


def test_render_holds_every_parameter():
    fit = fit_blocks.fit_all(whole_runs())
    text = fit_blocks.render("tt", {"vdd": 0.7, "temp": 25, "rfac": 1.0, "cfac": 1.0}, fit, ["note"])
    for name in ("bias_freq_hz[15]", "medium_bit_frac[4]", "fine_cell_frac", "trim_frac",
                 "supply_dc_per_v", "supply_100mhz_per_v", "tempco_per_c", "restart_latency_ns[2]",
                 "div_high_cycles[2]", "bbpd_offset_ps", "qec_deg_per_lsb", "qec_tau_ns",
                 "bias_settle_ns"):
        assert f"{name} " in text
    assert 'corner_name             = "tt";' in text
    assert "qec_deg_per_lsb         = 0.1250;" in text
    assert "bias_settle_ns          = 0.3500;" in text
    assert math.isclose(fit["supply_ac"], 0.3)


@pytest.mark.parametrize("value", [0.0, -0.2, float("nan"), None])
def test_missing_or_garbled_bias_settling_fails(value):
    runs = whole_runs()
    runs["bias_settle_ns"] = value
    with pytest.raises(fit_blocks.FitError, match="bias settling"):
        fit_blocks.fit_all(runs)


# ------------------------------------------------------------------------------
# Quadrature detector
# ------------------------------------------------------------------------------
def xor_table(slope=8e-3, common=-1e-3, turned=0.5e-3, errors=(-4.0, 0.0, 4.0)):
    """XOR differences of a detector with a known slope, offset and skew."""
    return {(error, chop): (-1) ** chop * slope * error + common + (-1) ** chop * turned
            for error in errors for chop in (0, 1)}


def test_detector_figures_fitted_back():
    found = fit_blocks.detector_slope(xor_table(), 0.2e-3)
    assert found["mv_per_deg"] == pytest.approx(8.0)
    assert found["offset_deg"] == pytest.approx((-1e-3 - 0.2e-3) / 8e-3)
    assert found["skew_deg"] == pytest.approx(0.5e-3 / 8e-3)
    assert found["comparator_mv"] == pytest.approx(0.2)


def test_detector_skew_sign_follows_the_turned_part():
    ahead = fit_blocks.detector_slope(xor_table(turned=1e-3), 0.0)
    behind = fit_blocks.detector_slope(xor_table(turned=-1e-3), 0.0)
    assert ahead["skew_deg"] == pytest.approx(0.125)
    assert behind["skew_deg"] == pytest.approx(-0.125)
    assert ahead["offset_deg"] == pytest.approx(behind["offset_deg"])


def test_detector_without_chop_turning_over_fails():
    table = {(error, chop): 8e-3 * error for error in (-4.0, 4.0) for chop in (0, 1)}
    with pytest.raises(fit_blocks.FitError, match="chop high"):
        fit_blocks.detector_slope(table, 0.0)


def test_detector_with_inverted_sense_fails():
    with pytest.raises(fit_blocks.FitError, match="falls"):
        fit_blocks.detector_slope(xor_table(slope=-8e-3), 0.0)


def test_detector_with_unequal_chop_slopes_fails():
    table = xor_table()
    for error in (-4.0, 0.0, 4.0):
        table[(error, 1)] *= 0.5
    with pytest.raises(fit_blocks.FitError, match="times"):
        fit_blocks.detector_slope(table, 0.0)


def test_detector_with_one_error_or_garbled_values_fails():
    with pytest.raises(fit_blocks.FitError, match="two phase errors"):
        fit_blocks.detector_slope(xor_table(errors=(0.0,)), 0.0)
    table = xor_table()
    table[(4.0, 1)] = float("nan")
    with pytest.raises(fit_blocks.FitError, match="not finite"):
        fit_blocks.detector_slope(table, 0.0)


def test_detector_figures_reach_the_parameter_include():
    fit = fit_blocks.fit_all(whole_runs())
    text = fit_blocks.render("tt", {"vdd": 0.7, "temp": 25.0, "rfac": 1.0, "cfac": 1.0}, fit,
                             [])
    assert "qec_mv_per_deg          = 8.0000;" in text
    assert "qec_offset_deg          = 0.0500;" in text
    assert "qec_skew_deg            = -0.1000;" in text


def test_missing_detector_figure_fails():
    runs = whole_runs()
    del runs["qec"]["skew_deg"]
    with pytest.raises(KeyError):
        fit_blocks.fit_all(runs)


# ------------------------------------------------------------------------------
# Codes of each output frequency
# ------------------------------------------------------------------------------
def band_fit():
    """Bias levels 0.2 GHz apart from 2.8 GHz, medium bits of 1 % an LSB, no fine or trim."""
    return {"levels": [2.8e9 + 0.2e9 * code for code in range(16)],
            "bits": [0.01 * 2 ** k for k in range(5)], "fine": 0.0, "trim": 0.0}


@pytest.mark.parametrize("ratio, bias", [(12, 2), (14, 4), (16, 7)])
def test_band_codes_take_the_lowest_bias_past_the_margin(ratio, bias):
    # at 16 the margin of 2 in 256 counts moves the target past bias 6 (4.0 GHz)
    target = ratio * 250e6
    found = fit_blocks.band_codes(band_fit(), target, ratio)
    assert found[0] == bias
    assert found[2] == fit_blocks.FINE_PRESET
    level = band_fit()["levels"][bias]
    nearest = min(range(32), key=lambda code: abs(
        math.log(level / (1 + 0.01 * code) / target)))
    assert found[1] == nearest


def test_band_codes_beyond_the_fastest_bias_fail():
    with pytest.raises(fit_blocks.FitError, match="no bias code"):
        fit_blocks.band_codes(band_fit(), 6.0e9, 16)

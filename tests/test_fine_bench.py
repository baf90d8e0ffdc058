# ==============================================================================
# test_fine_bench.py  Control lines of the fine bench deck
# ==============================================================================
import pathlib
import re
import sys
import types

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "fine"))
import fine as bench  # noqa: E402

DECK = bench.dco_deck
OHMS = f"{DECK.FINE_OHMS:g}"
PORTS = ".subckt dco bias0 m0 en0 enb0 p0 vring {extra}vdd vss\n* body\n.ends\n"


def lines_of(text):
    return [line for line in text.splitlines() if line]


# ------------------------------------------------------------------------------
# Fine drive
# ------------------------------------------------------------------------------
def test_shared_drive_is_the_latch_resistance():
    assert DECK.FINE_OHMS == pytest.approx(5e3)
    assert (DECK.FINE_LOW, DECK.FINE_HIGH) == (0.0, 1.0)
    assert bench.DRIVE == OHMS


def test_held_fine_line_goes_through_the_drive():
    lines = lines_of(bench.drive("enb5", [0.7, 0.7, 0.7], 8e-9, 1.5e-9))
    assert lines == ["Vd_enb5 enb5_drive 0 0.7", f"Rd_enb5 enb5_drive enb5 {OHMS}"]


def test_stepped_fine_line_goes_through_the_drive():
    lines = lines_of(bench.drive("en5", [0.0, 0.0, 0.7], 8e-9, 1.5e-9))
    assert lines[0].startswith("Vd_en5 en5_drive 0 pwl(0 0 9.5000e-09 0 9.5200e-09 0.7)")
    assert lines[1] == f"Rd_en5 en5_drive en5 {OHMS}"


def test_held_medium_line_is_a_plain_level():
    assert lines_of(bench.drive("m3", [0.7, 0.7], 8e-9, 1.5e-9)) == ["Vd_m3 m3 0 0.7"]


def test_levels_follow_the_decoder():
    levels = bench.line_levels([(6, 12, 0), (6, 12, 9)], 0.7)
    # code 9 turns on row 0 and the first cell of row 1
    assert levels["en8"] == [0.0, 0.7] and levels["enb8"] == [0.7, 0.0]
    assert levels["en9"] == [0.0, 0.0] and levels["enb9"] == [0.7, 0.7]
    assert levels["m2"] == [0.7, 0.7] and levels["bias1"] == [0.7, 0.7]


# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
def test_settle_port_tied_low():
    text = bench.deck([(6, 12, 0), (6, 12, 1)], 0.7, PORTS.format(extra="settle "),
                      8e-9, 1.5e-9)
    assert "Vd_settle settle 0 0" in text.splitlines()
    assert "vring settle avdd 0" in text


def test_no_settle_source_without_the_port():
    text = bench.deck([(6, 12, 0), (6, 12, 1)], 0.7, PORTS.format(extra=""), 8e-9, 1.5e-9)
    assert "settle" not in text


def test_unknown_port_fails():
    with pytest.raises(RuntimeError, match="spare"):
        bench.deck([(6, 12, 0)], 0.7, PORTS.format(extra="spare "), 8e-9, 1.5e-9)


def test_comparison_drive_replaces_the_shared_one():
    ideal = lines_of(bench.drive("en7", [0.0, 0.7], 8e-9, 1.5e-9, ohms=0))
    assert len(ideal) == 1 and ideal[0].startswith("Vd_en7 en7 0 pwl(")
    stiff = lines_of(bench.drive("enb7", [0.7], 8e-9, 1.5e-9, ohms=500))
    assert stiff == ["Vd_enb7 enb7_drive 0 0.7", "Rd_enb7 enb7_drive enb7 500"]


# ------------------------------------------------------------------------------
# Bias search
# ------------------------------------------------------------------------------
def test_bias_guess_follows_the_power_law():
    top = 3.5e9 * ((bench.BASE_UNITS + 15) / (bench.BASE_UNITS + 5)) ** bench.BIAS_POWER
    assert bench.bias_guess(top, 3.5e9) == 5
    assert bench.bias_guess(4.9337e9, 3.5e9) == 6
    assert bench.bias_guess(3.5e9, 3.5e9) == 15


def test_bias_guess_from_a_middle_code():
    below = 3.5e9 * ((bench.BASE_UNITS + 7) / (bench.BASE_UNITS + 9)) ** bench.BIAS_POWER
    assert bench.bias_guess(below, 3.5e9, 7) == 9
    above = 3.5e9 * ((bench.BASE_UNITS + 7) / (bench.BASE_UNITS + 4)) ** bench.BIAS_POWER
    assert bench.bias_guess(above, 3.5e9, 7) == 4
    assert bench.bias_guess(3.5e9, 3.5e9, 7) == 7


def test_bias_guess_stays_in_range():
    assert bench.bias_guess(3.0e9, 3.5e9) == 15
    assert bench.bias_guess(20e9, 3.5e9) == 0


# ------------------------------------------------------------------------------
# Step ladder
# ------------------------------------------------------------------------------
RING = 3.5e9


def ring_wave(path, stop):
    time = np.arange(0.0, stop, 3e-12)
    values = 0.2 + 0.15 * np.sin(2 * np.pi * RING * time)
    rows = [" time v(p1) half"] + [f" {t:.8e} {v:.8e} 0.2" for t, v in zip(time, values)]
    path.write_text("\n".join(rows) + "\n")


@pytest.fixture
def stalling(tmp_path, monkeypatch):
    """A run folder and an ngspice stand-in that stalls above a maximum step."""
    for item in (".spiceinit", "header.spice", "cells.spice"):
        (tmp_path / item).write_text("* stand-in\n")
    state = types.SimpleNamespace(folder=tmp_path, calls=[], limit=0.0, stall_at=1.07243e-9,
                                  writes_wave=False)

    def run_ngspice(deck, folder):
        text = pathlib.Path(deck).read_text()
        stop, step = re.search(r"(?m)^\.tran \S+ (\S+) 0 (\S+)$", text).groups()
        state.calls.append(float(step))
        if state.writes_wave:
            # wrdata still writes the wave when a run stalls
            ring_wave(pathlib.Path(folder) / "segments.txt", float(stop))
        if float(step) > state.limit:
            time = float(stop) if state.stall_at == "stop" else state.stall_at
            raise RuntimeError("ngspice failed:\ndoAnalyses: TRAN:  Timestep too small; "
                               f"time = {time:g}, timestep = 5e-24: trouble with node \"en0\"")
        ring_wave(pathlib.Path(folder) / "segments.txt", float(stop))

    monkeypatch.setattr(bench.sim, "run_ngspice", run_ngspice)
    return state


def test_stall_repeats_at_the_next_rung(stalling):
    stalling.limit = 3.5e-12
    messages = []
    found, rung = bench.simulate(stalling.folder, "bias6", [(6, 16, 32)], 0.7, messages.append,
                                 bench.BIAS_RUN)
    assert rung == 1 and bench.LADDER[rung][1] == pytest.approx(3e-12)
    assert stalling.calls == pytest.approx([4e-12, 3e-12])
    assert "stalled at 1.072 ns" in messages[0] and "4 ps" in messages[0]
    np.testing.assert_allclose(found, [RING], rtol=1e-5)


def test_later_run_starts_at_the_rung_given(stalling):
    stalling.limit = 2.2e-12
    _, rung = bench.simulate(stalling.folder, "medium0", [(6, 15, 32), (6, 16, 32)], 0.7,
                             lambda text: None, bench.MEDIUM_RUN, first=1)
    assert rung == 3
    assert stalling.calls == pytest.approx([3e-12, 2.5e-12, 2e-12])


def test_stall_at_the_stop_keeps_the_wave(stalling):
    stalling.stall_at, stalling.writes_wave = "stop", True
    messages = []
    found, rung = bench.simulate(stalling.folder, "medium0", [(6, 15, 32), (6, 16, 32)], 0.7,
                                 messages.append, bench.MEDIUM_RUN)
    assert rung == 0 and len(stalling.calls) == 1
    assert "after the last window" in messages[0]
    np.testing.assert_allclose(found, [RING, RING], rtol=1e-5)


def test_stall_inside_the_last_window_is_repeated(stalling):
    # the wave of a run that stalled before the last window ends is never used
    stalling.stall_at, stalling.writes_wave = 4.9e-9, True
    with pytest.raises(RuntimeError, match="Timestep too small"):
        bench.simulate(stalling.folder, "medium0", [(6, 15, 32), (6, 16, 32)], 0.7,
                       lambda text: None, bench.MEDIUM_RUN)
    assert len(stalling.calls) == len(bench.LADDER)


def test_last_rung_stall_fails(stalling):
    with pytest.raises(RuntimeError, match="Timestep too small"):
        bench.simulate(stalling.folder, "fine_sweep", [(6, 15, 0), (6, 15, 1)], 0.7,
                       lambda text: None, bench.sweep_timing(3.5e9))
    assert len(stalling.calls) == len(bench.LADDER)


def test_bias_run_measures_its_last_stretch():
    assert bench.windows(1, *bench.BIAS_RUN) == [pytest.approx((1.0e-9, 2.5e-9))]
    text = bench.deck([(6, 16, 32)], 0.7, PORTS.format(extra=""), *bench.BIAS_RUN[:2])
    assert re.search(r"(?m)^\.tran 1p 2\.510000e-09 0 ", text)


# ------------------------------------------------------------------------------
# Sweep timing
# ------------------------------------------------------------------------------
def test_sweep_window_at_the_target():
    warmup, segment, window = bench.sweep_timing(3.5e9)
    assert (warmup, segment, window) == pytest.approx((7.0e-9, 1.4e-9, 0.9e-9))
    assert bench.sweep_timing(3.6e9) == pytest.approx((7.0e-9, 1.4e-9, 0.9e-9))


def test_sweep_window_stretched_for_a_slow_band():
    _, segment, window = bench.sweep_timing(2.8e9)
    assert window == pytest.approx(1.125e-9)
    assert segment == pytest.approx(1.625e-9)
    # three periods fit at the band's own frequency
    assert window * 2.8e9 > 3.0


def test_sweep_settle_and_window_given():
    assert bench.sweep_timing(3.5e9, 1.0e-9, 1.5e-9) == pytest.approx((7.0e-9, 2.5e-9, 1.5e-9))

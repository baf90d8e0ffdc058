# ==============================================================================
# test_supply_split.py  Tests of the supply split by block
# ==============================================================================
import pathlib
import shutil
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches" / "power"))
import power as bench  # noqa: E402
from measure import waves  # noqa: E402

VDD = 0.7

# Resistor stand-ins: the ring's four 1 kohm stages sit behind the array's
# 50 ohm, beside its 4.9 kohm.
EXPECTED = {
    "ring_core":      (VDD ** 2 / 300 + VDD ** 2 / 4.9e3) * 1e3,
    "bias_ref":       VDD ** 2 / 70e3 * 1e3,
    "trim_dummies":   0.0,
    "buffers":        4 * VDD ** 2 / 2e3 * 1e3,
    "buffer_div":     VDD ** 2 / 1.4e3 * 1e3,
    "buffer_dummies": 3 * VDD ** 2 / 10e3 * 1e3,
    "div2":           VDD ** 2 / 4.9e3 * 1e3,
    "div678":         VDD ** 2 / 2.45e3 * 1e3,
    "edge_counter":   VDD ** 2 / 1.75e3 * 1e3,
    "refrx":          VDD ** 2 / 7e3 * 1e3,
    "bbpd":           VDD ** 2 / 3.5e3 * 1e3,
    "qec_detect":     VDD ** 2 / 1.225e3 * 1e3,
}

DECK = """* supply split of the resistor stand-ins
.include dco.sp
.include rhoquad.sp
.options rshunt=1e12
Vdd avdd 0 {vdd}
Vref ref_in 0 0
Xtop ref_in avdd 0 rhoquad
.tran 10p 1n
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.txt i(vdd) {vectors}
.endc
.end
"""


def levels():
    return ((CASES / "supply_split_dco.sp").read_text(),
            (CASES / "supply_split_top.sp").read_text())


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    """Waveform table of the tapped stand-ins from one ngspice run."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    folder = tmp_path_factory.mktemp("split")
    dco, top = bench.tapped_levels(*levels())
    (folder / "dco.sp").write_text(dco)
    (folder / "rhoquad.sp").write_text(top)
    deck = folder / "deck.sp"
    deck.write_text(DECK.format(vdd=VDD, vectors=" ".join(bench.vectors())))
    bench.loop.sim.run_ngspice(deck, folder)
    return folder / "loop.txt"


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------
def test_every_block_at_its_known_power(table):
    result = bench.split(waves.read_wrdata(table), VDD, 0.2e-9, 0.8e-9)
    assert set(result["blocks"]) == set(EXPECTED)
    for name, value in EXPECTED.items():
        # 1e-6 mW covers the 1 Tohm shunts on the trim dummies' taps
        assert result["blocks"][name] == pytest.approx(value, rel=1e-6, abs=1e-6), name
    assert result["total"] == pytest.approx(sum(EXPECTED.values()), rel=1e-6)
    assert abs(result["error_pct"]) < 1e-6


def test_table_lists_every_block_and_the_difference(table):
    result = bench.split(waves.read_wrdata(table), VDD, 0.2e-9, 0.8e-9)
    rows = bench.table(result)
    for name in EXPECTED:
        assert any(row.split()[0] == name for row in rows)
    assert rows[-1].split()[0] == "difference"


# ------------------------------------------------------------------------------
# Missing blocks and taps
# ------------------------------------------------------------------------------
def test_block_left_out_of_the_table_fails(table):
    data = waves.read_wrdata(table)
    blocks = [block for block in bench.BLOCKS if block[0] != "bbpd"]
    with pytest.raises(bench.SplitError) as caught:
        bench.split(data, VDD, 0.2e-9, 0.8e-9, blocks=blocks)
    assert caught.value.result["error_pct"] < -0.5


def test_tap_turned_round_fails(table):
    data = waves.read_wrdata(table)
    name = bench.vector(bench.TOP_PATH, "buf_dv")
    data[name] = -data[name]
    with pytest.raises(bench.SplitError, match="sum to"):
        bench.split(data, VDD, 0.2e-9, 0.8e-9)


def test_negative_block_fails_with_the_sum_kept(table):
    # the current turned round on one tap reappears on another
    data = waves.read_wrdata(table)
    turned = bench.vector(bench.TOP_PATH, "buf_dv")
    other = bench.vector(bench.TOP_PATH, "qec")
    data[other] = data[other] + 2 * data[turned]
    data[turned] = -data[turned]
    with pytest.raises(bench.SplitError, match="negative power in buffer_div"):
        bench.split(data, VDD, 0.2e-9, 0.8e-9)


def test_missing_tap_vector_fails(table):
    data = waves.read_wrdata(table)
    del data[bench.vector(bench.TOP_PATH, "qec")]
    with pytest.raises(ValueError, match="vtap_qec"):
        bench.split(data, VDD, 0.2e-9, 0.8e-9)


def test_missing_total_fails(table):
    data = waves.read_wrdata(table)
    del data[bench.TOTAL]
    with pytest.raises(ValueError, match="i\\(vdd\\)"):
        bench.split(data, VDD, 0.2e-9, 0.8e-9)


def test_instance_on_the_supply_without_a_tap_fails():
    dco, top = levels()
    top = top.replace(".ends rhoquad", "Xextra avdd vss load r=1k\n.ends rhoquad")
    with pytest.raises(ValueError, match="Xextra"):
        bench.tapped_levels(dco, top)


def test_resistor_on_the_supply_without_a_tap_fails():
    dco, top = levels()
    dco = dco.replace(".ends dco", "Rleak vdd vss 1meg\n.ends dco")
    with pytest.raises(ValueError, match="Rleak"):
        bench.tapped_levels(dco, top)


def test_block_missing_from_the_level_fails():
    dco, top = levels()
    top = top.replace("Xqec   avdd vss load r=1.225k\n", "")
    with pytest.raises(ValueError, match="xqec"):
        bench.tapped_levels(dco, top)


def test_tapped_block_off_the_supply_fails():
    dco, top = levels()
    top = top.replace("Xdiv2  avdd vss", "Xdiv2  other vss")
    with pytest.raises(ValueError, match="Xdiv2"):
        bench.tapped_levels(dco, top)


def test_missing_subcircuit_fails():
    dco, top = levels()
    with pytest.raises(ValueError, match="rhoquad"):
        bench.tapped_levels(dco, top.replace(".subckt rhoquad", ".subckt other"))


# ------------------------------------------------------------------------------
# Garbled output
# ------------------------------------------------------------------------------
def test_garbled_table_fails(table, tmp_path):
    lines = table.read_text().splitlines()
    lines[5] = lines[5].replace("e-", "x-", 1)
    garbled = tmp_path / "loop.txt"
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        bench.split(waves.read_wrdata(garbled), VDD, 0.2e-9, 0.8e-9)


def test_truncated_table_fails(table, tmp_path):
    truncated = tmp_path / "loop.txt"
    truncated.write_text(table.read_text().splitlines()[0] + "\n")
    with pytest.raises(ValueError):
        waves.read_wrdata(truncated)


def test_window_beyond_the_run_fails(table):
    with pytest.raises(ValueError):
        bench.split(waves.read_wrdata(table), VDD, 0.2e-9, 2e-9)


def test_supply_that_delivers_nothing_fails(table):
    data = waves.read_wrdata(table)
    data[bench.TOTAL] = np.zeros_like(data[bench.TOTAL])
    with pytest.raises(ValueError, match="delivers"):
        bench.split(data, VDD, 0.2e-9, 0.8e-9)


# ------------------------------------------------------------------------------
# The project's own levels
# ------------------------------------------------------------------------------
def test_every_block_of_the_levels_is_tapped():
    dco, top = bench.tapped_levels((ROOT / "spice" / "dco.sp").read_text(),
                                   (ROOT / "spice" / "rhoquad.sp").read_text())
    sources = [line.split()[0].lower() for line in (dco + top).splitlines()
               if line.lower().startswith("vtap_")]
    assert sorted(sources) == sorted(name.split(".")[-1].rstrip(")")
                                     for name in bench.vectors())

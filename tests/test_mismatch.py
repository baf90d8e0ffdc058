# ==============================================================================
# test_mismatch.py    Tests of the seeded mismatch rewrite
# ==============================================================================
import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import mismatch  # noqa: E402

CASES = ROOT / "tests" / "cases"
SIGMA = 0.025
TOP   = ["Xone a b vdd 0 chain", "Xtwo b c vdd 0 chain", "Vdd vdd 0 0.7"]


def library(name="mismatch_cells.sp"):
    return mismatch.parse((CASES / name).read_text())


def values(text):
    return [float(value) for value in re.findall(r"delvtrand=(\S+)", text)]


# draws

def test_known_seed_gives_known_values():
    assert mismatch.draw(3, "xbuf_p0.nslice_n", 1, SIGMA) == pytest.approx(-0.0203527845, abs=1e-9)
    assert mismatch.draw(3, "xbuf_p0.nslice_p", 1, SIGMA) == pytest.approx(0.0246190514, abs=1e-9)
    assert mismatch.draw(4, "xbuf_p0.nslice_n", 1, SIGMA) == pytest.approx(0.0203627868, abs=1e-9)


def test_sigma_scales_with_inverse_root_of_fins():
    assert mismatch.draw(3, "xbuf_p0.nslice_n", 4, SIGMA) == pytest.approx(
        mismatch.draw(3, "xbuf_p0.nslice_n", 1, SIGMA) / 2, rel=1e-12)
    one = [mismatch.draw(7, f"x{k}.n", 1, SIGMA) for k in range(4000)]
    nine = [mismatch.draw(7, f"x{k}.n", 9, SIGMA) for k in range(4000)]
    assert np.std(one) == pytest.approx(SIGMA, rel=0.05)
    assert np.std(nine) == pytest.approx(SIGMA / 3, rel=0.05)
    assert abs(np.mean(one)) < 3 * SIGMA / np.sqrt(4000)


def test_path_is_case_blind():
    assert mismatch.draw(2, "XDCO.Xstage0.Nmain", 4, SIGMA) == mismatch.draw(2, "xdco.xstage0.nmain", 4, SIGMA)


# rewrite

def test_every_instance_gets_its_own_draws():
    lines, subckts, draws = mismatch.apply(TOP, library(), 5, SIGMA)
    assert len(draws) == 8
    assert len(set(value for _, value in draws.values())) == 8
    assert draws["xone.xa.nn"][0] == 4 and draws["xtwo.xb.np"][0] == 1
    assert lines[0].split()[-1] == "chain__xone" and lines[2] == TOP[2]
    assert subckts.count(".subckt pair__") == 4 and subckts.count(".subckt chain__") == 2
    assert "Xb mid out vdd vss pair__xone_xb" in subckts
    for path, (count, value) in draws.items():
        assert value == mismatch.draw(5, path, count, SIGMA)


def test_same_seed_repeats_exactly():
    first = mismatch.apply(TOP, library(), 9, SIGMA)
    second = mismatch.apply(TOP, library(), 9, SIGMA)
    other = mismatch.apply(TOP, library(), 10, SIGMA)
    assert first == second
    assert values(first[1]) != values(other[1])


def test_keys_share_draws():
    _, _, draws = mismatch.apply(TOP, library(), 5, SIGMA, keys={"Xtwo": "xone"})
    assert draws["xone.xa.nn"][1] == draws["xtwo.xa.nn"][1]


def test_zero_sigma_draws_zero():
    _, subckts, _ = mismatch.apply(TOP, library(), 5, 0.0)
    assert values(subckts) == [0.0] * 8


def test_comments_and_includes(tmp_path):
    (tmp_path / "cells.sp").write_text((CASES / "mismatch_cells.sp").read_text())
    found = mismatch.parse(".include cells.sp\n", base=tmp_path)
    assert sorted(found) == ["chain", "pair"]
    assert found["pair"].lines[0].endswith("nfin=4")


def test_sigma_from_header():
    header = "* tt\n.param vdd=0.7\n.param vt_sigma_1fin=0.025\n"
    assert mismatch.sigma_from_header(header) == 0.025
    with pytest.raises(ValueError, match="vt_sigma_1fin"):
        mismatch.sigma_from_header("* tt\n.param vdd=0.7\n")


# garbled netlists

@pytest.mark.parametrize("name, message", [
    ("mismatch_no_nfin.sp", "nfin"),
    ("mismatch_bad_nfin.sp", "not a number"),
    ("mismatch_mosfet.sp", "no mismatch model"),
    ("mismatch_ports.sp", "nodes for pair"),
])
def test_garbled_netlist_fails(name, message):
    top = ["Xone a b vdd 0 chain"] if name == "mismatch_ports.sp" else ["Xone a b vdd 0 pair"]
    with pytest.raises(ValueError, match=message):
        mismatch.apply(top, library(name), 1, SIGMA)


def test_unclosed_subckt_fails():
    with pytest.raises(ValueError, match="no .ends"):
        library("mismatch_no_ends.sp")


def test_unknown_subckt_fails():
    with pytest.raises(ValueError, match="not in the netlist"):
        mismatch.apply(["Xone a b vdd 0 inverter"], library(), 1, SIGMA)


def test_existing_delvtrand_fails():
    cells = mismatch.parse(".subckt pair in out vdd vss\n"
                           "Nn out in vss vss nmos_lvt l=20n nfin=4 delvtrand=0.01\n.ends pair\n")
    with pytest.raises(ValueError, match="already"):
        mismatch.apply(["Xone a b vdd 0 pair"], cells, 1, SIGMA)

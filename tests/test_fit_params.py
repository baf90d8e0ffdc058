# ==============================================================================
# test_fit_params.py  Figures carried into a refitted parameter set
# ==============================================================================
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import fit_params  # noqa: E402

CARRIED = ROOT / "tests" / "cases" / "fit_carried.svh"


def test_carried_figures_read():
    found = fit_params.read_carried(CARRIED)
    assert found["supply_dc"] == pytest.approx(0.4282)
    assert found["supply_ac"] == pytest.approx(0.3409)
    assert found["tempco"] == pytest.approx(-1.2457e-4)
    assert found["latency"] == pytest.approx((2.255, 1.939, 1.705))
    assert found["source"] == "build/dco/ss_cold/dco.csv"


@pytest.mark.parametrize("old, new", [
    ("supply_100mhz_per_v     = 0.3409;", ""),
    ("tempco_per_c            = -1.245700e-04;", "tempco_per_c = fast;"),
    ("restart_latency_ns[1]   = 1.939;", ""),
])
def test_missing_or_garbled_carried_set_fails(tmp_path, old, new):
    path = tmp_path / "set.svh"
    path.write_text(CARRIED.read_text().replace(old, new))
    with pytest.raises(ValueError):
        fit_params.read_carried(path)


def test_missing_carried_file_fails(tmp_path):
    with pytest.raises(OSError):
        fit_params.read_carried(tmp_path / "none.svh")


def test_carry_replaces_dco_and_latency(tmp_path):
    with pytest.raises(SystemExit):
        fit_params.main(["--corner", "tt", "--tuning", "t.csv", "--dco", "d.csv",
                         "--carry", str(CARRIED), "--out", str(tmp_path)])
    with pytest.raises(SystemExit):
        fit_params.main(["--corner", "tt", "--carry", str(CARRIED), "--out", str(tmp_path)])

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


def fit_inputs(folder):
    tuning = folder / "tuning.csv"
    rows = ["bias,medium,fine,freq_hz"]
    for bias in (0, 1, 2, 4, 8):
        for medium in (0, 1, 2, 4, 8, 16, 31):
            for fine in (0, 64):
                hz = 2.5e9 * ((4.5 + bias) / 4.5) ** 0.54
                hz /= (1 + 0.008 * medium) * (1 + 4.5e-4 * fine)
                rows.append(f"{bias},{medium},{fine},{hz:.6e}")
    tuning.write_text("\n".join(rows) + "\n")
    dco = folder / "dco.csv"
    dco.write_text("name,value\nsupply_sensitivity_dc,0.25\nsupply_sensitivity_100mhz,0.2\n"
                   "temperature_coefficient_pct_per_c,-0.01\n")
    return tuning, dco


def test_refit_names_its_runs_and_carries_latencies(tmp_path):
    tuning, dco = fit_inputs(tmp_path)
    assert fit_params.main(["--corner", "ss_cold", "--tuning", str(tuning), "--dco", str(dco),
                            "--carry-latency", str(CARRIED), "--out", str(tmp_path)]) == 0
    text = (tmp_path / "ss_cold.svh").read_text()
    header = " ".join(line[3:] for line in text.splitlines() if line.startswith("// "))
    assert "schematic runs of the tuning bench" in header
    assert "the DCO bench" in header and "dco.csv" in header
    assert "restart_latency_ns[0]   = 2.255;" in text
    assert "restart_latency_ns[2]   = 1.705;" in text
    assert "supply_dc_per_v         = 0.2500;" in text


def test_latency_given_twice_fails(tmp_path):
    tuning, dco = fit_inputs(tmp_path)
    with pytest.raises(SystemExit):
        fit_params.main(["--corner", "tt", "--tuning", str(tuning), "--dco", str(dco),
                         "--latency", "2.2", "1.9", "1.7", "--carry-latency", str(CARRIED),
                         "--out", str(tmp_path)])


def test_missing_latency_set_fails(tmp_path):
    tuning, dco = fit_inputs(tmp_path)
    assert fit_params.main(["--corner", "tt", "--tuning", str(tuning), "--dco", str(dco),
                            "--carry-latency", str(tmp_path / "none.svh"),
                            "--out", str(tmp_path)]) == 1
    assert not (tmp_path / "tt.svh").exists()

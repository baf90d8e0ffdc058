# ==============================================================================
# test_lock_spread.py Tests of the lock spread run's inputs
# ==============================================================================
import csv
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "model"))
import spread  # noqa: E402


def write_budget(folder, header=None, carrier="3.5e9"):
    offsets = spread.model.jitter_budget.OFFSETS
    with open(folder / "phase_noise.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header or ["frequency_hz", "ring", "bias_ref", "reference"])
        for offset in offsets:
            writer.writerow([f"{offset:.6e}", f"{1e-9:.6e}", f"{3e-9:.6e}", f"{2e-12:.6e}"])
    with open(folder / "jitter_dco.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerows([["name", "value"], ["carrier_hz", carrier],
                          ["reference_jitter_ps", "0.21"]])


def test_budget_read_back(tmp_path):
    write_budget(tmp_path)
    budget = spread.load_budget(tmp_path)
    assert sorted(budget["sources"]) == ["bias_ref", "ring"]
    assert budget["sources"]["bias_ref"] == pytest.approx(3e-9)
    assert budget["sources"]["ring"] == pytest.approx(1e-9)
    assert budget["reference"] == pytest.approx(2e-12)
    assert budget["carrier"] == pytest.approx(3.5e9)
    assert budget["figures"]["reference_jitter_ps"] == pytest.approx(0.21)


def test_budget_without_reference_column_fails(tmp_path):
    write_budget(tmp_path, header=["frequency_hz", "ring", "bias_ref", "latch"])
    with pytest.raises(spread.SpreadError, match="header"):
        spread.load_budget(tmp_path)


def test_budget_without_carrier_fails(tmp_path):
    write_budget(tmp_path, carrier="many")
    with pytest.raises(spread.SpreadError, match="carrier"):
        spread.load_budget(tmp_path)


def test_missing_budget_fails(tmp_path):
    with pytest.raises(OSError):
        spread.load_budget(tmp_path)


def test_start_plan_spreads_phase_delay_and_seed():
    plan = spread.start_plan(8, (11, 12))
    assert [seed for seed, _, _ in plan] == [11, 12] * 4
    assert [phase for _, phase, _ in plan] == pytest.approx(np.arange(8) / 8)
    assert plan[1][2] == pytest.approx(0.37)
    assert all(0 <= delay < spread.RELEASE_SPAN for _, _, delay in plan)


@pytest.mark.parametrize("noise_db, gain", [(0.0, 1.0), (20 * np.log10(2), 2.0), (-6.0, 0.501)])
def test_series_file_raises_the_noise_by_its_db(tmp_path, noise_db, gain):
    write_budget(tmp_path)
    budget = spread.load_budget(tmp_path)
    plain = np.loadtxt(spread.series_file(tmp_path, budget, 5, 4096))
    raised = np.loadtxt(spread.series_file(tmp_path, budget, 5, 4096, noise_db))
    assert plain.size == raised.size == 4096
    assert np.std(raised) / np.std(plain) == pytest.approx(gain, rel=1e-3)

# ==============================================================================
# test_margins.py     Tests of the row margins of two runs
# ==============================================================================
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import margins  # noqa: E402

CASES = ROOT / "tests" / "cases" / "margins"


def lines():
    rows = margins.read_rows(CASES / "limits.toml")
    base = margins.read_values(CASES / "base.csv")
    study = margins.read_values(CASES / "study.csv")
    found = margins.compare(rows, base, study, ["tt", "ss", "ff"])
    return {(line["row"], line["corner"]): line for line in found}


def test_margin_sign_on_each_side():
    upper = {"name": "upper", "max": 10.0}
    lower = {"name": "lower", "min": 3.0}
    assert margins.margin(upper, 4.0) == pytest.approx(6.0)
    assert margins.margin(upper, 12.0) == pytest.approx(-2.0)
    assert margins.margin(lower, 2.0) == pytest.approx(-1.0)
    assert margins.margin(lower, 3.5) == pytest.approx(0.5)


def test_window_takes_the_nearer_limit():
    window = {"name": "window", "min": 2.5, "max": 25.0}
    assert margins.margin(window, 3.0) == pytest.approx(0.5)
    assert margins.margin(window, 24.0) == pytest.approx(1.0)


def test_worst_in_both_orders():
    upper = {"name": "upper", "max": 10.0}
    lower = {"name": "lower", "min": 3.0}
    assert margins.worst(upper, [5.0, 7.0]) == 7.0
    assert margins.worst(upper, [7.0, 5.0]) == 7.0
    assert margins.worst(lower, [3.2, 4.0]) == 3.2
    assert margins.worst(lower, [4.0, 3.2]) == 3.2


def test_known_table():
    found = lines()
    upper = found[("upper", "tt")]
    assert upper["base"] == 4.0 and upper["study"] == 7.0
    assert upper["moved"] == pytest.approx(-3.0)
    assert margins.status(upper) == "met"
    assert margins.status(found[("upper", "ss")]) == "missed"
    assert found[("lower", "tt")]["moved"] == pytest.approx(0.5)
    assert found[("window", "tt")]["study_margin"] == pytest.approx(0.5)
    assert found[("window", "ss")]["base_margin"] == pytest.approx(5.0)
    assert margins.status(found[("soft", "tt")]) == "missed (stretch)"
    assert ("upper", "ff") not in found


def test_corner_read_from_first_word():
    study = margins.read_values(CASES / "study.csv")
    assert study[("upper", "tt")] == [5.0, 7.0]
    assert ("upper", "ss_cold") not in study


def test_row_missing_from_study_shows_not_run():
    rows = margins.read_rows(CASES / "limits.toml")
    base = margins.read_values(CASES / "base.csv")
    found = margins.compare(rows, base, {}, ["tt"])
    assert all(margins.status(line) == "not run" for line in found)
    assert all(line["moved"] is None for line in found)


@pytest.mark.parametrize("name", ["garbled.csv", "wrong_header.csv", "empty.csv", "absent.csv"])
def test_bad_values_fail(name):
    with pytest.raises((ValueError, OSError)):
        margins.read_values(CASES / name)


def test_row_without_limit_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "loose"\nfigure = "bench.loose"\n')
    with pytest.raises(ValueError):
        margins.read_rows(path)

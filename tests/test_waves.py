# ==============================================================================
# test_waves.py       Tests of the wrdata and log readers
# ==============================================================================
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from measure import waves  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


# wrdata

def test_read_wrdata_columns():
    data = waves.read_wrdata(CASES / "wrdata_good.txt")
    assert list(data) == ["time", "v(ref_clk)", "v(div)", "i(vdd)"]
    np.testing.assert_array_equal(data["time"], [0.0, 1e-10, 2.5e-10])
    np.testing.assert_array_equal(data["v(ref_clk)"], [0.0, 0.7, 0.7])
    np.testing.assert_array_equal(data["v(div)"], [0.7, 0.35, 0.0])
    np.testing.assert_array_equal(data["i(vdd)"], [-1e-3, -2e-3, -3e-3])


@pytest.mark.parametrize("name", ["wrdata_empty.txt", "wrdata_header_only.txt",
                                  "wrdata_no_header.txt", "wrdata_ragged.txt",
                                  "wrdata_garbled.txt", "wrdata_nan.txt"])
def test_read_wrdata_rejects(name):
    with pytest.raises(ValueError):
        waves.read_wrdata(CASES / name)


def test_read_wrdata_missing_file():
    with pytest.raises(FileNotFoundError):
        waves.read_wrdata(CASES / "no_such_file.txt")


# measure log

def test_read_measures_values():
    found = waves.read_measures((CASES / "measure_log.txt").read_text(), ["tr", "per", "vmax"])
    assert found["tr"] == pytest.approx(1.499859e-10, rel=1e-12)
    assert found["per"] == pytest.approx(3e-10, rel=1e-12)
    assert found["vmax"] == pytest.approx(-0.7021, rel=1e-12)
    assert "temp" not in found and "tnom" not in found


def test_read_measures_last_wins():
    assert waves.read_measures("a = 1.0\na = 2.5e-3\n")["a"] == 2.5e-3


@pytest.mark.parametrize("name", ["tfall", "delay"])
def test_read_measures_failed_or_missing(name):
    with pytest.raises(ValueError):
        waves.read_measures((CASES / "measure_log.txt").read_text(), ["tr", name])


def test_read_measures_garbled():
    with pytest.raises(ValueError):
        waves.read_measures("tr = 1.5e-1x0\n", ["tr"])


# ==============================================================================
# test_crossings.py   Figures, verdicts and tables of the crossings run
# ==============================================================================
import json
import math
import os
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "crossings"
sys.path.insert(0, str(ROOT / "benches" / "crossings"))
sys.path.insert(0, str(ROOT / "benches"))
import corners  # noqa: E402
import crossings  # noqa: E402
import sim  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Overrides
# ------------------------------------------------------------------------------
def test_overrides_are_numbers_by_key():
    assert corners.parse_overrides(["vdd=0.665", "rfac=0.8"]) == {"vdd": 0.665, "rfac": 0.8}


@pytest.mark.parametrize("items", [["vdd"], ["=0.7"], ["vd=0.665"], ["vdd=low"],
                                   ["vdd=0.7", "vdd=0.6"]])
def test_garbled_override_fails(items):
    with pytest.raises(ValueError):
        corners.parse_overrides(items)


def test_override_replaces_supply_and_keeps_the_corner_name(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    folder, name, vdd, temp, header, _ = sim.bench_inputs("ff_hot", tmp_path, {"vdd": 0.665})
    assert (name, vdd, temp) == ("ff_hot", 0.665, 100)
    assert header.splitlines()[0] == "* ff_hot"
    assert ".param vdd=0.665" in header
    assert ".param rfac=0.8" in header


def test_override_moves_passives_alone(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    _, _, vdd, temp, header, _ = sim.bench_inputs("ss", tmp_path, {"rfac": 0.8, "cfac": 0.8})
    assert (vdd, temp) == (0.665, 100)
    assert ".param rfac=0.8" in header and ".param cfac=0.8" in header
    assert ".param rfac=1.2" not in header


def test_override_under_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        sim.bench_inputs("ff_hot", tmp_path, {"vdd": 0.665})


def test_command_names_base_corner_and_overrides(tmp_path):
    line = crossings.command("fine", "ff_hot_low_vdd", tmp_path)
    assert line[line.index("--corner") + 1] == "ff_hot"
    assert "vdd=0.665" in line
    line = crossings.command("fine", "ss_low_rc", tmp_path)
    assert line[line.index("--corner") + 1] == "ss"
    assert "rfac=0.8" in line and "cfac=0.8" in line


def test_plan_keeps_bench_order_and_its_crossings():
    jobs = crossings.plan(["bbpd", "detector", "tuning"], list(crossings.CROSSINGS))
    assert jobs[0] == ("tuning", "ff_hot_low_vdd")
    assert ("detector", "ff_high_rc") not in jobs
    assert ("detector", "ss_low_rc") in jobs and ("bbpd", "ff_high_rc") in jobs
    assert len(jobs) == 3 + 1 + 3


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def test_figures_read_from_bench_output():
    found = crossings.read_figures(case("div678_met.txt"))
    assert found["period_ratio_7"] == [pytest.approx(6.99976)]
    assert found["skew_max_ps"] == [pytest.approx(0.654)]
    # measure lines with a position are not figures
    assert "div6_held_max" not in found
    assert "log" not in found


def test_unreadable_value_is_kept_as_nan():
    found = crossings.read_figures(case("fine_garbled.txt"))
    assert math.isnan(found["step_min_pct"][0])


# ------------------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------------------
def test_rows_come_from_the_limits():
    low, high = crossings.row("range_low"), crossings.row("range_high")
    assert (low["figure"], low["max"], "min" in low) == ("fmin_ghz", 3.0, False)
    assert (high["figure"], high["min"], "max" in high) == ("fmax_ghz", 4.0, False)


def test_fine_bench_met():
    lines = crossings.judge("fine", crossings.read_figures(case("fine_met.txt")))
    assert [line["status"] for line in lines] == ["met", "met", "met", "shown"]
    assert lines[0]["value"] == pytest.approx(0.0301)


def test_doubled_step_misses():
    lines = crossings.judge("fine", crossings.read_figures(case("fine_wide_step.txt")))
    assert [line["status"] for line in lines[:2]] == ["MISS", "met"]


def test_garbled_or_missing_figure_fails():
    garbled = crossings.judge("fine", crossings.read_figures(case("fine_garbled.txt")))
    assert [line["status"] for line in garbled[:2]] == ["met", "MISSING"]
    missing = crossings.judge("fine", crossings.read_figures(case("fine_no_max.txt")))
    assert [line["status"] for line in missing[:2]] == ["MISSING", "met"]
    empty = crossings.judge("fine", crossings.read_figures(""))
    assert {line["status"] for line in empty} == {"MISSING"}


def test_sign_of_a_minimum():
    criterion = {"figure": "step_min_pct", "min": 0.0}
    assert crossings.verdict(criterion, [0.01])[1] == "met"
    assert crossings.verdict(criterion, [-0.01])[1] == "MISS"


@pytest.mark.parametrize("values", [[2.9, 3.2], [3.2, 2.9]])
def test_worst_of_repeated_figure_in_both_orders(values):
    value, status = crossings.verdict({"figure": "fmin_ghz", "max": 3.0}, values)
    assert (value, status) == (3.2, "MISS")


@pytest.mark.parametrize("values", [[5.99, 6.3], [6.3, 5.99]])
def test_worst_of_a_window_in_both_orders(values):
    value, status = crossings.verdict(crossings.ratio("period_ratio_6", 6), values)
    assert (value, status) == (6.3, "MISS")


def test_ratio_window_catches_a_wrong_divide():
    assert crossings.verdict(crossings.ratio("period_ratio_8", 8), [7.0])[1] == "MISS"
    assert crossings.verdict(crossings.ratio("period_ratio_8", 8), [7.99])[1] == "met"


def test_flag_must_be_exactly_one():
    criterion = crossings.own("qec_ok", 1, 1)
    assert crossings.verdict(criterion, [1.0])[1] == "met"
    assert crossings.verdict(criterion, [0.0])[1] == "MISS"


def test_reported_figure_has_no_verdict():
    assert crossings.verdict(crossings.shown("leg_ua"), [296.0]) == (296.0, "shown")
    assert crossings.verdict(crossings.shown("leg_ua"), [])[1] == "MISSING"


# ------------------------------------------------------------------------------
# Folders and tables
# ------------------------------------------------------------------------------
def place(top, crossing, bench, stdout, exit_code=0, cpu=60.0):
    folder = top / crossing / bench
    folder.mkdir(parents=True)
    (folder / "stdout.txt").write_text(stdout)
    (folder / "stderr.txt").write_text("" if exit_code == 0 else "RuntimeError: ngspice failed\n")
    record = {"bench": bench, "crossing": crossing, "command": "benches/fine/fine.py",
              "exit": exit_code, "cpu_seconds": cpu, "wall_seconds": cpu}
    (folder / "record.json").write_text(json.dumps(record))


def test_table_of_an_earlier_run(tmp_path, capsys):
    place(tmp_path, "ff_hot_low_vdd", "fine", case("fine_met.txt"), cpu=240.0)
    place(tmp_path, "ss_low_rc", "fine", case("fine_wide_step.txt"), cpu=180.0)
    assert crossings.main(["--table", str(tmp_path)]) == 1
    text = (tmp_path / "crossings.txt").read_text()
    assert "ff_hot_low_vdd" in text and "MISS" in text
    assert "4.00" in text and "3.00" in text
    assert "total 7.0 CPU-minutes in 2 runs" in text
    rst = (tmp_path / "crossings.rst").read_text()
    assert rst.startswith(".. Generated by benches/crossings/crossings.py")
    assert rst.count(".. list-table::") == 2
    assert json.loads((tmp_path / "result.json").read_text())[1]["lines"][0]["status"] == "MISS"


def test_all_met_exits_zero(tmp_path):
    place(tmp_path, "ff_high_rc", "fine", case("fine_met.txt"))
    assert crossings.main(["--table", str(tmp_path)]) == 0


def test_failed_run_fails_the_table(tmp_path):
    place(tmp_path, "ff_hot_low_vdd", "fine", case("fine_met.txt"))
    place(tmp_path, "ff_hot_low_vdd", "bbpd", "", exit_code=1)
    assert crossings.main(["--table", str(tmp_path)]) == 2
    assert "RUN FAILED" in (tmp_path / "crossings.txt").read_text()


def test_empty_folder_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        crossings.main(["--table", str(tmp_path)])
    assert stop.value.code not in (0, None)


def test_every_bench_takes_the_overrides():
    # every standalone script behind the crossings accepts --set
    for bench in crossings.BENCHES.values():
        script = ROOT / bench["command"][0]
        assert "add_overrides" in script.read_text(), script

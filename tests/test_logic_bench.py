# ==============================================================================
# test_logic_bench.py Tests of the logic bench's result parsing
# ==============================================================================
import importlib.util
import pathlib
import shutil

import numpy as np
import pytest

ROOT  = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def text(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Case results
# ------------------------------------------------------------------------------
def test_pass_with_note():
    passed, reason, notes = logic.parse_case("cold_x14_a", text("logic_case_pass.txt"), 0)
    assert passed and reason == ""
    assert notes == ["lock_time_us 6.445"]


def test_fail_keeps_reason_and_assertion():
    passed, reason, notes = logic.parse_case("cold_x12_a", text("logic_case_fail.txt"), 0)
    assert not passed
    assert reason == "lock after 17.085 us, over 10 us"
    assert notes[0].startswith("assert lock rose")


def test_garbled_line_voids_the_run():
    with pytest.raises(logic.BenchError, match="unparsed"):
        logic.parse_case("cold_x14_a", text("logic_case_garbled.txt"), 0)


def test_missing_result_voids_the_run():
    with pytest.raises(logic.BenchError, match="0 result lines"):
        logic.parse_case("cold_x14_a", text("logic_case_missing.txt"), 0)


def test_two_results_void_the_run():
    doubled = text("logic_case_pass.txt") + "case cold_x14_a FAIL late\n"
    with pytest.raises(logic.BenchError, match="2 result lines"):
        logic.parse_case("cold_x14_a", doubled, 0)


def test_result_of_another_case_voids_the_run():
    with pytest.raises(logic.BenchError, match="names cold_x14_a"):
        logic.parse_case("cold_x16_a", "case cold_x14_a pass\n", 0)


def test_fail_without_reason_voids_the_run():
    with pytest.raises(logic.BenchError, match="without a reason"):
        logic.parse_case("dead_ring", "case dead_ring FAIL\n", 0)


def test_crash_is_no_pass():
    with pytest.raises(logic.BenchError, match="exited"):
        logic.parse_case("cold_x14_a", text("logic_case_pass.txt"), 1)


# ------------------------------------------------------------------------------
# Case list and reset test
# ------------------------------------------------------------------------------
def test_list():
    assert logic.parse_list("cases dead_ring\ncases cold_x14_a\n") == ["dead_ring", "cold_x14_a"]


@pytest.mark.parametrize("listing", ["", "cases dead_ring\nnoise\n", "cases a\ncases a\n"])
def test_bad_list(listing):
    with pytest.raises(logic.BenchError):
        logic.parse_list(listing)


def test_reset_figures():
    assert logic.parse_reset(text("logic_reset_good.txt"), 0) == (0, 0)
    assert logic.parse_reset("reset_unknowns = 3\nreset_missed = 1\n", 0) == (3, 1)


def test_reset_missing_figure():
    with pytest.raises(logic.BenchError, match="no reset_unknowns"):
        logic.parse_reset(text("logic_reset_missing.txt"), 0)


def test_reset_figure_twice():
    with pytest.raises(logic.BenchError, match="twice"):
        logic.parse_reset("reset_unknowns = 0\nreset_unknowns = 0\n", 0)


def test_reset_crash():
    with pytest.raises(logic.BenchError, match="exited"):
        logic.parse_reset(text("logic_reset_good.txt"), 2)


# ------------------------------------------------------------------------------
# Whole bench
# ------------------------------------------------------------------------------
def test_one_case_end_to_end(tmp_path, capsys):
    assert logic.main(["--dir", str(tmp_path), "--case", "dead_ring"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert any(logic.CASE_LINE.match(line) and line.split()[1] == "dead_ring" for line in lines)
    assert any(logic.RESET_FIGURE.match(line) for line in lines)
    assert any(line.startswith("failures = ") for line in lines)
    assert lines[-1].startswith("cpu_minutes = ")


def test_compile_error_exits_non_zero(tmp_path, monkeypatch, capsys):
    copy = tmp_path / "tree"
    for folder in ("model", "rtl", "tb"):
        shutil.copytree(ROOT / folder, copy / folder)
    bench = copy / "tb" / "logic_tb.sv"
    bench.write_text(bench.read_text().replace("endmodule", "endmodule garbage", 1))
    monkeypatch.setattr(logic, "ROOT", copy)
    assert logic.main(["--dir", str(tmp_path / "run"), "--case", "dead_ring"]) == 1
    captured = capsys.readouterr()
    assert "does not compile" in captured.err
    assert "failures = " not in captured.out


# ------------------------------------------------------------------------------
# DCO noise series of the noisy cases
# ------------------------------------------------------------------------------
def test_noise_series_follows_its_table(tmp_path):
    path = logic.noise_series(tmp_path, 7)
    written = np.array([float(line) for line in path.read_text().split()]) * 1e-12
    assert written.size == logic.NOISE_SAMPLES
    offsets = np.array([offset for offset, _ in logic.DCO_NOISE])
    noise = 10 ** (np.array([level for _, level in logic.DCO_NOISE]) / 10)
    expected = logic.phase_noise.rms_jitter(offsets, noise, logic.DCO_CARRIER)
    assert logic.phase_noise.band_rms(written, logic.REF_RATE) == pytest.approx(expected, rel=0.05)
    assert np.std(np.diff(written)) == pytest.approx(0.62e-12, rel=0.05)


def test_noise_series_enters_negated(tmp_path):
    path = logic.noise_series(tmp_path, 8)
    written = np.array([float(line) for line in path.read_text().split()[:100]])
    offsets = np.array([offset for offset, _ in logic.DCO_NOISE])
    noise = 10 ** (np.array([level for _, level in logic.DCO_NOISE]) / 10)
    series = logic.phase_noise.synthesize(offsets, noise, logic.DCO_CARRIER, logic.REF_RATE,
                                          logic.NOISE_SAMPLES, 8)
    assert written == pytest.approx(-series[:100] * 1e12, abs=1e-6)


def test_noisy_cases_are_cases_on_their_own_seeds():
    listed = (ROOT / "tb" / "logic_tb.sv").read_text()
    assert all(f'"{name}"' in listed for name in logic.NOISY_CASES)
    assert len(set(logic.NOISY_CASES.values())) == len(logic.NOISY_CASES)

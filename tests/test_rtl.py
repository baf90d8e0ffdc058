# ==============================================================================
# test_rtl.py         Icarus benches, lint and synthesis of the loop logic
# ==============================================================================
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT    = pathlib.Path(__file__).resolve().parents[1]
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
BENCH   = ROOT / "tb" / "loop_core_tb.sv"
RESET   = ROOT / "tb" / "reset_tb.sv"
FILES   = ["pd_capture.sv", "pi_filter.sv", "sigma_delta.sv", "fine_decoder.sv", "loop_core.sv",
           "ctrl_regs.sv", "edge_count.sv", "band_search.sv", "divider_restart.sv",
           "lock_detect.sv", "qec_trim.sv", "sequencer.sv", "rhoquad_ctrl.sv"]

SUMMARY  = re.compile(r"^loop_core_tb: (\d+) passed, (\d+) failed$", re.M)
LATENCY  = re.compile(r"^latency_cycles = (\d+)$", re.M)
UNKNOWNS = re.compile(r"^reset_unknowns = (\d+)$", re.M)
MISSED   = re.compile(r"^reset_missed = (\d+)$", re.M)


def run_bench(sources, bench, workdir):
    """Compile and run the bench, returning its passed and failed counts and latency."""
    image = pathlib.Path(workdir) / "loop_core_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "loop_core_tb", "-o", str(image),
                    *map(str, sources), str(bench)], check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                            timeout=120, check=True)
    return parse(result.stdout)


def parse(text):
    summary = SUMMARY.search(text)
    latency = LATENCY.search(text)
    if summary is None or latency is None:
        raise ValueError("bench output has no summary or latency line")
    return int(summary.group(1)), int(summary.group(2)), int(latency.group(1))


def run_reset(sources, workdir):
    """Compile and run the reset test, returning its exit code, unknown bits and missed cases."""
    image = pathlib.Path(workdir) / "reset_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image),
                    *map(str, sources), str(RESET)], check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                            timeout=120)
    return (result.returncode, *parse_reset(result.stdout))


def parse_reset(text):
    unknowns = UNKNOWNS.search(text)
    missed = MISSED.search(text)
    if unknowns is None or missed is None:
        raise ValueError("reset test output has no reset_unknowns or reset_missed line")
    return int(unknowns.group(1)), int(missed.group(1))


def copy_sources(destination):
    for source in SOURCES:
        shutil.copy(source, destination / source.name)
    return sorted(destination.glob("*.sv"))


def plant(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def bench_result(tmp_path_factory):
    return run_bench(SOURCES, BENCH, tmp_path_factory.mktemp("rtl"))


def test_sources_present():
    assert sorted(p.name for p in SOURCES) == sorted(FILES)


def test_bench_passes(bench_result):
    passed, failed, _ = bench_result
    assert failed == 0
    assert passed == 417


def test_latency_one_cycle(bench_result):
    assert bench_result[2] == 1


def test_bench_catches_swapped_sign(tmp_path):
    sources = copy_sources(tmp_path)
    plant(tmp_path / "pi_filter.sv", "integrator_sum  = early ?", "integrator_sum  = !early ?")
    _, failed, _ = run_bench(sources, BENCH, tmp_path)
    assert failed > 0


@pytest.mark.parametrize("name, old, new", [
    ("band_search.sv", "parameter int MARGIN      = 2", "parameter int MARGIN      = 1"),
    ("lock_detect.sv", "parameter int RUN_LIMIT      = 80", "parameter int RUN_LIMIT      = 81"),
    ("lock_detect.sv", "parameter int BALANCE_LIMIT  = 56", "parameter int BALANCE_LIMIT  = 58"),
    ("lock_detect.sv", "parameter int CLEAR_RUN      = 200", "parameter int CLEAR_RUN      = 201"),
    ("lock_detect.sv", "parameter int CLEAR_RUN      = 200", "parameter int CLEAR_RUN      = 199"),
    ("lock_detect.sv", "parameter int FAIL_WINDOWS   = 8", "parameter int FAIL_WINDOWS   = 7"),
    ("lock_detect.sv", "if (slip || (failed && fail_count == 3'(FAIL_WINDOWS - 1)))",
     "if (slip || failed)"),
    ("edge_count.sv", "parameter int WAIT_CYCLES  = 4", "parameter int WAIT_CYCLES  = 3"),
    ("qec_trim.sv", "raise        = qec ^ chop;", "raise        = qec;"),
])
def test_bench_catches_rule_slips(tmp_path, name, old, new):
    sources = copy_sources(tmp_path)
    plant(tmp_path / name, old, new)
    _, failed, _ = run_bench(sources, BENCH, tmp_path)
    assert failed > 0


# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------

def test_reset_clean(tmp_path):
    code, unknowns, missed = run_reset(SOURCES, tmp_path)
    assert (code, unknowns, missed) == (0, 0, 0)


def test_reset_catches_planted_x(tmp_path):
    sources = copy_sources(tmp_path)
    plant(tmp_path / "divider_restart.sv", "restart_rise <= 1'b0;", "restart_rise <= 1'bx;")
    code, unknowns, _ = run_reset(sources, tmp_path)
    assert unknowns > 0
    assert code != 0


@pytest.mark.parametrize("text", ["", "reset_unknowns = 0\n", "reset_missed = 0\n",
                                  "reset_unknowns = x\nreset_missed = 0\n"])
def test_reset_garbled_output_fails(text):
    with pytest.raises(ValueError):
        parse_reset(text)


# ------------------------------------------------------------------------------
# Failures of the runner itself
# ------------------------------------------------------------------------------

def test_missing_source_fails(tmp_path):
    with pytest.raises(subprocess.CalledProcessError):
        run_bench([s for s in SOURCES if s.name != "fine_decoder.sv"], BENCH, tmp_path)


@pytest.mark.parametrize("text", ["", "loop_core_tb: 12 passed\nlatency_cycles = 1\n",
                                  "loop_core_tb: 5 passed, 0 failed\n",
                                  "loop_core_tb: x passed, 0 failed\nlatency_cycles = 1\n"])
def test_garbled_output_fails(text):
    with pytest.raises(ValueError):
        parse(text)


# ------------------------------------------------------------------------------
# Lint and synthesis read
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", FILES)
def test_lint_clean(name):
    result = subprocess.run(["verilator", "--lint-only", "-Wall", "-y", str(ROOT / "rtl"),
                             str(ROOT / "rtl" / name)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "%Warning" not in result.stderr


def test_lint_top():
    result = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "rhoquad_ctrl",
                             *[str(s) for s in SOURCES if s.name != "loop_core.sv"]],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "%Warning" not in result.stderr


def test_yosys_maps_top_without_latches(tmp_path):
    sources = " ".join(str(s) for s in SOURCES if s.name != "loop_core.sv")
    script = f"read_slang {sources}; synth -top rhoquad_ctrl; check -assert"
    result = subprocess.run(["yosys", "-p", script], capture_output=True, text=True,
                            cwd=tmp_path)
    assert result.returncode == 0, result.stderr[-2000:]
    assert not re.search(r"\$_(DLATCH|SR)", result.stdout)
    flops = sum(int(n) for n in re.findall(r"^\s+(\d+)\s+\$_DFFE?_\w+$", result.stdout, re.M))
    assert flops == 421


def test_yosys_reads_and_maps(tmp_path):
    script = f"read_slang {' '.join(map(str, SOURCES))}; synth -top loop_core"
    result = subprocess.run(["yosys", "-p", script], capture_output=True, text=True,
                            cwd=tmp_path)
    assert result.returncode == 0, result.stderr[-2000:]
    flops = sum(int(n) for n in re.findall(r"^\s+(\d+)\s+\$_DFF_\w+$", result.stdout, re.M))
    assert flops == 102

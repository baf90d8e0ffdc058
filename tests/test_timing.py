# ==============================================================================
# test_timing.py      Tests of the timing bench's trace and events
# ==============================================================================
import importlib.util
import pathlib

import pytest

ROOT  = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "timing"

spec = importlib.util.spec_from_file_location("timing_bench", ROOT / "benches" / "timing" / "timing.py")
timing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(timing)

KNOWN_START = [("reset released",           2.0,  ""),
               ("bias step",                8.5,  ""),
               ("band search",              12.5, ""),
               ("band search, medium half", 16.5, "bias_settle low"),
               ("band found, acquire",      20.5, "bias 5, medium 7"),
               ("track",                    28.5, ""),
               ("first lock, trim",         32.5, "fine 37.50"),
               ("trim done, acquire",       36.5, "trim 20"),
               ("track",                    40.5, ""),
               ("lock asserted",            44.5, "+150 ppm")]
KNOWN_SWITCH = [("MODE write",              48.5, "x14 to x16"),
                ("lock deasserted",         52.5, ""),
                ("band search",             52.5, ""),
                ("band search, medium half", 56.5, "bias_settle low"),
                ("band found, acquire",     60.5, "bias 7, medium 3"),
                ("track",                   64.5, ""),
                ("first lock, trim",        68.5, "fine 35.50"),
                ("trim done, acquire",      72.5, "trim 21"),
                ("track",                   76.5, ""),
                ("lock asserted",           80.5, "-160 ppm")]


def known_lines():
    return (CASES / "known.csv").read_text().splitlines()


def written(tmp_path, lines):
    path = tmp_path / "trace.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def edited(lines, time_ns, **values):
    """The trace with fields of the row at time_ns replaced."""
    names = lines[0].split(",")
    out = []
    for line in lines:
        fields = line.split(",")
        if fields[0] == f"{time_ns:.3f}":
            for name, value in values.items():
                fields[names.index(name)] = str(value)
        out.append(",".join(fields))
    return out


# ------------------------------------------------------------------------------
# Events of a typed-in trace
# ------------------------------------------------------------------------------
def test_known_events():
    start, switch, release, write = timing.extract_events(timing.read_trace(CASES / "known.csv"))
    assert start == KNOWN_START
    assert switch == KNOWN_SWITCH
    assert (release, write) == (2.0, 48.5)


def test_table_counts_edges_from_the_origin():
    start, switch, release, write = timing.extract_events(timing.read_trace(CASES / "known.csv"))
    table = timing.event_table(switch, write, "switch")
    relock = table[-1].split()
    assert relock[:2] == ["lock", "asserted"]
    assert relock[2:5] == ["0.032", "0.004", "8"]
    assert timing.event_table(start, release, "start")[3].split()[2:5] == ["0.007", "0.007", "2"]


def test_lock_before_trim_is_caught():
    with pytest.raises(timing.TraceError, match="start-up: steps bias band acquire track,"):
        timing.extract_events(timing.read_trace(CASES / "lock_before_trim.csv"))


def test_lock_falling_before_the_write_is_caught():
    with pytest.raises(timing.TraceError, match="before the ratio switch"):
        timing.extract_events(timing.read_trace(CASES / "lock_falls_before_write.csv"))


def test_lock_glitch_before_the_write_is_caught(tmp_path):
    lines = known_lines()
    lines.insert(14, "46.500,1,4,0,5,7,37.5000,20,0,1,0,0,0,0,3.500525,150.0000")
    with pytest.raises(timing.TraceError, match="before the ratio switch"):
        timing.extract_events(timing.read_trace(written(tmp_path, lines)))


def test_relock_is_the_first_rise_after_the_switch(tmp_path):
    lines = known_lines() + ["88.500,1,4,0,7,3,35.5000,21,0,2,0,0,0,0,3.999360,-160.0000",
                             "92.500,1,4,0,7,3,35.5000,21,0,2,0,1,0,0,3.999360,-160.0000"]
    _, switch, _, _ = timing.extract_events(timing.read_trace(written(tmp_path, lines)))
    assert switch[-1][:2] == ("lock asserted", 80.5)


@pytest.mark.parametrize("time_ns", [16.5, 56.5])
def test_band_search_without_medium_half_fails(tmp_path, time_ns):
    lines = edited(known_lines(), time_ns, bias_settle=1)
    with pytest.raises(timing.TraceError, match="bias_settle fell 0 times"):
        timing.extract_events(timing.read_trace(written(tmp_path, lines)))


def test_no_relock_fails(tmp_path):
    lines = [line for line in known_lines() if not line.startswith(("80.500", "84.500"))]
    with pytest.raises(timing.TraceError, match="no relock"):
        timing.extract_events(timing.read_trace(written(tmp_path, lines)))


def test_no_switch_fails(tmp_path):
    lines = known_lines()[:14]
    with pytest.raises(timing.TraceError, match="no ratio switch"):
        timing.extract_events(timing.read_trace(written(tmp_path, lines)))


@pytest.mark.parametrize("name, match", [("cal_fail", "cal_fail"),
                                         ("loss_of_lock", "loss_of_lock")])
def test_fault_flags_fail(tmp_path, name, match):
    lines = edited(known_lines(), 64.5, **{name: 1})
    with pytest.raises(timing.TraceError, match=match):
        timing.extract_events(timing.read_trace(written(tmp_path, lines)))


# ------------------------------------------------------------------------------
# Missing or garbled traces
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name, match", [("garbled.csv", "unreadable freq_ghz"),
                                         ("no_header.csv", "header"),
                                         ("empty.csv", "header")])
def test_bad_trace_fails(name, match):
    with pytest.raises(timing.TraceError, match=match):
        timing.read_trace(CASES / name)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(timing.TraceError, match="no trace"):
        timing.read_trace(tmp_path / "trace.csv")


def test_rows_out_of_order_fail(tmp_path):
    lines = known_lines()
    lines[5], lines[6] = lines[6], lines[5]
    with pytest.raises(timing.TraceError, match="time does not increase"):
        timing.read_trace(written(tmp_path, lines))


def test_short_row_fails(tmp_path):
    lines = known_lines()
    lines[4] = lines[4].rsplit(",", 1)[0]
    with pytest.raises(timing.TraceError, match="15 fields"):
        timing.read_trace(written(tmp_path, lines))


@pytest.mark.parametrize("name, value", [("lock", 2), ("step", 7), ("div_sel", 3)])
def test_values_out_of_range_fail(tmp_path, name, value):
    with pytest.raises(timing.TraceError, match=name):
        timing.read_trace(written(tmp_path, edited(known_lines(), 24.5, **{name: value})))


# ------------------------------------------------------------------------------
# Testbench output
# ------------------------------------------------------------------------------
GOOD_RESULTS = ("result start_locked 1\nresult relocked 1\nresult rows 4077\n"
                "result assertions 0\nresult done 1\n")


def test_results():
    assert timing.parse_results(GOOD_RESULTS, 0)["rows"] == 4077


@pytest.mark.parametrize("text, code, match", [
    (GOOD_RESULTS, 1, "exited 1"),
    (GOOD_RESULTS + "VCD info: dumpfile\n", 0, "unparsed"),
    (GOOD_RESULTS.replace("result done 1\n", ""), 0, "did not finish"),
    (GOOD_RESULTS.replace("assertions 0", "assertions 2"), 0, "2 model assertions"),
    (GOOD_RESULTS.replace("start_locked 1", "start_locked 0"), 0, "cold start"),
    (GOOD_RESULTS.replace("result relocked 1\n", ""), 0, "no relock"),
    (GOOD_RESULTS + "result rows 4077\n", 0, "twice"),
])
def test_bad_results_fail(text, code, match):
    with pytest.raises(timing.TraceError, match=match):
        timing.parse_results(text, code)

# ==============================================================================
# test_tuning_schedule.py   Segment order and windows of the tuning bench
# ==============================================================================
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "tuning"))
import deck  # noqa: E402
import tuning as bench  # noqa: E402
from measure import tuning  # noqa: E402


def ends_table(fast, slow, bias=5):
    """Band ends of one bias code: fastest band at fine 0, slowest at fine 64."""
    return {(bias, 0, tuning.FINE_FAST): fast, (bias, 31, tuning.FINE_SLOW): slow}


def test_ends_climb_the_bias_codes_then_come_back():
    schedule = bench.ends_schedule([4, 5, 6])
    codes = [(s["bias"], s["medium"], s["fine"]) for s in schedule]
    assert codes == [(4, 0, 0), (5, 0, 0), (6, 0, 0), (6, 31, 64), (5, 31, 64), (4, 31, 64)]
    lengths = [s["length"] for s in schedule]
    assert lengths == [bench.FIRST_SEGMENT, bench.ENDS_SEGMENT, bench.ENDS_SEGMENT,
                       bench.SLOW_SEGMENT, bench.ENDS_SEGMENT, bench.ENDS_SEGMENT]
    assert all(s["window"] < s["length"] for s in schedule)


def test_fast_ends_up_then_slow_ends_down():
    schedule, bands = bench.bands_schedule([5], ends_table(4.6e9, 2.6e9))
    codes = bands[5]
    order = [(s["medium"], s["fine"]) for s in schedule]
    assert order == ([(m, tuning.FINE_FAST) for m in codes]
                     + [(m, tuning.FINE_SLOW) for m in reversed(codes)])
    # one flip of the fine bank, after the last fast end
    flips = [k for k in range(1, len(order)) if order[k][1] != order[k - 1][1]]
    assert flips == [len(codes)]


def test_long_segments_only_at_start_and_flip():
    schedule, bands = bench.bands_schedule([5], ends_table(4.6e9, 2.6e9))
    flip = len(bands[5])
    assert schedule[0]["length"] == bench.FIRST_SEGMENT
    assert schedule[flip]["length"] == bench.FLIP_SEGMENT
    for index, segment in enumerate(schedule):
        if index in (0, flip):
            assert segment["window"] == bench.WINDOW
            continue
        guess = tuning.estimate(ends_table(4.6e9, 2.6e9), 5,
                                segment["medium"] + 3.0 * segment["fine"] / 64, bench.MEDIUMS)
        assert segment["window"] == pytest.approx(bench.CODE_PERIODS / guess)
        toggled = bin(segment["medium"] ^ schedule[index - 1]["medium"]).count("1")
        settle = bench.CODE_SETTLE + bench.BIT_SETTLE * (toggled - 1)
        assert segment["length"] == pytest.approx(settle + segment["window"])
        assert segment["length"] < bench.FLIP_SEGMENT


def test_medium_step_settles_by_toggled_bits():
    schedule, bands = bench.bands_schedule([5], ends_table(4.6e9, 2.6e9))
    by_step = {(a["medium"], b["medium"], b["fine"]): b["length"] - b["window"]
               for a, b in zip(schedule, schedule[1:]) if a["fine"] == b["fine"]}
    assert 7 in bands[5] and 8 in bands[5]
    # 7 to 8 toggles four bits, 8 to 9 one, in either direction
    assert by_step[(7, 8, tuning.FINE_FAST)] == pytest.approx(bench.CODE_SETTLE
                                                             + 3 * bench.BIT_SETTLE)
    assert by_step[(8, 7, tuning.FINE_SLOW)] == pytest.approx(bench.CODE_SETTLE
                                                             + 3 * bench.BIT_SETTLE)
    assert by_step[(8, 9, tuning.FINE_FAST)] == pytest.approx(bench.CODE_SETTLE)
    assert by_step[(9, 8, tuning.FINE_SLOW)] == pytest.approx(bench.CODE_SETTLE)


def test_slower_band_gets_longer_window():
    schedule, _ = bench.bands_schedule([5], ends_table(4.6e9, 2.6e9))
    fast_ends = [s for s in schedule[1:] if s["fine"] == tuning.FINE_FAST]
    windows = [s["window"] for s in fast_ends]
    # medium codes rise, frequency falls, so each window is longer than the last
    assert all(b > a for a, b in zip(windows, windows[1:]))


def test_second_bias_code_starts_with_bias_segment():
    ends = {**ends_table(4.6e9, 2.6e9, 5), **ends_table(5.0e9, 2.8e9, 6)}
    schedule, bands = bench.bands_schedule([5, 6], ends)
    first_of_six = next(k for k, s in enumerate(schedule) if s["bias"] == 6)
    assert schedule[first_of_six]["length"] == bench.BIAS_SEGMENT


def write_wave(path, segments_hz, lengths, step=1e-12):
    """p1 a square-ish sine at each segment's frequency, vring at 0.4 V."""
    times, values, start, phase = [], [], 0.0, 0.0
    for freq, length in zip(segments_hz, lengths):
        t = np.arange(start, start + length, step)
        values.append(0.2 + 0.2 * np.sin(phase + 2 * np.pi * freq * (t - start)))
        phase += 2 * np.pi * freq * length
        times.append(t)
        start += length
    t, v = np.concatenate(times), np.concatenate(values)
    rows = "\n".join(f"{a:.6e} {b:.6e} 0.4" for a, b in zip(t, v))
    path.write_text("time v(p1) v(vring)\n" + rows + "\n")


def write_ring(path, segments_hz, lengths, step=1e-12):
    """Eight ring nodes 45 degrees apart, swinging 0 to vring at 0.4 V."""
    times, columns, start, phase = [], [[] for _ in deck.RING], 0.0, 0.0
    for number, (freq, length) in enumerate(zip(segments_hz, lengths)):
        t = np.arange(start, start + length, step)
        if number == len(lengths) - 1:
            t = np.append(t, start + length)
        times.append(t)
        for index, column in enumerate(columns):
            column.append(0.2 + 0.2 * np.sin(phase + 2 * np.pi * freq * (t - start)
                                              - index * np.pi / 4))
        phase += 2 * np.pi * freq * length
        start += length
    t = np.concatenate(times)
    data = np.column_stack([t] + [np.concatenate(c) for c in columns] + [np.full_like(t, 0.4)])
    header = "time " + " ".join(f"v({node})" for node in deck.RING) + " v(vring)"
    path.write_text(header + "\n" + "\n".join(" ".join(f"{v:.6e}" for v in row)
                                              for row in data) + "\n")


def test_ring_windows_read_known_frequencies(tmp_path):
    freqs, lengths = (4.0e9, 3.0e9), (0.7e-9, 0.8e-9)
    schedule = [{"length": 0.7e-9, "window": 1.4 / 4.0e9},
                {"length": 0.8e-9, "window": 1.4 / 3.0e9}]
    write_ring(tmp_path / "wave.txt", freqs, lengths)
    found = deck.ring_frequencies(tmp_path, "wave.txt", [0.0, 0.7e-9], schedule)
    assert found == pytest.approx(list(freqs), rel=1e-3)
    write_ring(tmp_path / "wave.txt", freqs[::-1], lengths)
    schedule = [{"length": 0.7e-9, "window": 1.4 / 3.0e9},
                {"length": 0.8e-9, "window": 1.4 / 4.0e9}]
    found = deck.ring_frequencies(tmp_path, "wave.txt", [0.0, 0.7e-9], schedule)
    assert found == pytest.approx(list(freqs[::-1]), rel=1e-3)


def test_ring_window_past_the_wave_fails(tmp_path):
    write_ring(tmp_path / "wave.txt", (3.0e9,), (1.0e-9,))
    schedule = [{"length": 1.5e-9, "window": 0.5e-9}]
    with pytest.raises(ValueError, match="past the wave"):
        deck.ring_frequencies(tmp_path, "wave.txt", [0.0], schedule)


def test_ring_wave_without_a_node_fails(tmp_path):
    write_wave(tmp_path / "wave.txt", (3.0e9,), (1.0e-9,))
    with pytest.raises(KeyError):
        deck.ring_frequencies(tmp_path, "wave.txt", [0.0], [{"length": 1e-9, "window": 0.5e-9}])


def test_segment_window_reads_known_frequencies(tmp_path):
    freqs, lengths = (4.0e9, 3.0e9), (1.2e-9, 1.4e-9)
    write_wave(tmp_path / "wave.txt", freqs, lengths)
    schedule = [{"length": 1.2e-9, "window": 0.9e-9}, {"length": 1.4e-9, "window": 1.1e-9}]
    found = deck.frequencies(tmp_path, "wave.txt", [0.0, 1.2e-9], schedule, window=1.0e-9)
    assert found == pytest.approx(list(freqs), rel=2e-3)
    # the other order of the same two frequencies
    write_wave(tmp_path / "wave.txt", freqs[::-1], lengths)
    found = deck.frequencies(tmp_path, "wave.txt", [0.0, 1.2e-9], schedule, window=1.0e-9)
    assert found == pytest.approx(list(freqs[::-1]), rel=2e-3)


def test_short_window_falls_back_to_settle_span(tmp_path):
    # 0.5 ns holds two rising edges at 3 GHz; all but the first 0.1 ns holds four
    write_wave(tmp_path / "wave.txt", (3.0e9,), (1.5e-9,))
    schedule = [{"length": 1.5e-9, "window": 0.5e-9}]
    found = deck.frequencies(tmp_path, "wave.txt", [0.0], schedule, settle=0.1e-9)
    assert found == pytest.approx([3.0e9], rel=2e-3)


def test_short_window_skips_the_start(tmp_path):
    # 2 GHz after a 5 GHz start; 1 ns holds two edges, the last three read 2 GHz
    write_wave(tmp_path / "wave.txt", (5.0e9, 2.0e9), (0.8e-9, 2.2e-9))
    schedule = [{"length": 3.0e-9, "window": 1.0e-9}]
    found = deck.frequencies(tmp_path, "wave.txt", [0.0], schedule, settle=0.1e-9)
    assert found == pytest.approx([2.0e9], rel=2e-3)


def test_too_few_edges_read_slow_or_fail(tmp_path):
    write_wave(tmp_path / "wave.txt", (1.0e9,), (1.5e-9,))
    schedule = [{"length": 1.5e-9, "window": 1.0e-9}]
    assert deck.frequencies(tmp_path, "wave.txt", [0.0], schedule, slow=1.0) == [1.0]
    with pytest.raises(ValueError, match="rising edges"):
        deck.frequencies(tmp_path, "wave.txt", [0.0], schedule)


def test_missing_wave_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        deck.frequencies(tmp_path, "wave.txt", [0.0], [{"length": 1e-9}])


# ------------------------------------------------------------------------------
# Processes
# ------------------------------------------------------------------------------
def test_one_process_takes_every_code_in_one_run():
    assert bench.split(range(16), 1) == [list(range(16))]


def test_three_processes_split_in_order():
    runs = bench.split(range(16), 3)
    assert len(runs) == 3 and sum(runs, []) == list(range(16))
    assert max(len(run) for run in runs) == 6


def test_ladder_moves_later_runs_past_a_stall():
    ladder = bench.Ladder(((5e-12, "klu"), (3e-12, "klu"), (2e-12, "")))
    start, rungs = ladder.take()
    assert start == 0 and rungs[0] == (5e-12, "klu")
    ladder.moved(start, 1)
    assert ladder.take() == (1, ((3e-12, "klu"), (2e-12, "")))
    # an earlier run that ran through moves nothing back
    ladder.moved(0, 0)
    assert ladder.take()[0] == 1
    ladder.moved(1, 5)
    assert ladder.take() == (2, ((2e-12, ""),))


def test_signoff_refuses_more_than_its_processes(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        bench.main(["--processes", "3"])

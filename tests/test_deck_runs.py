# ==============================================================================
# test_deck_runs.py   Corner step ladders and resumed DCO runs
# ==============================================================================
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "tuning"))
import deck  # noqa: E402


# ------------------------------------------------------------------------------
# Corner ladders
# ------------------------------------------------------------------------------
LADDER = ((5e-12, "klu"), (3e-12, "klu"), (2.5e-12, "klu"), (2e-12, "klu"), (2e-12, ""))


def test_corner_without_a_largest_step_keeps_every_rung():
    assert deck.corner_rungs("ss", LADDER) == LADDER
    assert deck.corner_rungs("ss_cold", LADDER) == LADDER


def test_tt_drops_5_ps():
    assert deck.corner_rungs("tt", LADDER) == LADDER[1:]


def test_ff_starts_below_the_step_that_stalls_there():
    kept = deck.corner_rungs("ff", LADDER)
    assert kept[0] == (2.5e-12, "klu")
    assert all(step <= deck.CORNER_STEP["ff"] for step, _ in kept)
    assert kept == LADDER[2:]


def test_ff_hot_keeps_3_ps():
    assert deck.corner_rungs("ff_hot", LADDER)[0] == (3e-12, "klu")


def test_step_may_sit_anywhere_in_a_rung():
    rungs = (("1e-14", 4e-12), ("1e-14", 3e-12), ("1e-18", 2e-12))
    assert deck.corner_rungs("ff", rungs, step=lambda rung: rung[1]) == rungs[2:]


def test_ladder_with_no_rung_small_enough_fails():
    with pytest.raises(ValueError):
        deck.corner_rungs("ff", ((5e-12, "klu"), (3e-12, "klu")))


def test_corner_from_the_header_line(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    (tmp_path / "header.spice").write_text("* ss_cold\n.temp 0\n")
    assert deck.corner_name(tmp_path) == "ss_cold"
    monkeypatch.setenv("SIGNOFF_CORNER", "ff_hot")
    assert deck.corner_name(tmp_path) == "ff_hot"


@pytest.mark.parametrize("first", ["* nokit\n", ".temp 27\n", ""])
def test_header_without_a_corner_fails(tmp_path, monkeypatch, first):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    (tmp_path / "header.spice").write_text(first + ".param vdd=0.7\n")
    with pytest.raises(ValueError):
        deck.corner_name(tmp_path)


def test_missing_header_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(FileNotFoundError):
        deck.corner_name(tmp_path)


# ------------------------------------------------------------------------------
# Resumed runs
# ------------------------------------------------------------------------------
def table(path, times, values):
    rows = "".join(f" {t:.9e}  {v:.6e}\n" for t, v in zip(times, values))
    path.write_text(" time v(p1)\n" + rows)
    return path


def test_pieces_join_at_each_origin(tmp_path):
    first = table(tmp_path / "a.txt", [0.0, 1e-9, 2e-9, 3e-9], [0.1, 0.2, 0.3, 0.4])
    second = table(tmp_path / "b.txt", [0.0, 1e-9, 2e-9], [0.31, 0.5, 0.6])
    deck.join_tables([(first, 0.0, 2e-9), (second, 2e-9, None)], tmp_path / "wave.txt")
    lines = (tmp_path / "wave.txt").read_text().splitlines()
    assert lines[0].split() == ["time", "v(p1)"]
    data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    np.testing.assert_allclose(data[:, 0], [0.0, 1e-9, 2e-9, 3e-9, 4e-9], atol=1e-21)
    np.testing.assert_allclose(data[:, 1], [0.1, 0.2, 0.31, 0.5, 0.6])


def test_pieces_with_other_vectors_fail(tmp_path):
    first = table(tmp_path / "a.txt", [0.0, 1e-9], [0.1, 0.2])
    second = tmp_path / "b.txt"
    second.write_text(" time v(p2)\n 0 0.1\n")
    with pytest.raises(ValueError):
        deck.join_tables([(first, 0.0, 1e-9), (second, 1e-9, None)], tmp_path / "wave.txt")


def test_empty_piece_fails(tmp_path):
    first = table(tmp_path / "a.txt", [0.0, 1e-9], [0.1, 0.2])
    (tmp_path / "b.txt").write_text("")
    with pytest.raises(ValueError):
        deck.join_tables([(first, 0.0, 1e-9), (tmp_path / "b.txt", 1e-9, None)],
                         tmp_path / "wave.txt")


def raw_state(path, times, nodes):
    """A binary raw file holding time and the given node voltages."""
    names = ["time"] + list(nodes)
    head = ("Title: test\nPlotname: Transient Analysis\nFlags: real\n"
            f"No. Variables: {len(names)}\nNo. Points: {len(times)}\nVariables:\n")
    head += "".join(f"\t{k}\t{'time' if k == 0 else 'v(' + name + ')'}\t"
                    f"{'time' if k == 0 else 'voltage'}\n" for k, name in enumerate(names))
    rows = np.column_stack([times] + [nodes[name] for name in nodes]).astype("<f8")
    path.write_bytes(head.encode() + b"Binary:\n" + rows.tobytes())


def test_stall_resumes_from_the_start_of_its_segment(tmp_path):
    raw_state(tmp_path / "state.raw", np.array([0.0, 1e-9, 2.002e-9, 3e-9]),
              {"p1": np.array([0.1, 0.2, 0.3, 0.4]), "vring": np.array([0.5, 0.5, 0.6, 0.6])})
    starts = [0.0, 2e-9, 4e-9]
    index, moment, state = deck.resume_point((starts, None, "wave.txt"), 3.5e-9, 0.0, tmp_path)
    assert index == 1
    assert moment == pytest.approx(2.002e-9)
    assert state == {"p1": 0.3, "vring": 0.6}
    assert not (tmp_path / "state.raw").exists()


def test_stall_in_the_first_segment_repeats_the_run(tmp_path):
    raw_state(tmp_path / "state.raw", np.array([0.0, 1e-9]),
              {"p1": np.array([0.1, 0.2])})
    starts = [0.0, 2e-9, 4e-9]
    assert deck.resume_point((starts, None, "wave.txt"), 1.5e-9, 0.0, tmp_path) is None


def test_resumed_run_stalling_in_its_own_first_segment_repeats(tmp_path):
    raw_state(tmp_path / "state.raw", np.array([0.0, 0.5e-9]), {"p1": np.array([0.1, 0.2])})
    starts = [0.0, 2e-9, 4e-9]
    assert deck.resume_point((starts, None, "wave.txt"), 3.0e-9, 2.0e-9, tmp_path) is None


def test_stall_with_no_saved_state_repeats(tmp_path):
    assert deck.resume_point(([0.0, 2e-9], None, "wave.txt"), 3e-9, 0.0, tmp_path) is None


def test_restart_leaves_driven_nodes_alone():
    lines = deck.restart_lines({"p1": 0.3, "avdd": 0.7, "bias0": 0.0, "en0": 0.7},
                               "Vdd avdd 0 0.7\nVbias0 bias0 0 PWL(0 0)\n"
                               "Ven0 en0_drive 0 0.7\nRen0 en0_drive en0 5000\n")
    assert ".ic v(p1)=0.3\n" in lines
    assert ".ic v(en0)=0.7\n" in lines
    assert "avdd" not in lines and "bias0" not in lines


def test_deck_from_a_state_has_no_kick():
    schedule = [{"bias": 6, "medium": 12, "fine": 32, "length": 1e-9}]
    text, _, _ = deck.deck("t", schedule, 0.7, "wave.txt", state={"p1": 0.25})
    assert ".ic v(p1)=0.25" in text
    assert "Ikick" not in text
    assert "write state.raw" in text
    balanced, _, _ = deck.deck("t", schedule, 0.7, "wave.txt")
    assert "Ikick_p" in balanced and ".ic" not in balanced

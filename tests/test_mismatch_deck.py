# ==============================================================================
# test_mismatch_deck.py Tests of saved states and restarts of mismatch decks
# ==============================================================================
import pathlib
import struct
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
for folder in ("benches", "benches/tuning"):
    sys.path.insert(0, str(ROOT / folder))
sys.path.insert(0, str(ROOT))
import mismatch_deck  # noqa: E402

NAMES = [("time", "time"), ("v(a)", "voltage"), ("v(x1.b)", "voltage"),
         ("v(n.x1.m1#di)", "voltage"), ("v1#branch", "current")]
ROWS  = [(0.0, 0.10, 0.20, 0.30, 1e-6),
         (1e-9, 0.11, 0.21, 0.31, 2e-6),
         (2e-9, 0.12, 0.22, 0.32, 3e-6)]


def raw(path, names=NAMES, rows=ROWS, points=None):
    head = ["Title: * test", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}",
            "Variables:"]
    head += [f"\t{k}\t{name}\t{kind}" for k, (name, kind) in enumerate(names)]
    blob = ("\n".join(head) + "\nBinary:\n").encode()
    blob += b"".join(struct.pack(f"<{len(row)}d", *row) for row in rows)
    path.write_bytes(blob)
    return path


# reading a state

def test_last_point_by_node_name(tmp_path):
    when, state = mismatch_deck.read_state(raw(tmp_path / "state.raw"))
    assert when == pytest.approx(2e-9)
    assert state == pytest.approx({"a": 0.12, "x1.b": 0.22})


def test_point_at_time_takes_the_solved_point_at_or_after_it(tmp_path):
    path = raw(tmp_path / "state.raw")
    assert mismatch_deck.read_state(path, 1e-9)[1]["x1.b"] == pytest.approx(0.21)
    assert mismatch_deck.read_state(path, 0.4e-9)[1]["a"] == pytest.approx(0.11)
    assert mismatch_deck.read_state(path, 0.0)[1]["a"] == pytest.approx(0.10)


def test_time_after_the_run_fails(tmp_path):
    with pytest.raises(ValueError, match="after the run"):
        mismatch_deck.read_state(raw(tmp_path / "state.raw"), 3e-9)


def test_short_data_fails(tmp_path):
    with pytest.raises(ValueError, match="values for"):
        mismatch_deck.read_state(raw(tmp_path / "state.raw", points=4))


def test_text_file_fails(tmp_path):
    path = tmp_path / "state.raw"
    path.write_text("Title: * test\nNo. Variables: 2\nNo. Points: 1\nValues:\n 0 0 0.1\n")
    with pytest.raises(ValueError, match="not a binary raw"):
        mismatch_deck.read_state(path)


def test_take_state_removes_the_file(tmp_path):
    raw(tmp_path / "state.raw")
    first, last = mismatch_deck.take_state(tmp_path, [0.0, 2e-9])
    assert (first["a"], last["a"]) == pytest.approx((0.10, 0.12))
    assert not (tmp_path / "state.raw").exists()


# restarting from it

DECK = "* test\nVa a 0 0.7\nR1 a x1.b 1k\n.options method=trap\n.tran 1p 1n\n.end\n"


def test_restart_sets_free_nodes_only():
    text = mismatch_deck.started(DECK, {"a": 0.12, "x1.b": 0.22})
    assert ".ic v(x1.b)=0.22\n" in text
    assert "v(a)" not in text
    assert text.index(".ic") < text.index(".options")
    assert "Ikick" not in text


def test_start_without_state_kicks_the_ring():
    text = mismatch_deck.started(DECK, None)
    assert "Ikick_p" in text and ".ic" not in text


def test_deck_without_options_line_fails():
    with pytest.raises(ValueError, match="options"):
        mismatch_deck.started("* test\n.end\n", {"b": 0.1})

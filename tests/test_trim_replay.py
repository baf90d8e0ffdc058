# ==============================================================================
# test_trim_replay.py Tests of the trim search replay in Icarus
# ==============================================================================
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
for folder in ("benches", "benches/tuning", "benches/quadrature"):
    sys.path.insert(0, str(ROOT / folder))
sys.path.insert(0, str(ROOT))
import quadrature  # noqa: E402
from measure import quadrature as qec  # noqa: E402


def table(null, offset, codes=range(32)):
    """qec_out of a detector whose error crosses zero at null, with an offset in LSB.

    qec_out is high with chop low while Q lags, below the null code.
    """
    return {chop: {code: ((null - code) * (1 if chop == 0 else -1) + offset) > 0
                   for code in codes} for chop in (0, 1)}


def bench_search(decisions):
    """Visits and code of the bench's own search on the same decisions."""
    visits, results = [], []
    for chop in (0, 1):
        found, result = qec.search_pass(lambda code: decisions[chop][code] != bool(chop))
        visits += [(chop, code) for code in found]
        results.append(result)
    return visits, qec.chosen_code(*results)


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return quadrature.build_replay(tmp_path_factory.mktemp("replay"))


@pytest.mark.parametrize("null, offset, visits, final", [
    (21.3, 2.0, [16, 24, 20, 22, 23, 16, 24, 20, 18, 19], 21),
    (21.3, -2.0, [16, 24, 20, 18, 19, 16, 24, 20, 22, 23], 21),
    (12.6, 0.0, [16, 8, 12, 14, 13, 16, 8, 12, 14, 13], 12),
    (9.4, 5.0, [16, 8, 12, 14, 15, 16, 8, 4, 6, 5], 9),
])
def test_replay_known_codes(binary, tmp_path, null, offset, visits, final):
    decisions = table(null, offset)
    replayed, code = quadrature.replay(binary, tmp_path, decisions)
    expected = [(0, at) for at in visits[:5]] + [(1, at) for at in visits[5:]]
    assert (replayed, code) == (expected, final)
    assert bench_search(decisions) == (expected, final)


def test_replay_needs_only_visited_codes(binary, tmp_path):
    decisions = table(9.4, 5.0)
    visits, code = bench_search(decisions)
    sparse = {chop: {at: decisions[chop][at] for hold, at in visits if hold == chop}
              for chop in (0, 1)}
    assert quadrature.replay(binary, tmp_path, sparse) == (visits, code)


def test_replay_rails_keep_the_mean(binary, tmp_path):
    # both passes raise everywhere in chop low and nowhere in chop high
    decisions = {0: {code: True for code in range(32)}, 1: {code: True for code in range(32)}}
    visits, code = quadrature.replay(binary, tmp_path, decisions)
    assert code == qec.chosen_code(31, 0) == 16
    assert (visits, code) == bench_search(decisions)


def test_replay_names_a_missing_code(binary, tmp_path):
    decisions = table(29.3, 2.0, range(8, 25))
    visits, code = quadrature.replay(binary, tmp_path, decisions)
    assert code is None and visits[-1] == (0, 28)


def test_replay_mismatch_fails(binary, tmp_path):
    decisions = table(12.6, 0.0)
    readings = {(chop, code): {"difference": 1.0 if value else -1.0}
                for chop in (0, 1) for code, value in decisions[chop].items()}
    visits, code = bench_search(decisions)
    quadrature.check_replay(binary, tmp_path, readings, 0.0, visits, code)
    with pytest.raises(RuntimeError, match="qec_trim visits"):
        quadrature.check_replay(binary, tmp_path, readings, 0.0, visits, code + 1)
    with pytest.raises(RuntimeError, match="qec_trim visits"):
        quadrature.check_replay(binary, tmp_path, readings, 0.0, visits[::-1], code)


def test_replay_garbled_input_fails(binary, tmp_path):
    with pytest.raises(ValueError, match="not finite"):
        quadrature.check_replay(binary, tmp_path, {(0, 16): {"difference": float("nan")}},
                                0.0, [(0, 16)], 16)
    broken = tmp_path / "broken.vvp"
    broken.write_text("not a compiled design\n")
    with pytest.raises(RuntimeError, match="replay failed"):
        quadrature.replay(broken, tmp_path, table(12.6, 0.0))

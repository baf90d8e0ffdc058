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


def table(null, offset, codes=range(32)):
    """Decisions of a detector whose error crosses zero at null, with an offset in LSB.

    qec_out is high with chop low while Q lags, below the null code.
    """
    return {chop: {code: ((null - code) * (1 if chop == 0 else -1) + offset) > 0
                   for code in codes} for chop in (0, 1)}


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return quadrature.build_replay(tmp_path_factory.mktemp("replay"))


@pytest.mark.parametrize("null, offset, first, final", [
    (21.3, 2.0, 23, 21),
    (21.3, -2.0, 19, 21),
    (12.6, 0.0, 12, 12),
    (9.4, 5.0, 14, 9),
])
def test_replay_known_codes(binary, tmp_path, null, offset, first, final):
    code, first_pass = quadrature.replay(binary, tmp_path, table(null, offset))
    assert (first_pass, code) == (first, final)


def test_replay_names_a_missing_code(binary, tmp_path):
    code, missing = quadrature.replay(binary, tmp_path, table(29.3, 2.0, quadrature.FIRST))
    assert code is None and missing == 28


def test_replay_without_mid_code_fails(binary, tmp_path):
    decisions = {chop: {code: True for code in range(20, 32)} for chop in (0, 1)}
    with pytest.raises(RuntimeError, match="replay failed"):
        quadrature.replay(binary, tmp_path, decisions)

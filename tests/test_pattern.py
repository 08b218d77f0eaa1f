from pathlib import Path

import numpy as np
import pytest

from enaquil import pattern

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def jots():
    return pattern.jot_sequence()


def test_count_and_charges(jots):
    assert len(jots) == 100
    assert {electrons for electrons, _ in jots} == {0, 1, 2}


def test_every_ordered_pair(jots):
    electrons = [e for e, _ in jots]
    pairs = set(zip(electrons, electrons[1:]))
    assert {(2, 1), (2, 0), (0, 2)} <= pairs
    assert len(pairs) == 9


def test_levels_in_range(jots):
    levels = np.array([level for _, level in jots])
    assert levels.min() == pytest.approx(0.4)
    assert levels.max() == pytest.approx(1.0)
    assert np.all((levels >= 0.4 - 1e-12) & (levels <= 1.0 + 1e-12))


def test_level_moves(jots):
    levels = np.array([pattern.REST_LEVEL_V] + [level for _, level in jots])
    moves = np.abs(np.diff(levels))
    assert moves.max() <= 0.150 + 1e-9
    assert np.count_nonzero(np.isclose(moves, 0.150)) >= 5


def test_expected_bits(jots):
    bits = pattern.expected_bits(jots)
    assert bits == [int(e > 0) for e, _ in jots]
    assert 0 < sum(bits) < 100


def test_read_times():
    times = pattern.read_times()
    assert times[0] == pytest.approx(6.36e-6)
    assert times[99] == pytest.approx(105.36e-6)
    assert np.allclose(np.diff(times), 1e-6)


def test_pwl_steps(tmp_path, jots):
    path = tmp_path / "jot.inc"
    pattern.write_pwl(path)
    lines = path.read_text().splitlines()
    assert "python3 -m enaquil.pattern benches/convert_jot.inc" in lines[1]

    points = [line.split()[1:] for line in lines if line.startswith("+ ") and line != "+ )"]
    times = np.array([float(t.rstrip("n")) * 1e-9 for t, _ in points])
    values = np.array([float(v) for _, v in points])
    assert np.all(np.diff(times) > 0)

    for i, (electrons, level) in enumerate(jots):
        start = (pattern.FLUSH_PERIODS + i) * 1e-6
        before = np.interp(start + 479e-9, times, values)
        after = np.interp(start + 482e-9, times, values)
        assert before == pytest.approx(level, abs=1e-7)
        assert before - after == pytest.approx(electrons * 340e-6, abs=1e-7)
        assert np.interp(start + 45e-9, times, values) == pytest.approx(
            np.interp(start - 10e-9, times, values), abs=1e-7
        )

    for p in range(pattern.FLUSH_PERIODS):
        assert np.interp(p * 1e-6 + 900e-9, times, values) == pytest.approx(0.7, abs=1e-7)


def test_committed_include_is_current(tmp_path):
    path = tmp_path / "jot.inc"
    pattern.write_pwl(path)
    assert (ROOT / "benches" / "convert_jot.inc").read_text() == path.read_text()

import pytest

from enaquil.search import BISECTION_STEPS, SearchError, find_threshold

RESOLUTION_UV = 340 / 2**BISECTION_STEPS


def comparator(threshold_a, threshold_b=None, calls=None):
    """Decides 1 above a bank's threshold, like the channel."""
    threshold_b = threshold_a if threshold_b is None else threshold_b

    def probe(steps_a, steps_b):
        if calls is not None:
            calls.append((list(steps_a), list(steps_b)))
        return [int(s > threshold_a) for s in steps_a], [int(s > threshold_b) for s in steps_b]

    return probe


def stuck(level):
    def probe(steps_a, steps_b):
        return [level] * len(steps_a), [level] * len(steps_b)

    return probe


@pytest.mark.parametrize("threshold, in_window", [(-50, 0), (170, 1), (400, 0)])
def test_finds_threshold(threshold, in_window):
    result = find_threshold(comparator(threshold))
    assert abs(result.threshold_uv - threshold) <= RESOLUTION_UV / 2
    assert abs(result.bank_a.threshold_uv - threshold) <= RESOLUTION_UV / 2
    assert result.in_window == in_window


def test_window_edges():
    assert find_threshold(comparator(5)).in_window == 1
    assert find_threshold(comparator(335)).in_window == 1
    assert find_threshold(comparator(-5)).in_window == 0
    assert find_threshold(comparator(345)).in_window == 0


@pytest.mark.parametrize("level", [0, 1])
def test_stuck_comparator_fails(level):
    with pytest.raises(SearchError):
        find_threshold(stuck(level))


@pytest.mark.parametrize("threshold", [-400, 700])
def test_missing_crossing_fails(threshold):
    with pytest.raises(SearchError):
        find_threshold(comparator(threshold))


def test_inverted_comparator_fails():
    def probe(steps_a, steps_b):
        return [int(s < 170) for s in steps_a], [int(s < 170) for s in steps_b]

    with pytest.raises(SearchError, match="not monotonic"):
        find_threshold(probe)


@pytest.mark.parametrize("threshold_a, threshold_b", [(150, 190), (190, 150)])
def test_banks_apart(threshold_a, threshold_b):
    result = find_threshold(comparator(threshold_a, threshold_b))
    assert abs(result.bank_a.threshold_uv - threshold_a) <= RESOLUTION_UV / 2
    assert abs(result.bank_b.threshold_uv - threshold_b) <= RESOLUTION_UV / 2
    assert abs(result.threshold_uv - 170) <= RESOLUTION_UV / 2


def test_one_bank_out_of_window():
    result = find_threshold(comparator(170, 400))
    assert result.bank_a.in_window and not result.bank_b.in_window
    assert result.in_window == 0
    assert abs(result.threshold_uv - 285) <= RESOLUTION_UV / 2


@pytest.mark.parametrize("threshold_a, threshold_b", [(170, 800), (800, 170)])
def test_one_bank_failing_fails(threshold_a, threshold_b):
    with pytest.raises(SearchError):
        find_threshold(comparator(threshold_a, threshold_b))


def test_batches_share_transients():
    calls = []
    find_threshold(comparator(170, -50, calls=calls))
    assert calls[0] == ([0, 340], [0, 340])
    assert calls[1] == ([170], [-340])
    assert all(len(a) <= 1 and len(b) <= 1 for a, b in calls[1:])
    assert len(calls) == 2 + BISECTION_STEPS


def test_bad_decision_fails():
    def probe(steps_a, steps_b):
        return [0.5] * len(steps_a), [0] * len(steps_b)

    with pytest.raises(SearchError):
        find_threshold(probe)

    def short(steps_a, steps_b):
        return [0] * (len(steps_a) - 1), [0] * len(steps_b)

    with pytest.raises(SearchError):
        find_threshold(short)

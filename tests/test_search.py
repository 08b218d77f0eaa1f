import math
import random

import pytest
from synthetic_channel import Channel

from enaquil.search import MAX_PERIODS, RESOLUTION_UV, ProbeError, SearchError, find_threshold, prelatch_zero


def near(found, expected):
    return abs(found - expected) <= RESOLUTION_UV / 2


@pytest.mark.parametrize("latch_offset_uv", [0.0, 25.0, -40.0])
@pytest.mark.parametrize("threshold, in_window", [(-50, 0), (170, 1), (400, 0)])
def test_finds_threshold(threshold, in_window, latch_offset_uv):
    result = find_threshold(Channel(threshold, latch_offset_uv=latch_offset_uv))
    assert near(result.threshold_uv, threshold)
    assert near(result.bank_a.threshold_uv, threshold)
    assert near(result.bank_b.threshold_uv, threshold)
    assert result.in_window == in_window


@pytest.mark.parametrize("latch_offset_uv", [0.0, 3.0, -12.0, 60.0])
def test_bracket_made_of_own_decisions(latch_offset_uv):
    result = find_threshold(Channel(157.0, 161.0, latch_offset_uv=latch_offset_uv))
    for bank, true in (("a", 157.0), ("b", 161.0)):
        probes = dict(getattr(result, f"bank_{bank}").probes)
        zeros = [step for step, bit in probes.items() if bit == 0]
        ones = [step for step, bit in probes.items() if bit == 1]
        assert max(zeros) <= true < min(ones)
        assert min(ones) - max(zeros) <= RESOLUTION_UV


def test_estimate_and_crossing_are_the_prelatch_zero():
    # The latch offset moves the decisions, never the pre-latch line.
    result = find_threshold(Channel(150.0, 190.0, latch_offset_uv=20.0))
    assert result.bank_a.estimate_uv == pytest.approx(130.0, abs=1e-6)
    assert result.bank_b.estimate_uv == pytest.approx(170.0, abs=1e-6)
    assert result.bank_a.crossing_uv == pytest.approx(130.0, abs=1e-6)
    assert near(result.bank_a.threshold_uv, 150.0)
    assert near(result.bank_b.threshold_uv, 190.0)


def test_window_edges():
    assert find_threshold(Channel(5)).in_window == 1
    assert find_threshold(Channel(335)).in_window == 1
    assert find_threshold(Channel(-5)).in_window == 0
    assert find_threshold(Channel(345)).in_window == 0


def test_window_probes_come_first_and_interleave():
    channel = Channel(170.0)
    result = find_threshold(channel)
    assert [channel.steps[p] for p in range(4)] == [0.0, 0.0, 340.0, 340.0]
    assert [step for step, _ in result.bank_a.probes[:2]] == [0.0, 340.0]
    assert [step for step, _ in result.bank_b.probes[:2]] == [0.0, 340.0]


def test_estimate_confirmed_in_two_probes_a_bank():
    # Without a latch offset the estimate and one probe CONFIRM_UV away make the bracket.
    result = find_threshold(Channel(157.0, 161.0))
    assert len(result.bank_a.probes) == len(result.bank_b.probes) == 4
    assert result.periods == 9


def test_offset_missed_by_the_estimate_widens():
    result = find_threshold(Channel(157.0, latch_offset_uv=45.0))
    assert near(result.bank_a.threshold_uv, 157.0)
    assert 4 < len(result.bank_a.probes) <= 12


@pytest.mark.parametrize("level", [0, 1])
def test_stuck_comparator_fails(level):
    with pytest.raises(SearchError, match="no crossing"):
        find_threshold(Channel(170.0, rule=lambda bank, step: level))


@pytest.mark.parametrize("threshold", [-400, 700])
def test_missing_crossing_fails(threshold):
    with pytest.raises(SearchError, match="no crossing"):
        find_threshold(Channel(threshold))


def test_inverted_comparator_fails():
    with pytest.raises(SearchError, match="not monotonic"):
        find_threshold(Channel(170.0, rule=lambda bank, step: int(step < 170)))


def test_one_bank_non_monotonic_fails():
    def rule(bank, step):
        return int(step < 170) if bank == "b" else int(step > 170)

    with pytest.raises(SearchError, match="bank b decides 0 at 340 uV and 1 at 0 uV, not monotonic"):
        find_threshold(Channel(170.0, rule=rule))


@pytest.mark.parametrize("threshold_a, threshold_b", [(150, 190), (190, 150)])
def test_banks_apart(threshold_a, threshold_b):
    result = find_threshold(Channel(threshold_a, threshold_b))
    assert near(result.bank_a.threshold_uv, threshold_a)
    assert near(result.bank_b.threshold_uv, threshold_b)
    assert near(result.threshold_uv, 170)


def test_one_bank_out_of_window():
    result = find_threshold(Channel(170, 400))
    assert result.bank_a.in_window and not result.bank_b.in_window
    assert result.in_window == 0
    assert near(result.threshold_uv, 285)


@pytest.mark.parametrize("threshold_a, threshold_b", [(170, 800), (800, 170)])
def test_one_bank_failing_fails(threshold_a, threshold_b):
    with pytest.raises(SearchError):
        find_threshold(Channel(threshold_a, threshold_b))


def test_railed_prelatch_outside_the_window_still_brackets():
    # A preamp railed at both window probes gives no estimate, so the search bisects.
    def prelatch(bank, step, value):
        return max(min(value, 0.01), -0.01)

    result = find_threshold(Channel(500.0, prelatch=prelatch))
    assert near(result.threshold_uv, 500.0)
    assert math.isnan(result.bank_a.estimate_uv)


def test_prelatch_falling_in_the_window_fails():
    with pytest.raises(SearchError, match="does not rise"):
        find_threshold(Channel(170.0, prelatch=lambda bank, step, value: -value))


@pytest.mark.parametrize(
    "garbled",
    [
        lambda bank, step, value: math.nan,
        lambda bank, step, value: math.inf,
        lambda bank, step, value: None,
        lambda bank, step, value: "0.0012",
        lambda bank, step, value: True,
    ],
)
def test_garbled_prelatch_fails(garbled):
    with pytest.raises(ProbeError, match="pre-latch"):
        find_threshold(Channel(170.0, prelatch=garbled))


def test_garbled_prelatch_late_in_the_search_fails():
    def prelatch(bank, step, value):
        return math.nan if bank == "b" and 100 < step < 300 else value

    with pytest.raises(ProbeError):
        find_threshold(Channel(170.0, prelatch=prelatch))


def test_missing_prelatch_fails():
    class NoPrelatch(Channel):
        def decision(self, period):
            return (super().decision(period)[0],)

    with pytest.raises(ProbeError, match="not a decision"):
        find_threshold(NoPrelatch(170.0))


@pytest.mark.parametrize("bit", [0.5, 2, -1, None])
def test_bad_decision_fails(bit):
    with pytest.raises(ProbeError, match="neither 0 nor 1"):
        find_threshold(Channel(170.0, rule=lambda bank, step: bit))


def test_period_limit_fails():
    with pytest.raises(SearchError, match="within 6 periods"):
        find_threshold(Channel(170.0), max_periods=6)
    assert MAX_PERIODS >= 2 * 16


def test_prelatch_zero():
    assert prelatch_zero((0.0, -0.02), (340.0, 0.02)) == pytest.approx(170.0)
    assert prelatch_zero((0.0, -0.01), (340.0, 0.03)) == pytest.approx(85.0)
    assert prelatch_zero((0.0, 0.02), (340.0, -0.02)) is None
    assert prelatch_zero((0.0, 0.02), (340.0, 0.02)) is None


def test_random_channels_bracket_their_thresholds():
    # latch offsets with the spread of the slow_cold mismatch samples, bank offsets of a few uV
    rng = random.Random(2026)
    for _ in range(300):
        offset = rng.gauss(0.0, 25.0)
        threshold_a = rng.uniform(60.0, 280.0)
        threshold_b = threshold_a + rng.gauss(0.0, 4.0)
        channel = Channel(threshold_a, threshold_b, latch_offset_uv=offset)
        result = find_threshold(channel)
        assert near(result.bank_a.threshold_uv, threshold_a)
        assert near(result.bank_b.threshold_uv, threshold_b)
        assert result.periods < MAX_PERIODS


@pytest.mark.parametrize("latch_offset_uv", [0.0, 25.0, -40.0])
@pytest.mark.parametrize("threshold_a, threshold_b", [(170.3, 170.3), (157.77, 161.21)])
def test_fine_bracket(threshold_a, threshold_b, latch_offset_uv):
    channel = Channel(threshold_a, threshold_b, latch_offset_uv=latch_offset_uv)
    result = find_threshold(channel, max_periods=2 * 24 + 2, resolution_uv=0.5, max_probes=24)
    for bank, true in (("a", threshold_a), ("b", threshold_b)):
        probes = dict(getattr(result, f"bank_{bank}").probes)
        zeros = [step for step, bit in probes.items() if bit == 0]
        ones = [step for step, bit in probes.items() if bit == 1]
        assert max(zeros) <= true < min(ones)
        assert min(ones) - max(zeros) <= 0.5
    assert abs(result.threshold_uv - (threshold_a + threshold_b) / 2) <= 0.25


def test_fine_bracket_fails_within_too_few_probes():
    with pytest.raises(SearchError, match="0.5 uV bracket after 6 probes"):
        find_threshold(Channel(170.3, latch_offset_uv=25.0), max_periods=40, resolution_uv=0.5, max_probes=6)

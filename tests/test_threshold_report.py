import pytest

from enaquil.search import SearchError, find_threshold
from enaquil.threshold import failure_lines, figure_lines


def comparator(threshold_a, threshold_b):
    def probe(steps_a, steps_b):
        return [int(step > threshold_a) for step in steps_a], [int(step > threshold_b) for step in steps_b]

    return probe


def figures(lines):
    return dict(line.split(" = ") for line in lines if " = " in line)


@pytest.mark.parametrize("threshold_a, threshold_b", [(150.0, 190.0), (190.0, 150.0)])
def test_figures_of_a_found_threshold(threshold_a, threshold_b):
    printed = figures(figure_lines(find_threshold(comparator(threshold_a, threshold_b))))
    assert float(printed["threshold_uv"]) == pytest.approx(170.0, abs=3.0)
    assert float(printed["threshold_a_uv"]) == pytest.approx(threshold_a, abs=3.0)
    assert float(printed["threshold_b_uv"]) == pytest.approx(threshold_b, abs=3.0)
    assert printed["in_window"] == "1"
    assert printed["bracketed"] == "1"


def test_stuck_channel_prints_no_threshold():
    with pytest.raises(SearchError) as error:
        find_threshold(comparator(-1e9, -1e9))
    printed = figures(failure_lines(error.value))
    assert "threshold_uv" not in printed
    assert printed["in_window"] == "0"
    assert printed["bracketed"] == "0"

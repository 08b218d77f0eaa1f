import pytest
from synthetic_channel import Channel

from enaquil import threshold
from enaquil.search import ProbeError, SearchError, find_threshold
from enaquil.threshold import failure_lines, figure_lines


def figures(lines):
    return dict(line.split(" = ") for line in lines if " = " in line)


@pytest.mark.parametrize("threshold_a, threshold_b", [(150.0, 190.0), (190.0, 150.0)])
def test_figures_of_a_found_threshold(threshold_a, threshold_b):
    printed = figures(figure_lines(find_threshold(Channel(threshold_a, threshold_b, latch_offset_uv=12.0))))
    assert float(printed["threshold_uv"]) == pytest.approx(170.0, abs=3.0)
    assert float(printed["threshold_a_uv"]) == pytest.approx(threshold_a, abs=3.0)
    assert float(printed["threshold_b_uv"]) == pytest.approx(threshold_b, abs=3.0)
    assert printed["in_window"] == "1"
    assert printed["bracketed"] == "1"
    assert set(printed) == {"threshold_uv", "in_window", "bracketed", "threshold_a_uv", "threshold_b_uv"}


def test_estimate_and_crossing_are_printed_without_figures():
    lines = figure_lines(find_threshold(Channel(150.0, 190.0, latch_offset_uv=12.0)))
    (line_a,) = [line for line in lines if line.startswith("bank a pre-latch")]
    assert "estimate 138.00 uV" in line_a
    assert "crossing 138.00 uV" in line_a
    assert "=" not in line_a


def test_stuck_channel_prints_no_threshold():
    with pytest.raises(SearchError) as error:
        find_threshold(Channel(170.0, rule=lambda bank, step: 1))
    printed = figures(failure_lines(error.value))
    assert "threshold_uv" not in printed
    assert printed["in_window"] == "0"
    assert printed["bracketed"] == "0"


@pytest.fixture
def bench_environment(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.delenv("ENAQUIL_THRESHOLD_SIM", raising=False)
    (tmp_path / "cells.spice").write_text(".subckt qcore INP INN\nCw0 INP INN 1f\n.ends\n")
    return tmp_path


def fake_search(failing):
    settings = []

    def run_search(directory, header, netlist, vdd, setting):
        settings.append(setting)
        if setting in failing:
            raise threshold.SimulationError("doAnalyses: TRAN:  Timestep too small; time = 8.86e-06")
        return find_threshold(Channel(157.0)), 9

    return run_search, settings


def test_failed_fast_run_is_repeated_at_the_reference(bench_environment, monkeypatch, capsys):
    run_search, settings = fake_search({"fast"})
    monkeypatch.setattr(threshold, "run_search", run_search)
    assert threshold.main() == 0
    out, err = capsys.readouterr()
    assert settings == ["fast", "reference"]
    assert "repeated at the reference" in err
    assert "=" not in err and "Timestep too small" not in err and "threshold_fast.log" in err
    assert figures(out.splitlines())["bracketed"] == "1"
    assert "reference settings" in out.splitlines()[-1]


def test_failed_reference_run_exits_non_zero(bench_environment, monkeypatch, capsys):
    run_search, settings = fake_search({"fast", "reference"})
    monkeypatch.setattr(threshold, "run_search", run_search)
    assert threshold.main() == 1
    out, err = capsys.readouterr()
    assert settings == ["fast", "reference"]
    assert "threshold_uv" not in out


def test_garbled_prelatch_exits_non_zero(bench_environment, monkeypatch, capsys):
    def run_search(directory, header, netlist, vdd, setting):
        raise ProbeError("bank a: pre-latch value nan at 0 uV is not finite")

    monkeypatch.setattr(threshold, "run_search", run_search)
    assert threshold.main() == 1
    out, err = capsys.readouterr()
    assert "threshold_uv" not in out and "not finite" in err


def test_unknown_setting_exits_non_zero(bench_environment, monkeypatch, capsys):
    monkeypatch.setenv("ENAQUIL_THRESHOLD_SIM", "nosuchsetting")
    assert threshold.main() == 1
    assert "not one of fast, reference" in capsys.readouterr().err


def test_schematic_core_exits_non_zero(bench_environment, monkeypatch, capsys):
    run_search, settings = fake_search(set())
    monkeypatch.setattr(threshold, "run_search", run_search)
    (bench_environment / "cells.spice").write_text(".subckt qcore INP INN\nxpre1 INP INN preamp1\n.ends\n")
    assert threshold.main() == 1
    out, err = capsys.readouterr()
    assert settings == [] and "threshold_uv" not in out and "not extracted" in err

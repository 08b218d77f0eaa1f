import pytest

from enaquil import whole_channel
from enaquil.pattern import expected_bits
from enaquil.threshold import SimulationError
from enaquil.whole_channel import ROOT, SIM_SETTINGS, StoppedEarly, compose, measure, window_pauses
from test_convert_check import bit_levels, dout_levels, known_results, write, write_holds

NETLIST = """* cells of the bench
.subckt qcore VDD VSS INP INN THP THN CLK OUTP OUTN VBPRE
X0 pre2n THN xpre2_taila xpre2_taila sg13_lv_pmos w=8u l=1u
Cw0 CLK OUTN 7.05e-18
.ends
.subckt bias VDD VSS IBIAS VBP VBPC VBN VBNC VBPRE
.ends
"""


@pytest.fixture
def run_folder(tmp_path):
    (tmp_path / "header.spice").write_text("* tt\n.temp 27\n.param vdd=1.2\n.param jot_rs=30k\n")
    (tmp_path / "cells.spice").write_text(NETLIST)
    return tmp_path


def composed(run_folder, bench):
    return compose(bench, run_folder / "header.spice", run_folder / "cells.spice")


@pytest.mark.parametrize("bench", ["convert", "power", "powerup"])
def test_deck_takes_header_and_netlist_first(run_folder, bench):
    deck, _, _, _ = composed(run_folder, bench)
    lines = deck.splitlines()
    assert lines[0] == (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()[0]
    assert lines[1:3] == [f".include {run_folder / 'header.spice'}", f".include {run_folder / 'cells.spice'}"]


@pytest.mark.parametrize("bench", ["convert", "power", "powerup"])
def test_schematic_core_never_enters(run_folder, bench):
    deck, _, _, _ = composed(run_folder, bench)
    includes = [line for line in deck.splitlines() if line.startswith(".include")]
    assert not any("qcore" in line for line in includes)
    assert not any(line.startswith(".include benches/") for line in includes)
    assert all(line.startswith(f".include {ROOT / 'cells'}/") for line in includes[2:])
    for name in ("ctia.sp", "quantizer.sp", "enaquil.sp"):
        assert f".include {ROOT / 'cells' / name}" in includes


def test_schematic_core_stays_out_without_an_extracted_one(run_folder):
    (run_folder / "cells.spice").write_text(".subckt bias VDD VSS\n.ends\n")
    deck, _, _, _ = composed(run_folder, "convert")
    assert "qcore.sp" not in deck


@pytest.mark.parametrize("bench", ["convert", "power", "powerup"])
def test_header_parameters_follow_the_pins(run_folder, bench):
    lines = composed(run_folder, bench)[0].splitlines()
    pins = [line for line in (ROOT / "benches" / "pins.inc").read_text().splitlines() if line.startswith(".param")]
    last_pin = max(lines.index(line) for line in pins)
    assert lines.index(".param jot_rs=30k") > last_pin
    assert lines.index(".param vdd=1.2") > last_pin


def test_control_block_becomes_commands(run_folder):
    deck, setup, tran, measures = composed(run_folder, "convert")
    lines = deck.splitlines()
    assert ".control" not in lines and ".endc" not in lines
    assert lines[-2:] == [".tran 1n 106u 0 10n uic", ".end"]
    assert "option method=trap xmu=0.4" in setup
    assert tran == "tran 1n 106u 0 10n uic"
    assert [line.split()[:2] for line in measures if line.startswith("wrdata")] == [
        ["wrdata", "dout.txt"],
        ["wrdata", "holds.txt"],
    ]


def test_pauses_frame_each_decision():
    pauses = window_pauses(3e-6, SIM_SETTINGS["fast"])
    assert [round(time * 1e9) for time, _ in pauses] == [900, 1775, 1900, 2775, 2900]
    outside, inside = ("reltol=1e-3", "method=trap"), ("reltol=1e-4", "method=gear")
    assert [options for _, options in pauses] == [outside, inside, outside, inside, outside]
    reference = window_pauses(3e-6, SIM_SETTINGS["reference"])
    assert [round(time * 1e9) for time, _ in reference] == [900, 1775, 1900, 2775, 2900]
    assert [options for _, options in reference] == [("method=trap",), ("method=gear",)] * 2 + [("method=trap",)]


@pytest.mark.parametrize("text, value", [("106u", 106e-6), ("10n", 1e-8), ("1.5meg", 1.5e6), ("16us", 16e-6), ("2e-6", 2e-6)])
def test_spice_numbers(text, value):
    assert whole_channel.spice_number(text) == pytest.approx(value)


class FakeNgspice:
    """Stands in for ngspice in pipe mode on the power bench, whose transient runs to 16 us.

    The transient stops at 10.8 us in the settings listed in stops, and the measures either print the
    figures or end ngspice as a measure that did not run does.
    """

    runs = []
    stops = ()
    measures_fail = False

    def __init__(self, directory, log_name):
        self.directory = directory
        self.log_name = log_name
        self.setting = log_name.removeprefix("power_").removesuffix(".log")
        self.commands = []
        self.until = None
        FakeNgspice.runs.append(self)
        (directory / log_name).write_text("")

    def command(self, *lines):
        self.commands.extend(lines)
        for line in lines:
            if line.startswith("stop when time > "):
                self.until = float(line.split(">")[1])
            elif line == "delete all":
                self.until = None
            elif line in ("run", "resume") and self.setting in self.stops and self.reached() > 10.8e-6:
                raise SimulationError("doAnalyses: TRAN:  Timestep too small; time = 1.08e-05")
        if any(line.startswith("compose electrons") for line in lines):
            if self.measures_fail:
                (self.directory / self.log_name).write_text("power: the VREF measure did not run\n")
                raise SimulationError(f"ngspice ended during 'end', see {self.log_name}")
            return ["conversions_correct = 10", "power_uw = 152.7", "vref_na = 0.14", "level = 1.2"]
        return []

    def reached(self):
        return 16e-6 if self.until is None else self.until + 1e-9

    def value(self, expression):
        assert expression == "time[length(time)-1]"
        return self.reached()

    def close(self):
        pass


@pytest.fixture
def fake(monkeypatch):
    monkeypatch.setattr(whole_channel, "NgspiceSession", FakeNgspice)
    FakeNgspice.runs = []
    FakeNgspice.stops = ()
    FakeNgspice.measures_fail = False
    return FakeNgspice


def test_fast_run_changes_tolerance_at_each_window(run_folder, fake):
    output, stop_s, setting = measure("power", run_folder, run_folder / "header.spice", run_folder / "cells.spice", "fast")
    assert setting == "fast" and stop_s == pytest.approx(16e-6)
    (run,) = fake.runs
    commands = [line for line in run.commands if line.startswith(("stop", "run", "resume", "option"))]
    assert commands[:9] == [
        "option method=trap xmu=0.4",
        "stop when time > 9e-07",
        "run",
        "option reltol=1e-3",
        "option method=trap",
        "stop when time > 1.775e-06",
        "resume",
        "option reltol=1e-4",
        "option method=gear",
    ]
    assert commands[-1] == "resume"
    assert "conversions_correct = 10" in output


def test_stopped_fast_run_repeats_at_the_reference(run_folder, fake, capsys):
    fake.stops = ("fast",)
    output, _, setting = measure("power", run_folder, run_folder / "header.spice", run_folder / "cells.spice", "fast")
    assert setting == "reference"
    assert [run.setting for run in fake.runs] == ["fast", "reference"]
    assert fake.runs[1].commands.count("run") == 1
    assert not [line for line in fake.runs[1].commands if line.startswith("option reltol")]
    assert "option method=gear" in fake.runs[1].commands
    note = capsys.readouterr().err
    assert "power_fast.log" in note and "repeated at the reference" in note
    assert "timestep" not in note.lower()


def test_stop_at_the_reference_repeats_with_gear(run_folder, fake, capsys):
    fake.stops = ("fast", "reference")
    output, _, setting = measure("power", run_folder, run_folder / "header.spice", run_folder / "cells.spice", "fast")
    assert setting == "gear"
    assert [run.setting for run in fake.runs] == ["fast", "reference", "gear"]
    assert "option method=gear" in fake.runs[2].commands
    assert not [line for line in fake.runs[2].commands if line.startswith(("stop", "resume", "option reltol"))]
    note = capsys.readouterr().err
    assert "power_reference.log" in note and "repeated at the gear settings" in note


def test_stop_with_gear_too_fails(run_folder, fake):
    fake.stops = ("fast", "reference", "gear")
    with pytest.raises(StoppedEarly):
        measure("power", run_folder, run_folder / "header.spice", run_folder / "cells.spice", "fast")


def test_failed_measure_is_no_reason_to_repeat(run_folder, fake):
    fake.measures_fail = True
    with pytest.raises(SimulationError, match="VREF measure did not run") as error:
        measure("power", run_folder, run_folder / "header.spice", run_folder / "cells.spice", "fast")
    assert not isinstance(error.value, StoppedEarly)
    assert len(fake.runs) == 1


def environment(monkeypatch, run_folder):
    monkeypatch.setenv("PDK_ROOT", str(run_folder))
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(run_folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(run_folder / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.delenv("ENAQUIL_WHOLE_CHANNEL_SIM", raising=False)


def test_bench_prints_the_deck_figures(run_folder, fake, monkeypatch, capsys):
    environment(monkeypatch, run_folder)
    assert whole_channel.main(["power"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:3] == ["conversions_correct = 10", "power_uw = 152.7", "vref_na = 0.14"]
    assert not any(line.startswith("level") for line in lines)
    assert lines[-1].endswith("reference settings")
    assert [run.setting for run in fake.runs] == ["reference"]


def test_settings_can_be_chosen(run_folder, fake, monkeypatch, capsys):
    environment(monkeypatch, run_folder)
    monkeypatch.setenv("ENAQUIL_WHOLE_CHANNEL_SIM", "fast")
    assert whole_channel.main(["power"]) == 0
    assert [run.setting for run in fake.runs] == ["fast"]
    monkeypatch.setenv("ENAQUIL_WHOLE_CHANNEL_SIM", "loose")
    assert whole_channel.main(["power"]) == 1
    assert "loose" in capsys.readouterr().err


def test_every_bench_has_known_settings():
    assert {name: bench.setting for name, bench in whole_channel.BENCHES.items()} == {
        "convert": "fast",
        "power": "reference",
        "powerup": "fast",
    }


def test_bench_that_stops_at_every_setting_exits_non_zero(run_folder, fake, monkeypatch, capsys):
    environment(monkeypatch, run_folder)
    fake.stops = ("fast", "reference", "gear")
    assert whole_channel.main(["power"]) == 1
    assert "=" not in capsys.readouterr().out


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "PDK_ROOT"])
def test_missing_environment_fails(run_folder, fake, monkeypatch, capsys, name):
    environment(monkeypatch, run_folder)
    monkeypatch.delenv(name)
    assert whole_channel.main(["convert"]) == 1
    assert capsys.readouterr().out == ""
    assert fake.runs == []


def test_netlist_without_the_extracted_core_fails(run_folder, fake, monkeypatch, capsys):
    environment(monkeypatch, run_folder)
    (run_folder / "cells.spice").write_text(NETLIST.replace("Cw0 CLK OUTN 7.05e-18\n", ""))
    assert whole_channel.main(["convert"]) == 1
    assert "not extracted" in capsys.readouterr().err
    assert fake.runs == []


def test_missing_figure_fails(run_folder):
    with pytest.raises(SimulationError, match="no flush_wrong"):
        whole_channel.figure_lines("powerup", ["wrong = 0"], run_folder, 1.2)


def test_convert_figures_come_from_the_check(run_folder):
    write(run_folder / "dout.txt", *dout_levels(bit_levels(expected_bits())))
    write_holds(run_folder / "holds.txt", known_results(ripple_uv=0.0))
    lines = whole_channel.figure_lines("convert", [], run_folder, 1.2)
    assert lines[0] == "correct = 100"
    assert (run_folder / "cds.txt").is_file()


def test_convert_without_holds_fails(run_folder):
    write(run_folder / "dout.txt", *dout_levels(bit_levels(expected_bits())))
    with pytest.raises(SimulationError, match="holds.txt is missing"):
        whole_channel.figure_lines("convert", [], run_folder, 1.2)

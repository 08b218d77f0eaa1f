import tempfile
from pathlib import Path

import numpy as np
import pytest

from enaquil import threshold
from enaquil.pattern import PERIOD_S, REST_LEVEL_V, STEP_AT_S, jot_points
from enaquil.threshold import (
    SIM_SETTINGS,
    STROBE_NS,
    ChannelSession,
    NgspiceSession,
    SimulationError,
    deck_text,
    pause_time,
    prelatch_time,
    read_time,
    step_gate_points,
)

VDD = 1.2

# a header as signoff writes it, with one swept pin
HEADER = Path(tempfile.mkdtemp(prefix="enaquil_header_")) / "header.spice"
HEADER.write_text("* tt\n.temp 27\n.param vdd=1.2\n.param vthdiff_pin=3.08m\n")


def deck(setting="fast", periods=6):
    settings = SIM_SETTINGS[setting]
    return deck_text("Enaquil threshold test deck", periods, str(HEADER), "/run/cells.spice", settings)


def test_deck_takes_the_core_from_the_netlist():
    lines = deck().splitlines()
    assert lines[0] == "Enaquil threshold test deck"
    includes = [line for line in lines if line.startswith(".include")]
    assert includes[:2] == [f".include {HEADER}", ".include /run/cells.spice"]
    assert not any("qcore" in line for line in lines)


def test_swept_pin_overrides_the_pin_file():
    lines = deck().splitlines()
    pins = next(i for i, line in enumerate(lines) if line.endswith("benches/pins.inc"))
    assert lines.index(".param vthdiff_pin=3.08m") > pins
    assert ".param vdd=1.2" in lines


def test_missing_header_fails(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        deck_text("deck", 6, str(tmp_path / "none.spice"), "/run/cells.spice", SIM_SETTINGS["fast"])


EXTRACTED = """* The cells of bench threshold
.subckt qcore VDD VSS INP INN THP THN CLK OUTP OUTN VBPRE
X0 pre2n THN xpre2_taila xpre2_taila sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p
+ ps=8.38u w=8u l=1u pre_layout=0
Cw0 CLK OUTN 7.05e-18
.ends
.subckt bias VDD VSS
C1 VDD VSS 1p
.ends
"""


def test_extracted_core_is_accepted(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED)
    assert threshold.check_extracted_core(path) == 1


def test_schematic_core_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED.replace("Cw0 CLK OUTN 7.05e-18\n", "xpre1 VDD VSS INP INN pre1p pre1n VBPRE preamp1\n"))
    with pytest.raises(SimulationError, match="not extracted"):
        threshold.check_extracted_core(path)


def test_missing_core_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED.replace(".subckt qcore", ".subckt qcore_old"))
    with pytest.raises(SimulationError, match="defines no qcore"):
        threshold.check_extracted_core(path)
    with pytest.raises(SimulationError, match="missing"):
        threshold.check_extracted_core(tmp_path / "absent.spice")


def test_deck_saves_dout_and_the_prelatch_nets():
    lines = deck().splitlines()
    (save,) = [line for line in lines if line.startswith(".save")]
    assert save.split()[1:] == ["v(dout)", "v(xquantizer.xcore.pre2p)", "v(xquantizer.xcore.pre2n)"]
    assert ".control" not in lines


@pytest.mark.parametrize("setting, tran", [("fast", ".tran 20n 6000n 0 20n"), ("reference", ".tran 5n 6000n 0 5n")])
def test_deck_step_ceiling(setting, tran):
    assert tran in deck(setting).splitlines()


def test_step_gate_gives_the_jot_pattern():
    # The search alters the step at each period's pause, and the gate only opens after it.
    steps_uv = [0.0, 340.0, 157.4, 0.0, 152.2, 162.6]
    gate = np.array(step_gate_points(len(steps_uv)))
    times = np.arange(0.0, len(steps_uv) * PERIOD_S, 0.5e-9)
    period_set = np.floor((times - pause_time(0)) / PERIOD_S).astype(int)
    step_v = np.array([steps_uv[p] * 1e-6 if p >= 0 else 0.0 for p in period_set])
    jot = REST_LEVEL_V - step_v * np.interp(times, gate[:, 0], gate[:, 1])

    pattern = np.array(jot_points([(REST_LEVEL_V, step * 1e-6) for step in steps_uv]))
    expected = np.interp(times, pattern[:, 0], pattern[:, 1])
    assert np.max(np.abs(jot - expected)) < 1e-12


def test_read_and_pause_times():
    assert read_time(0) == pytest.approx(2.36e-6)
    assert read_time(5) == pytest.approx(7.36e-6)
    assert prelatch_time(4) == pytest.approx(5.775e-6)
    assert prelatch_time(4) < 5e-6 + STROBE_NS[0] * 1e-9
    for period in range(4):
        assert read_time(period - 2) < pause_time(period) < period * PERIOD_S + STEP_AT_S


class FakeNgspice:
    """Stands in for ngspice: writes DOUT and the pre-latch difference as wrdata would."""

    def __init__(self, directory, dout, prelatch, pause_offset_s=2e-9):
        self.directory = directory
        self.dout = dout
        self.prelatch = prelatch
        self.pause_offset_s = pause_offset_s
        self.commands = []
        self.until = None

    def command(self, *lines):
        self.commands.extend(lines)
        for line in lines:
            if line.startswith("stop when time > "):
                self.until = float(line.split(">")[1])
            if line.startswith("wrdata dout.txt"):
                self.write("dout.txt", self.dout)
            if line.startswith("wrdata prelatch.txt"):
                self.write("prelatch.txt", self.prelatch)
        return []

    def value(self, expression):
        assert expression == "time[length(time)-1]"
        return self.until + self.pause_offset_s

    def write(self, name, function):
        if function is None:
            return
        times = np.arange(0.0, self.until, 10e-9)
        np.savetxt(self.directory / name, np.column_stack([times, function(times)]), fmt="%.9e")


def session(tmp_path, dout, prelatch, setting="fast", **fake):
    channel = ChannelSession(tmp_path, str(HEADER), "/run/cells.spice", VDD, setting)
    channel.ngspice = FakeNgspice(tmp_path, dout, prelatch, **fake)
    return channel


def dout_of(bits):
    """DOUT that takes the decision of each jot from 870 ns of the next period."""

    def dout(times):
        level = np.zeros_like(times)
        for period, bit in enumerate(bits):
            level[times >= (period + 1) * PERIOD_S + 870e-9] = bit * VDD
        return level

    return dout


def prelatch_of(values):
    """Pre-latch difference that holds each jot's value from 100 ns of the next period until after the STROBE."""

    def prelatch(times):
        level = np.full_like(times, 0.5)
        for period, value in enumerate(values):
            start = (period + 1) * PERIOD_S
            level[(times >= start + 100e-9) & (times < start + STROBE_NS[0] * 1e-9 + 10e-9)] = value
        return level

    return prelatch


def test_decision_reads_dout_and_prelatch(tmp_path):
    channel = session(tmp_path, dout_of([0, 1, 1, 0]), prelatch_of([-0.02, -0.019, 0.023, 0.0004]))
    for period in range(6):
        channel.run_to(period)
        channel.set_step(0.0)
    assert channel.decision(0) == (0, pytest.approx(-0.02))
    assert channel.decision(1) == (1, pytest.approx(-0.019))
    assert channel.decision(2) == (1, pytest.approx(0.023))
    assert channel.decision(3) == (0, pytest.approx(0.0004))


def test_decision_window_runs_at_the_tight_tolerance(tmp_path):
    channel = session(tmp_path, dout_of([0]), prelatch_of([0.0]))
    channel.run_to(0)
    channel.run_to(1)
    commands = [line for line in channel.ngspice.commands if not line.startswith("delete")]
    assert commands == [
        "stop when time > 3.61e-07",
        "run",
        "option reltol=1e-3",
        "stop when time > 7.75e-07",
        "resume",
        "option reltol=1e-4",
        "stop when time > 9e-07",
        "resume",
        "option reltol=1e-3",
        "stop when time > 1.361e-06",
        "resume",
    ]


def test_reference_runs_at_the_project_tolerance(tmp_path):
    channel = session(tmp_path, dout_of([0]), prelatch_of([0.0]), setting="reference")
    channel.run_to(0)
    channel.run_to(1)
    assert not [line for line in channel.ngspice.commands if line.startswith("option")]


def test_late_pause_fails(tmp_path):
    channel = session(tmp_path, dout_of([0]), prelatch_of([0.0]), pause_offset_s=150e-9)
    with pytest.raises(SimulationError, match="paused at"):
        channel.run_to(0)


def test_undecided_dout_fails(tmp_path):
    channel = session(tmp_path, lambda times: np.full_like(times, 0.6), prelatch_of([0.0]))
    for period in range(3):
        channel.run_to(period)
    with pytest.raises(SimulationError, match="DOUT at 0.600 V"):
        channel.decision(0)


def test_missing_prelatch_file_fails(tmp_path):
    channel = session(tmp_path, dout_of([0]), None)
    for period in range(3):
        channel.run_to(period)
    with pytest.raises(SimulationError, match="prelatch.txt is missing"):
        channel.decision(0)


def test_garbled_prelatch_file_fails(tmp_path):
    def garbled(times):
        level = prelatch_of([0.001])(times)
        level[len(level) // 2] = np.nan
        return level

    channel = session(tmp_path, dout_of([0]), garbled)
    for period in range(3):
        channel.run_to(period)
    with pytest.raises(SimulationError, match="prelatch.txt.*not finite"):
        channel.decision(0)


def test_ngspice_session_reads_values_and_fails_on_errors(tmp_path):
    (tmp_path / "rc.sp").write_text(
        "rc test\nv1 in 0 pwl(0 0 10n 0 11n 1)\nr1 in out 1k\nc1 out 0 1p\n.tran 1n 100n\n.end\n"
    )
    ngspice = NgspiceSession(tmp_path, "rc.log")
    try:
        ngspice.command("source rc.sp")
        ngspice.command("stop when time > 50n", "run")
        assert 50e-9 < ngspice.value("time[length(time)-1]") < 52e-9
        assert ngspice.value("v(out)[length(v(out))-1]") == pytest.approx(1 - np.exp(-39.5e-9 / 1e-9), abs=0.02)
        with pytest.raises(SimulationError, match="no such command"):
            ngspice.command("nosuchcommand")
        with pytest.raises(SimulationError, match="no value"):
            ngspice.value("length(v(nonet))")
    finally:
        ngspice.close()
    assert "rc test" in (tmp_path / "rc.log").read_text()


OPERATING_POINT = [
    "Note: Starting source stepping",
    "Warning: singular matrix:  check node xquantizer.xcore.net_133_54_7_9",
    "Warning: source stepping failed",
    "Note: Transient op started",
    "Note: Transient op finished successfully",
]


def test_singular_step_inside_a_converged_operating_point_is_no_failure():
    assert threshold.failure_line(OPERATING_POINT) is None


def test_singular_matrix_without_an_operating_point_fails():
    output = OPERATING_POINT[:3] + ["Note: Transient op started", "Warning: transient op failed"]
    assert threshold.failure_line(output) == OPERATING_POINT[1]


def test_singular_matrix_after_the_operating_point_fails():
    output = OPERATING_POINT + ["Warning: singular matrix:  check node dout"]
    assert threshold.failure_line(output) == output[-1]


def test_timestep_failure_is_reported():
    output = ["doAnalyses: TRAN:  Timestep too small; time = 7.8e-07"]
    assert threshold.failure_line(output) == output[0]

import math

import numpy as np
import pytest

from enaquil import column, column_bench

TAPS = [member.slot for member in column.MEMBERS]


def values(elements, prefix):
    return [float(line.split()[-1]) for line in elements if line.startswith(prefix)]


def test_sections_cover_the_line_and_end_at_each_tap():
    sections = column.line_sections(TAPS)
    assert sections[0][0] == 1 and sections[-1][1] == column.SLOTS
    assert all(after[0] == before[1] + 1 for before, after in zip(sections, sections[1:]))
    assert {last for _, last in sections} >= set(TAPS)
    assert max(last - first + 1 for first, last in sections) == 8


def test_line_totals_are_the_whole_metal():
    # 4 um of Metal2 along 64 slots of 70 um, at 0.103 ohm per square: 115.36 ohm
    line = column.Line("vinjh", "Metal2", 4.0)
    elements = column.line_elements(line, TAPS)
    assert sum(values(elements, "rl_")) == pytest.approx(115.36, rel=1e-4)
    per_um = (18.2 * 4.0 + 2 * 75.0) * 1e-18
    assert sum(values(elements, "cl_")) == pytest.approx(per_um * 64 * 70.0, rel=1e-4)


def test_line_nodes_start_at_the_pin():
    elements = column.line_elements(column.Line("vref", "Metal2", 2.0), TAPS)
    assert elements[0].split()[1:3] == ["vref", "vref_8"]
    vss = column.line_elements(column.Line("vss", "TopMetal2", 30.0), TAPS)
    assert vss[0].split()[1:3] == ["0", "vss_8"]
    assert any(line.split()[1:3] == ["vref_63", "vref_64"] for line in elements)


def test_members_hang_on_their_slots():
    victim = dict(zip(column.CHANNEL_PORTS, column.member_nodes(column.VICTIM)))
    grouped = dict(zip(column.CHANNEL_PORTS, column.member_nodes(column.GROUP)))
    assert (victim["VDD"], victim["VSS"], victim["VTHP"], victim["STROBE"]) == ("vdd_64", "vss_64", "vthp_64", "strobe_64")
    assert (victim["JOT"], victim["DOUT"], victim["IREF"]) == ("jot_victim", "dout_victim", "iref_victim")
    assert (grouped["VREF"], grouped["CLR"]) == ("vref_32", "clr_32")
    assert column.instance_line(column.GROUP).endswith(" channel_group")
    assert column.instance_line(column.VICTIM).endswith(" channel")


def test_group_bias_lines_are_62_lines_in_parallel():
    single = column.bias_line_elements(column.Member("one", 32, 1))
    grouped = column.bias_line_elements(column.GROUP)
    # the group's lines have the mean length of slots 1 to 62, 31.5 slots, against 32 for the single one
    assert values(grouped, "rb_")[0] == pytest.approx(values(single, "rb_")[0] * 31.5 / 32 / 62)
    assert values(grouped, "cb_")[0] == pytest.approx(values(single, "cb_")[0] * 31.5 / 32 * 62)


def test_group_jot_and_loads_scale():
    elements = column.jot_elements(column.GROUP, [(0.7, 0), (0.7, 2)])
    assert elements[1].endswith("{jot_rs/62}") and elements[2].endswith("{jot_c*62}")
    assert "0.69932" in elements[0]
    load = column.dout_load_elements(column.GROUP)
    assert load[0].endswith("sg13g2_inv_1_group") and load[1].endswith("620f")


def test_scaled_timing_scales_drivers_and_lines():
    lines = column.scaled_timing(62)
    resistors = [line for line in lines if line.startswith("rclr")]
    capacitors = [line for line in lines if line.startswith("cbus_clr")]
    assert resistors == ["rclr clr_src clr {rlogic/62}"]
    assert capacitors == ["cbus_clr clr 0 {500f*62}"]


def dout_waves(bits_by_member, vdd=1.2, swap=None, middle=None):
    times = np.arange(0, 13e-6, 1e-9)
    waves = {}
    for member, bits in bits_by_member.items():
        wave = np.zeros_like(times)
        for index, bit in enumerate(bits):
            start = (column.FLUSH_PERIODS + index + 1) * 1e-6 + 860e-9
            level = vdd * bit
            if swap == (member, index):
                level = vdd * (1 - bit)
            if middle == (member, index):
                level = vdd / 2
            wave[(times >= start) & (times < start + 1e-6)] = level
        waves[member] = wave
    return times, waves


EXPECTED = {
    "victim": [int(count > 0) for count in column.VICTIM_ELECTRONS],
    "neighbour": [int(count > 0) for count in column.NEIGHBOUR_ELECTRONS],
}


@pytest.mark.parametrize(
    "change, correct",
    [({}, 12), ({"swap": ("victim", 0)}, 11), ({"swap": ("neighbour", 5)}, 11), ({"middle": ("victim", 3)}, 11)],
)
def test_conversions_counted(change, correct):
    times, waves = dout_waves(EXPECTED, **change)
    found, lines = column_bench.conversions_correct(times, waves, column.conversion_reads(), 1.2)
    assert found == correct
    assert len(lines) == 12


def test_power_per_channel():
    # 45.86 nC in 6 us at 1.2 V is 9.172 mW for the column, 143.3 uW a channel
    assert column_bench.power_per_channel_uw(-4.586e-8, 1.2, 6e-6) == pytest.approx(143.31, rel=1e-4)
    for charge in (4.586e-8, 1e30, math.nan):
        with pytest.raises(column_bench.ColumnError):
            column_bench.power_per_channel_uw(charge, 1.2, 6e-6)


def test_test_mode_gain_is_signed_and_guarded():
    assert column_bench.injected_gain(0.3126, 0.3614, 0.3025, 0.2975) == pytest.approx(9.76)
    assert column_bench.injected_gain(0.3126, 0.3614, 0.2975, 0.3025) == pytest.approx(-9.76)
    with pytest.raises(column_bench.ColumnError, match="not near ten times"):
        column_bench.injected_gain(0.3126, 0.3370, 0.3025, 0.2975)
    with pytest.raises(column_bench.ColumnError, match="did not run"):
        column_bench.injected_gain(1e30, 0.3614, 0.3025, 0.2975)


def test_group_ratios():
    single = {"supply": 2.0e-10, "vref": 1.5e-14}
    ratios = column_bench.group_ratios(single, {"supply": 62 * 2.0e-10, "vref": 62 * 1.5e-14 * 1.02})
    assert ratios == pytest.approx({"supply": 1.0, "vref": 1.02})
    with pytest.raises(column_bench.ColumnError, match="no vref"):
        column_bench.group_ratios(single, {"supply": 1.0})
    with pytest.raises(column_bench.ColumnError):
        column_bench.group_ratios({"supply": math.nan}, {"supply": 1.0})


def test_settle_time_of_an_exponential():
    # 10 % short at the ramp's end at 2 us, 100 ns time constant: inside 2 % after 100 ns ln 5
    times = np.linspace(0, 12e-6, 120001)
    current = 2.5e-6 * (1 - 0.1 * np.exp(-np.clip(times - 2e-6, 0, None) / 100e-9))
    seconds, final = column_bench.settle_time(times, current, 2e-6)
    assert seconds == pytest.approx(100e-9 * math.log(5), abs=2e-9)
    assert final == pytest.approx(2.5e-6, rel=1e-6)
    with pytest.raises(column_bench.ColumnError, match="still outside"):
        column_bench.settle_time(times, current * (times < 11.999e-6), 2e-6)


def test_startup_ratios_against_the_channel_started_on():
    times = np.linspace(0, 12e-6, 1201)
    flat = np.full_like(times, 2.5e-6)
    currents = {
        ("sink", "victim"): flat * 0.99,
        ("sink", "group"): flat * 62,
        ("sink", "on"): flat,
        ("pre", "victim"): flat * 1.03,
        ("pre", "on"): flat,
    }
    settle, ratios = column_bench.startup_figures(times, currents, 2e-6)
    assert settle == 0
    assert ratios == pytest.approx({("sink", "victim"): 0.99, ("sink", "group"): 1.0, ("pre", "victim"): 1.03})


def test_printed_figures():
    figures = {"hold_r_v": "0.3126", "pin_h_v": "1E+30", "garbled_v": "0.31.2"}
    assert column_bench.printed(figures, "hold_r_v") == pytest.approx(0.3126)
    assert column_bench.printed(figures, "pin_h_v") == 1e30
    with pytest.raises(column_bench.ColumnError, match="printed no hold_s_v"):
        column_bench.printed(figures, "hold_s_v")
    with pytest.raises(column_bench.ColumnError, match="not a number"):
        column_bench.printed(figures, "garbled_v")


def test_command_fails_without_its_environment(tmp_path, monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert column_bench.main(["convert"]) == 1
    assert column_bench.main(["nokit"]) == 2


def test_command_fails_on_an_unknown_setting(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("ENAQUIL_WHOLE_CHANNEL_SIM", "loose")
    assert column_bench.main(["startup"]) == 1


def test_command_refuses_a_netlist_without_the_extracted_core(tmp_path, monkeypatch):
    (tmp_path / "cells.spice").write_text(".subckt bias VDD VSS\n.ends\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.delenv("ENAQUIL_WHOLE_CHANNEL_SIM", raising=False)
    assert column_bench.main(["group"]) == 1

import pytest

from benchdeck import run

# expected bits of the power bench's ten conversions, read from 6.36 us on
BITS = [1, 0, 1, 0, 1, 1, 1, 0, 1, 0]


def channel(vref_current, bits=BITS):
    """Stand-in channel: a resistive supply load, a set VREF current and DOUT from a table."""
    points = ["0 0"]
    for index, bit in enumerate(bits):
        start = (index + 6) * 1e-6
        points.append(f"{start:.9g} {points[-1].split()[1]}")
        points.append(f"{start + 1e-9:.9g} {bit * 1.2}")
    return f"""
.subckt enaquil VDD VSS IBIAS JOT VREF VINJH VINJL VTHP VTHN RST SHR SHS BANK CLR STROBE INJ ISTEP DOUT
rload VDD VSS 10k
rib IBIAS VSS 1k
ivref VREF VSS {vref_current}
vdout DOUT VSS pwl({" ".join(points)})
.ends enaquil
"""


def test_steady_current(tmp_path):
    figures, code, output = run("power.sp", channel("dc 5n"), tmp_path, std_cells=True)
    assert code == 0, output
    assert figures["conversions_correct"] == 10
    assert figures["vref_na"] == pytest.approx(5.0, rel=0.01)


def test_current_out_of_the_pin(tmp_path):
    figures, code, output = run("power.sp", channel("dc -5n"), tmp_path, std_cells=True)
    assert code == 0, output
    assert figures["vref_na"] == pytest.approx(5.0, rel=0.01)


def test_pulsed_current(tmp_path):
    # 1 uA for 50 ns in every period averages 50 nA
    pulses = "pulse(0 1u 100n 1p 1p 50n 1u)"
    figures, code, output = run("power.sp", channel(pulses), tmp_path, std_cells=True)
    assert code == 0, output
    assert figures["vref_na"] == pytest.approx(50.0, rel=0.01)


def test_wrong_conversions_print_no_current(tmp_path):
    figures, code, output = run("power.sp", channel("dc 5n", bits=[0] * 10), tmp_path, std_cells=True)
    assert figures["conversions_correct"] == 4
    assert "vref_na" not in figures

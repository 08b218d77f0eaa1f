import pytest

from enaquil import model_bench
from enaquil.model import read_figures
from enaquil.model_bench import ROOT, BlockError, block_deck


def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* tt\n.param vdd=1.2\n.param vthdiff_pin=3.08m\n")
    return path


def test_block_deck_drops_the_cells_signoff_hands_over(tmp_path):
    header(tmp_path)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt qcore INP INN\nc1 INP INN 1f\n.ends\n")
    deck = block_deck("benches/noise.sp", tmp_path / "header.spice", netlist).splitlines()
    assert deck[0].startswith("*")
    assert deck[1] == f".include {tmp_path / 'header.spice'}"
    assert deck[2] == f".include {netlist}"
    includes = [line for line in deck if line.startswith(".include")]
    assert f".include {ROOT / 'cells' / 'qcore.sp'}" not in includes
    assert f".include {ROOT / 'cells' / 'ctia.sp'}" in includes
    assert f".include {ROOT / 'benches' / 'pins.inc'}" in includes
    assert deck[-2:] == [".param vthdiff_pin=3.08m", ".end"]


def test_block_deck_keeps_a_cell_the_netlist_lacks(tmp_path):
    header(tmp_path)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias VDD VSS\n.ends\n")
    deck = block_deck("benches/noise.sp", tmp_path / "header.spice", netlist)
    assert f".include {ROOT / 'cells' / 'qcore.sp'}" in deck


def test_figures_among_ngspice_output():
    output = ("Circuit: x\npin_mv = 6.16\nalpha = 0.61\nnoise: CTIA operating point failed\nNo. of Data Rows : 1\n"
              "Doing analysis at TEMP = 85.000000 and TNOM = 27.000000\n")
    assert read_figures(output.splitlines()) == {"pin_mv": "6.16", "alpha": "0.61"}


GOOD = {
    "gain": {"gain": "9.95"},
    "zero": {"cds_short_uv": "-2.5"},
    "quantizer": {"pin_mv": "6.16", "a1": "6.0", "gm_ratio": "1.0", "alpha": "0.6", "noise_uv": "66"},
}


def fake_blocks(monkeypatch, figures):
    monkeypatch.setattr(model_bench, "run_block", lambda name, *arguments: figures[name])


def test_offset_is_referred_through_the_measured_gain(monkeypatch):
    fake_blocks(monkeypatch, GOOD)
    figures = model_bench.model_figures("dir", "header", "netlist")
    # residue prints the CDS result over 10, so -2.5 uV there is -25 uV at the output
    assert float(figures["offset_uv"]) == pytest.approx(-25 / 9.95, rel=1e-3)
    assert figures["alpha"] == "0.6"


@pytest.mark.parametrize("block, name, value", [("gain", "gain", "0"), ("zero", "cds_short_uv", "n/a")])
def test_garbled_offset_inputs_fail(monkeypatch, block, name, value):
    figures = {key: dict(value_) for key, value_ in GOOD.items()}
    figures[block][name] = value
    fake_blocks(monkeypatch, figures)
    with pytest.raises(BlockError):
        model_bench.model_figures("dir", "header", "netlist")


@pytest.mark.parametrize("block, returncode, stdout, message", [
    ("quantizer", 0, "a1 = 6.0\nalpha = 0.6\n", "pin_mv, gm_ratio, noise_uv"),
    ("gain", 1, "gain: a measure did not run\n", "exit code 1"),
])
def test_failed_block_run_fails(tmp_path, monkeypatch, block, returncode, stdout, message):
    class Finished:
        pass

    Finished.returncode, Finished.stdout, Finished.stderr = returncode, stdout, ""
    monkeypatch.setattr(model_bench.subprocess, "run", lambda *arguments, **options: Finished())
    header(tmp_path)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt qcore INP INN\nc1 INP INN 1f\n.ends\n")
    with pytest.raises(BlockError, match=message):
        model_bench.run_block(block, tmp_path, tmp_path / "header.spice", netlist)


def test_missing_environment_exits_non_zero(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main() == 1
    assert "error_uv" not in capsys.readouterr().out

import subprocess
import sys
from pathlib import Path

import pytest

from enaquil import fingers

ROOT = Path(__file__).resolve().parents[1]

EXTRACTED = """* qcore, extracted by Magic
.subckt qcore VDD VSS INP INN OUT TAIL
X0 OUT INP TAIL TAIL sg13_lv_pmos ad=1.52p pd=8.38u as=1.0p ps=6u w=8u l=1u pre_layout=0
X1 TAIL INP OUT TAIL sg13_lv_pmos ad=2.0p pd=9u as=1.52p ps=8.38u w=8u l=1u pre_layout=0
X2 OUT INN TAIL TAIL sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=1u pre_layout=0
X3 OUT INP TAIL TAIL sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=2u pre_layout=0
X4 OUT INP TAIL TAIL sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p
+ ps=8.38u w=4u l=1u ng=2 pre_layout=0
X5 net_1 net_2 VSS rppd l=30u w=1u b=0
Cw0 INP OUT 7.05e-18
.ends
"""


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def parameters(line):
    return dict(word.split("=") for word in line.split() if "=" in word)


def test_parallel_fingers_merge_with_their_areas():
    text, before, after = fingers.merge(EXTRACTED)
    assert (before, after) == (5, 3)
    merged = devices(text)
    assert set(merged) == {"X0", "X2", "X3", "X5"}
    words = merged["X0"].split()
    assert words[1:6] == ["OUT", "INP", "TAIL", "TAIL", "sg13_lv_pmos"]
    values = {key: fingers.spice_number(value) for key, value in parameters(merged["X0"]).items()}
    assert values["w"] == pytest.approx(20e-6)
    assert values["ng"] == 4
    assert values["l"] == pytest.approx(1e-6)
    # X1 runs the other way round, so its source area joins X0's drain and its drain area X0's source
    assert values["ad"] == pytest.approx((1.52 + 1.52 + 1.52) * 1e-12)
    assert values["as"] == pytest.approx((1.0 + 2.0 + 1.52) * 1e-12)
    assert values["pd"] == pytest.approx((8.38 + 8.38 + 8.38) * 1e-6)
    assert values["ps"] == pytest.approx((6 + 9 + 8.38) * 1e-6)


def test_other_lines_are_kept():
    text, _, _ = fingers.merge(EXTRACTED)
    assert "Cw0 INP OUT 7.05e-18" in text
    assert "X5 net_1 net_2 VSS rppd l=30u w=1u b=0" in text
    assert text.splitlines()[1] == ".subckt qcore VDD VSS INP INN OUT TAIL"
    assert text.splitlines()[-1] == ".ends"


def test_different_gate_or_length_is_not_merged():
    merged = devices(fingers.merge(EXTRACTED)[0])
    assert parameters(merged["X2"])["ng"] == "1" and merged["X2"].split()[2] == "INN"
    assert fingers.spice_number(parameters(merged["X3"])["l"]) == pytest.approx(2e-6)


@pytest.mark.parametrize(
    "line, message",
    [
        ("X9 OUT INP TAIL TAIL sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=8x l=1u", "not a number"),
        ("X9 OUT INP TAIL sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=8u l=1u", "four nets"),
        ("X9 OUT INP TAIL TAIL sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=8u l=1u m=2", "multiplier"),
        ("X9 OUT INP TAIL TAIL sg13_lv_pmos ad= pd=1u as=1p ps=1u w=8u l=1u", "garbled"),
    ],
)
def test_garbled_devices_fail(line, message):
    with pytest.raises(fingers.NetlistError, match=message):
        fingers.merge(EXTRACTED.replace(".ends", line + "\n.ends"))


def test_finger_without_areas_fails():
    line = "X9 OUT INP TAIL TAIL sg13_lv_pmos w=8u l=1u pre_layout=0"
    with pytest.raises(fingers.NetlistError, match="has no ad"):
        fingers.merge(EXTRACTED.replace(".ends", line + "\n.ends"))


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "enaquil.fingers", *arguments], cwd=ROOT, capture_output=True, text=True)


def test_command_writes_the_merged_netlist(tmp_path):
    (tmp_path / "qcore.spice").write_text(EXTRACTED)
    done = run(str(tmp_path / "qcore.spice"), str(tmp_path / "merged.spice"))
    assert done.returncode == 0
    assert done.stdout.strip() == "5 MOS fingers merged into 3 devices"
    assert "Cw0 INP OUT" in (tmp_path / "merged.spice").read_text()


def test_command_fails_without_input_or_devices(tmp_path):
    assert run(str(tmp_path / "absent.spice"), str(tmp_path / "merged.spice")).returncode == 1
    (tmp_path / "empty.spice").write_text(".subckt qcore A B\nC1 A B 1f\n.ends\n")
    assert run(str(tmp_path / "empty.spice"), str(tmp_path / "merged.spice")).returncode == 1
    assert not (tmp_path / "merged.spice").exists()

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from enaquil import convert_check, pattern
from enaquil.pattern import expected_bits, jot_sequence

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2


def dout_levels(levels, delay_periods=0, end_s=106e-6):
    """DOUT on a 10 ns grid, each level held from 860 ns of the period after its jot."""
    corner_t, corner_v = [0.0], [0.0]
    for i, level in enumerate(levels):
        edge = (4 + i + 1 + delay_periods) * 1e-6 + 860e-9
        corner_t += [edge, edge + 1e-9]
        corner_v += [corner_v[-1], level]
    corner_t.append(110e-6)
    corner_v.append(corner_v[-1])
    times = np.arange(0.0, end_s, 10e-9)
    return times, np.interp(times, corner_t, corner_v)


def write(path, times, values):
    np.savetxt(path, np.column_stack([times, values]), fmt="%.9e")
    return path


def bit_levels(bits, vdd=VDD):
    return [bit * vdd for bit in bits]


def test_all_correct(tmp_path):
    path = write(tmp_path / "dout.txt", *dout_levels(bit_levels(expected_bits())))
    assert convert_check.check(path, VDD) == (100, [])


def test_one_flip(tmp_path):
    bits = expected_bits()
    bits[37] ^= 1
    path = write(tmp_path / "dout.txt", *dout_levels(bit_levels(bits)))
    correct, misses = convert_check.check(path, VDD)
    assert correct == 99
    assert [m[:2] for m in misses] == [(37, jot_sequence()[37][0])]


def test_level_between_rails_is_wrong(tmp_path):
    levels = bit_levels(expected_bits())
    levels[10] = 0.5 * VDD
    path = write(tmp_path / "dout.txt", *dout_levels(levels))
    correct, misses = convert_check.check(path, VDD)
    assert correct == 99
    assert misses[0][0] == 10 and misses[0][2] == pytest.approx(0.6, abs=1e-3)


def test_two_swapped(tmp_path):
    bits = expected_bits()
    i = next(k for k in range(99) if bits[k] != bits[k + 1])
    bits[i], bits[i + 1] = bits[i + 1], bits[i]
    path = write(tmp_path / "dout.txt", *dout_levels(bit_levels(bits)))
    correct, misses = convert_check.check(path, VDD)
    assert correct == 98
    assert [m[0] for m in misses] == [i, i + 1]


def test_one_period_late(tmp_path):
    bits = expected_bits()
    path = write(tmp_path / "dout.txt", *dout_levels(bit_levels(bits), delay_periods=1, end_s=107e-6))
    correct, _ = convert_check.check(path, VDD)
    assert correct == 100 - sum(a != b for a, b in zip(bits[1:], bits[:-1])) - (bits[0] != 0)


def test_supply_sets_levels(tmp_path):
    path = write(tmp_path / "dout.txt", *dout_levels(bit_levels(expected_bits(), vdd=1.0)))
    assert convert_check.check(path, 1.0)[0] == 100
    assert convert_check.check(path, 1.2)[0] == 100 - sum(expected_bits())


def run(directory, vdd="1.2"):
    env = dict(os.environ, SIGNOFF_DIR=str(directory), SIGNOFF_VDD=vdd)
    return subprocess.run(
        [sys.executable, "-m", "enaquil.convert_check"], cwd=ROOT, env=env, capture_output=True, text=True
    )


def test_command_prints_count(tmp_path):
    write(tmp_path / "dout.txt", *dout_levels(bit_levels(expected_bits())))
    write_holds(tmp_path / "holds.txt", known_results(ripple_uv=0.0))
    done = run(tmp_path)
    assert done.returncode == 0
    assert done.stdout.splitlines()[:3] == ["correct = 100", "zero_uv = -12.00", "electron_uv = 340.00"]
    assert len((tmp_path / "cds.txt").read_text().splitlines()) == 101


def test_missing_holds_fail(tmp_path):
    write(tmp_path / "dout.txt", *dout_levels(bit_levels(expected_bits())))
    done = run(tmp_path)
    assert done.returncode != 0 and "correct" not in done.stdout


def test_missing_file_fails(tmp_path):
    done = run(tmp_path)
    assert done.returncode != 0 and "correct" not in done.stdout


def test_truncated_file_fails(tmp_path):
    write(tmp_path / "dout.txt", *dout_levels(bit_levels(expected_bits()), end_s=100e-6))
    done = run(tmp_path)
    assert done.returncode != 0 and "correct" not in done.stdout


def test_garbled_line_fails(tmp_path):
    path = write(tmp_path / "dout.txt", *dout_levels(bit_levels(expected_bits())))
    lines = path.read_text().splitlines()
    lines[5000] = "5.0e-05 1.2x"
    path.write_text("\n".join(lines) + "\n")
    done = run(tmp_path)
    assert done.returncode != 0 and "correct" not in done.stdout


def test_too_few_points_fails(tmp_path):
    write(tmp_path / "dout.txt", np.array([0.0, 50e-6, 106e-6]), np.array([0.0, 1.2, 1.2]))
    done = run(tmp_path)
    assert done.returncode != 0 and "correct" not in done.stdout


def write_holds(path, results_uv, gain=10.0, swap_banks=False):
    """Hold nodes on a 10 ns grid: each jot's pair holds its result from 960 ns of its period."""
    times = np.arange(0.0, 106e-6, 10e-9)
    nodes = {key: np.full_like(times, 0.33) for key in ("ra", "sa", "rb", "sb")}
    for (hold_at, bank_a), result in zip(pattern.hold_times(), results_uv):
        if swap_banks:
            bank_a = not bank_a
        reset, signal = ("ra", "sa") if bank_a else ("rb", "sb")
        window = (times > hold_at - 20e-9) & (times < hold_at + 20e-9)
        nodes[reset][window] = 0.30
        nodes[signal][window] = 0.30 + gain * result * 1e-6
    columns = []
    for key in ("ra", "sa", "rb", "sb"):
        columns += [times, nodes[key]]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")
    return path


def known_results(ripple_uv=3.0):
    return [
        -12.0 + 340.0 * electrons + (ripple_uv if i % 2 else -ripple_uv) for i, (electrons, _) in enumerate(jot_sequence())
    ]


def test_cds_known_answer(tmp_path):
    path = write_holds(tmp_path / "holds.txt", known_results())
    results = convert_check.cds_results(path)
    assert results == pytest.approx(known_results(), abs=0.01)
    zero_uv, electron_uv = convert_check.cds_summary(results)
    assert zero_uv == pytest.approx(-12.0, abs=1.0)
    assert electron_uv == pytest.approx(340.0, abs=1.0)


def test_cds_reads_the_filling_bank(tmp_path):
    path = write_holds(tmp_path / "holds.txt", known_results(), swap_banks=True)
    results = convert_check.cds_results(path)
    assert all(abs(r) < 1e-6 for r in results)


def test_cds_wrong_columns_fail(tmp_path):
    path = write(tmp_path / "holds.txt", *dout_levels([0.0] * 100))
    with pytest.raises(convert_check.WaveformError, match="expected 8 columns"):
        convert_check.cds_results(path)


def test_cds_disagreeing_time_columns_fail(tmp_path):
    path = write_holds(tmp_path / "holds.txt", known_results())
    table = np.loadtxt(path)
    table[5, 4] += 1e-9
    np.savetxt(path, table, fmt="%.9e")
    with pytest.raises(convert_check.WaveformError, match="time columns disagree"):
        convert_check.cds_results(path)


def test_cds_summary_needs_both_kinds():
    jots = [(0, 0.7), (0, 0.7)]
    with pytest.raises(convert_check.WaveformError):
        convert_check.cds_summary([1.0, 2.0], jots)

"""DOUT check of the convert bench."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from enaquil.pattern import expected_bits, hold_times, jot_sequence, read_times

HIGH_SHARE = 0.9
LOW_SHARE = 0.1
MIN_POINTS = 200
NOMINAL_GAIN = 10


class WaveformError(Exception):
    pass


def read_waveforms(path, count):
    """Time and count value columns of an ngspice wrdata file of count vectors.

    wrdata writes a time column before every vector, and all of them must agree.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path} is missing")

    rows = []
    with path.open() as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * count:
                raise WaveformError(f"{path}:{number}: expected {2 * count} columns, got {len(fields)}")
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise WaveformError(f"{path}:{number}: not a number: {line.strip()!r}") from None
            if not all(math.isfinite(value) for value in row):
                raise WaveformError(f"{path}:{number}: not finite: {line.strip()!r}")
            if any(row[2 * k] != row[0] for k in range(count)):
                raise WaveformError(f"{path}:{number}: time columns disagree")
            if rows and row[0] < rows[-1][0]:
                raise WaveformError(f"{path}:{number}: time runs backwards")
            rows.append(row)

    if len(rows) < MIN_POINTS:
        raise WaveformError(f"{path}: {len(rows)} points, at least {MIN_POINTS} expected")
    table = np.array(rows)
    return table[:, 0], [table[:, 2 * k + 1] for k in range(count)]


def read_waveform(path):
    """Time and value columns of an ngspice wrdata file of one vector."""
    times, (values,) = read_waveforms(path, 1)
    return times, values


def levels_at(times, values, read_times_s):
    """Linear interpolation at each read time, which must lie inside the waveform."""
    read_times_s = np.asarray(read_times_s, dtype=float)
    if read_times_s.min() < times[0] or read_times_s.max() > times[-1]:
        raise WaveformError(
            f"waveform covers {times[0] * 1e6:.3f} to {times[-1] * 1e6:.3f} us, "
            f"reads run from {read_times_s.min() * 1e6:.3f} to {read_times_s.max() * 1e6:.3f} us"
        )
    return np.interp(read_times_s, times, values)


def bit_of(level, vdd):
    """1 or 0 near a rail, None in between."""
    if level > HIGH_SHARE * vdd:
        return 1
    if level < LOW_SHARE * vdd:
        return 0
    return None


def check(path, vdd, jots=None):
    """Count of correct conversions and the misses as (index, electrons, level)."""
    jots = jot_sequence() if jots is None else jots
    times, values = read_waveform(path)
    levels = levels_at(times, values, read_times(jots))

    misses = []
    for index, ((electrons, _), expected, level) in enumerate(zip(jots, expected_bits(jots), levels)):
        if bit_of(level, vdd) != expected:
            misses.append((index, electrons, float(level)))
    return len(jots) - len(misses), misses


def cds_results(path, jots=None):
    """Each jot's CDS result (Chs - Chr) referred to the CTIA input in uV, from the four hold nodes.

    The file holds bank A's reset and signal nodes, then bank B's, in wrdata's order.
    """
    jots = jot_sequence() if jots is None else jots
    times, (reset_a, signal_a, reset_b, signal_b) = read_waveforms(path, 4)
    held = {True: signal_a - reset_a, False: signal_b - reset_b}
    return [1e6 * levels_at(times, held[bank_a], [time])[0] / NOMINAL_GAIN for time, bank_a in hold_times(jots)]


def cds_summary(results, jots=None):
    """Mean zero-electron result and the mean step per electron above it, both in uV."""
    jots = jot_sequence() if jots is None else jots
    zero = [r for r, (electrons, _) in zip(results, jots) if electrons == 0]
    per_electron = [(r, electrons) for r, (electrons, _) in zip(results, jots) if electrons > 0]
    if not zero or not per_electron:
        raise WaveformError("the pattern needs jots of zero and of one or more electrons")
    zero_uv = float(np.mean(zero))
    electron_uv = float(np.mean([(r - zero_uv) / electrons for r, electrons in per_electron]))
    return zero_uv, electron_uv


def report(directory, vdd):
    """Printed lines of the check on a run folder, which gets each jot's CDS result in cds.txt."""
    correct, misses = check(Path(directory) / "dout.txt", vdd)
    results = cds_results(Path(directory) / "holds.txt")
    zero_uv, electron_uv = cds_summary(results)

    lines = [f"{i} {electrons} {r:.3f}" for i, ((electrons, _), r) in enumerate(zip(jot_sequence(), results))]
    (Path(directory) / "cds.txt").write_text("# jot electrons cds_uv\n" + "\n".join(lines) + "\n")
    printed = [f"correct = {correct}", f"zero_uv = {zero_uv:.2f}", f"electron_uv = {electron_uv:.2f}"]
    printed += [f"miss: jot {index}, {electrons} e-, DOUT {level:.3f} V" for index, electrons, level in misses]
    return printed


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    supply = os.environ.get("SIGNOFF_VDD")
    if not directory or not supply:
        print("convert_check: SIGNOFF_DIR and SIGNOFF_VDD must be set", file=sys.stderr)
        return 1

    try:
        lines = report(directory, float(supply))
    except (ValueError, WaveformError) as error:
        print(f"convert_check: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

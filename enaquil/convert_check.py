"""DOUT check of the convert bench."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from enaquil.pattern import expected_bits, jot_sequence, read_times

HIGH_SHARE = 0.9
LOW_SHARE = 0.1
MIN_POINTS = 200


class WaveformError(Exception):
    pass


def read_waveform(path):
    """Time and value columns of an ngspice wrdata file of one vector."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path} is missing")

    times, values = [], []
    with path.open() as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise WaveformError(f"{path}:{number}: expected two columns, got {len(fields)}")
            try:
                time, value = float(fields[0]), float(fields[1])
            except ValueError:
                raise WaveformError(f"{path}:{number}: not a number: {line.strip()!r}") from None
            if not (math.isfinite(time) and math.isfinite(value)):
                raise WaveformError(f"{path}:{number}: not finite: {line.strip()!r}")
            if times and time < times[-1]:
                raise WaveformError(f"{path}:{number}: time runs backwards")
            times.append(time)
            values.append(value)

    if len(times) < MIN_POINTS:
        raise WaveformError(f"{path}: {len(times)} points, at least {MIN_POINTS} expected")
    return np.array(times), np.array(values)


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


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    supply = os.environ.get("SIGNOFF_VDD")
    if not directory or not supply:
        print("convert_check: SIGNOFF_DIR and SIGNOFF_VDD must be set", file=sys.stderr)
        return 1

    try:
        vdd = float(supply)
        correct, misses = check(Path(directory) / "dout.txt", vdd)
    except (ValueError, WaveformError) as error:
        print(f"convert_check: {error}", file=sys.stderr)
        return 1

    print(f"correct = {correct}")
    for index, electrons, level in misses:
        print(f"miss: jot {index}, {electrons} e-, DOUT {level:.3f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())

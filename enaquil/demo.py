"""Whole channel at typical on the power bench's ten jots: DOUT against the expected bits, and a plot."""

import subprocess
import sys
from pathlib import Path

import numpy as np

from enaquil.convert_check import bit_of, levels_at
from enaquil.pattern import REST_LEVEL_V, expected_bits, read_times

RUN_DIR = Path("build/signoff/enaquil.sim.power/spec/power/tt")
PLOT = Path("build/demo.png")

# power bench jots, periods 4 to 13
ELECTRONS = [1, 0, 2, 0, 1, 2, 2, 0, 1, 0]
FIRST_PERIOD = 4
SUPPLY_V = 1.2


def read_waves(path):
    """wrdata columns: time and value of jot, ctia_out, read_p, read_n, dout."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 10:
        raise ValueError(f"{path}: expected 10 columns, got {data.shape}")
    time = data[:, 0]
    names = ("jot", "ctia_out", "read_p", "read_n", "dout")
    return time, {name: data[:, 2 * i + 1] for i, name in enumerate(names)}


def plot(time, waves, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(4, 1, figsize=(7, 6), sharex=True)
    us = time * 1e6
    axes[0].plot(us, waves["jot"] * 1e3)
    axes[0].set_ylabel("JOT (mV)")
    axes[1].plot(us, waves["ctia_out"] * 1e3)
    axes[1].set_ylabel("CTIA out (mV)")
    axes[2].plot(us, (waves["read_p"] - waves["read_n"]) * 1e3)
    axes[2].set_ylabel("quantizer in (mV)")
    axes[3].plot(us, waves["dout"])
    axes[3].set_ylabel("DOUT (V)")
    axes[3].set_xlabel("time (us)")
    # the first periods flush the start-up transient
    axes[3].set_xlim(FIRST_PERIOD - 1, us[-1])
    for axis, name in zip(axes, ("jot", "ctia_out")):
        shown = waves[name][us >= FIRST_PERIOD - 1] * 1e3
        axis.set_ylim(shown.min() - 1, shown.max() + 1)
    figure.suptitle("Enaquil at tt, extracted qcore, power bench jots")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)


def main(arguments):
    path = Path(arguments[0]) if arguments else PLOT
    run = subprocess.run(["signoff", "sim", "signoff/enaquil.toml", "power", "--corner", "tt"])
    if run.returncode != 0:
        return run.returncode

    time, waves = read_waves(RUN_DIR / "waves.txt")
    jots = [(electrons, REST_LEVEL_V) for electrons in ELECTRONS]
    levels = levels_at(time, waves["dout"], read_times(jots, FIRST_PERIOD))

    wrong = 0
    print("jot  e-  expected  DOUT (V)  bit")
    for index, (electrons, expected, level) in enumerate(zip(ELECTRONS, expected_bits(jots), levels)):
        bit = bit_of(level, SUPPLY_V)
        wrong += bit != expected
        print(f"{index:3d}  {electrons:2d}  {expected:8d}  {level:8.3f}  {'-' if bit is None else bit}")
    print(f"{len(ELECTRONS) - wrong} of {len(ELECTRONS)} correct")

    plot(time, waves, path)
    print(f"waveforms in {path}")
    return 1 if wrong else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

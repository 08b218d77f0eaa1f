"""Datasheet plots from the runs that make datasheet names.

    python3 -m enaquil.datasheet MISMATCH_RUN PIN_RUNS MODEL_RUNS FOLDER

MISMATCH_RUN is make mismatch's threshold run, PIN_RUNS the threshold bench swept over VTHP - VTHN, and
MODEL_RUNS the model bench at the four corners (make dlogh). The plots go to FOLDER.
"""

import re
import sys
from pathlib import Path

import numpy as np

from enaquil.dlogh import corner_figures, corner_logs, logged_threshold_uv, sample_thresholds
from enaquil.model import ModelError, from_figures

PIN_FOLDER = re.compile(r"^(?P<corner>[a-z_]+?)_vdd_(?P<vdd>[0-9.]+)_vthdiff_pin_(?P<pin>[0-9.]+)(?P<milli>m?)$")
WINDOW_UV = (0.0, 340.0)


def pin_thresholds(runs):
    """{corner: [(pin mV, vdd, threshold uV)]} from the folder names and logs of a pin sweep."""
    points = {}
    for name, log in corner_logs(runs, "threshold").items():
        match = PIN_FOLDER.match(name)
        if not match:
            raise ModelError(f"run {name} is not named by corner, vdd and vthdiff_pin")
        pin_mv = round(float(match["pin"]) * (1.0 if match["milli"] else 1e3), 6)
        points.setdefault(match["corner"], []).append((pin_mv, float(match["vdd"]), logged_threshold_uv(name, log)))
    points = {corner: sorted(values) for corner, values in points.items()}
    settings = {corner: [(pin, vdd) for pin, vdd, _ in values] for corner, values in points.items()}
    first = next(iter(settings.values()))
    if len(first) < 2 or any(values != first for values in settings.values()):
        raise ModelError(f"the pin sweep under {runs} is incomplete: {settings}")
    return points


def histogram_plot(thresholds, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    mean, sigma = thresholds.mean(), thresholds.std(ddof=1)
    figure, axis = plt.subplots(figsize=(6.0, 3.4), dpi=110)
    axis.hist(thresholds, bins=24, color="tab:blue", alpha=0.8)
    grid = np.linspace(thresholds.min() - sigma, thresholds.max() + sigma, 200)
    width = (thresholds.max() - thresholds.min()) / 24
    axis.plot(grid, len(thresholds) * width * np.exp(-0.5 * ((grid - mean) / sigma) ** 2) / (sigma * np.sqrt(2 * np.pi)),
              color="black", linewidth=1.0)
    for edge in WINDOW_UV:
        axis.axvline(edge, color="tab:red", linewidth=1.0, linestyle="--")
    axis.set_xlabel("threshold at the CTIA input (uV)")
    axis.set_ylabel("samples")
    axis.set_title(f"extracted qcore, slow_cold, {len(thresholds)} mismatch samples: "
                   f"mean {mean:.1f} uV, sigma {sigma:.1f} uV", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return mean, sigma


def model_threshold_uv(figures, pin_mv):
    """The model's 50 % threshold with the corner's own parameters at another pin setting."""
    return from_figures(dict(figures, pin_mv=pin_mv)).threshold_step_uv()


def pin_plot(points, corner_figures, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.0, 3.6), dpi=110)
    for (corner, values), color in zip(sorted(points.items()), plt.cm.tab10.colors):
        pins = np.array([pin for pin, _, _ in values])
        axis.plot(pins, [threshold for _, _, threshold in values], "o", color=color, markersize=4,
                  label=f"{corner}, transistors at 1.08 and 1.32 V")
        if corner in corner_figures:
            line = np.linspace(0, pins.max(), 25)
            axis.plot(line, [model_threshold_uv(corner_figures[corner], pin) for pin in line], color=color,
                      linewidth=0.8, label=f"{corner}, model")
    axis.axhline(170, color="grey", linewidth=0.6, linestyle=":")
    axis.set_xlabel("VTHP - VTHN (mV)")
    axis.set_ylabel("threshold at the CTIA input (uV)")
    axis.legend(fontsize=7)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(arguments):
    if len(arguments) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    mismatch_run, pin_runs, model_runs, folder = arguments
    folder = Path(folder)
    try:
        thresholds = sample_thresholds(mismatch_run)
        points = pin_thresholds(pin_runs)
        figures = corner_figures(model_runs)
        predictions = {
            (corner, pin): model_threshold_uv(figures[corner], pin)
            for corner, values in points.items() if corner in figures for pin, _, _ in values
        }
    except ModelError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    mean, sigma = histogram_plot(thresholds, folder / "threshold_histogram.png")
    inside = np.mean((thresholds >= WINDOW_UV[0]) & (thresholds <= WINDOW_UV[1]))
    print(f"threshold histogram: {len(thresholds)} samples, mean {mean:.1f} uV, sigma {sigma:.1f} uV, "
          f"{inside:.3f} within 0 to 340 uV")

    pin_plot(points, figures, folder / "threshold_pins.png")
    print("threshold against VTHP - VTHN (corner, pin mV, vdd, transistors uV, model uV at the corner's supply)")
    for corner, values in sorted(points.items()):
        for pin, vdd, threshold in values:
            model = predictions.get((corner, pin))
            print(f"{corner}, {pin:.2f}, {vdd:.2f}, {threshold:.1f}" + ("" if model is None else f", {model:.1f}"))
    print(f"wrote {folder / 'threshold_histogram.png'} and {folder / 'threshold_pins.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

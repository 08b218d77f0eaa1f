"""Bit density against exposure (the D-log-H curve) at each corner, from model bench runs.

    python3 -m enaquil.dlogh MODEL_RUNS MISMATCH_RUN PLOT

MODEL_RUNS is the --out folder of a signoff sim of the model bench, MISMATCH_RUN that of make mismatch's
threshold run. Across an array every channel has its own threshold, so the array's curve takes the
threshold spread of the mismatch run in quadrature with each corner's read noise.
"""

import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from enaquil.model import ModelError, from_figures, number, read_figures

EXPOSURES = np.logspace(-2, 1, 121)
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")


def corner_logs(runs, bench):
    """command.log of each run folder of a bench, by folder name."""
    folder = Path(runs) / "spec" / bench
    logs = {path.parent.name: path for path in sorted(folder.glob("*/command.log"))}
    if not logs:
        raise ModelError(f"no {bench} runs under {folder}")
    return logs


def corner_figures(runs):
    """Printed figures of the model bench at each of the four corners."""
    figures = {name: read_figures(log.read_text().splitlines()) for name, log in corner_logs(runs, "model").items()}
    missing = [corner for corner in CORNERS if corner not in figures]
    if missing:
        raise ModelError(f"no model run at {', '.join(missing)} under {runs}")
    return figures


def corner_models(runs):
    return {name: from_figures(figures) for name, figures in corner_figures(runs).items()}


def logged_threshold_uv(name, log):
    """threshold_uv that the run name printed in log; a run that printed none is a failure."""
    figures = read_figures(log.read_text().splitlines())
    if "threshold_uv" not in figures:
        raise ModelError(f"run {name} printed no threshold_uv")
    return number(f"threshold_uv of run {name}", figures["threshold_uv"])


def sample_thresholds(runs):
    """threshold_uv of every mismatch sample; a sample that printed none counts as a failure.

    The run also holds the rows without mismatch (the nominal threshold), which are left out.
    """
    thresholds = [logged_threshold_uv(name, log) for name, log in corner_logs(runs, "threshold").items()
                  if "_sample_" in name]
    if len(thresholds) < 2:
        raise ModelError(f"{len(thresholds)} threshold samples under {runs}, too few for a spread")
    return np.array(thresholds)


def array_model(model, spread_uv):
    return replace(model, noise_uv=math.hypot(model.noise_uv, spread_uv))


def curves(models, spread_uv):
    """Channel and array bit density at each corner."""
    return {
        name: (model.density(EXPOSURES), array_model(model, spread_uv).density(EXPOSURES))
        for name, model in models.items()
    }


def plot(models, spread_uv, samples, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(9.0, 3.8), dpi=100)
    for axis, scale in zip(axes, ("linear", "log")):
        axis.plot(EXPOSURES, 1 - np.exp(-EXPOSURES), color="black", linewidth=0.8, linestyle=":",
                  label="ideal, 0.5 e-, no noise")
        for (name, (channel, array)), color in zip(curves(models, spread_uv).items(), plt.cm.tab10.colors):
            model = models[name]
            axis.plot(EXPOSURES, channel, color=color, linewidth=1.2,
                      label=f"{name}: {model.threshold_step_uv():.0f} uV, {model.noise_uv:.0f} uV rms")
            axis.plot(EXPOSURES, array, color=color, linewidth=1.0, linestyle="--")
        axis.set_xscale("log")
        axis.set_yscale(scale)
        axis.set_xlabel("exposure H (electrons per jot)")
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("bit density D")
    axes[0].set_ylim(0, 1)
    axes[1].set_ylim(1e-3, 1)
    axes[0].legend(fontsize=7, loc="upper left")
    figure.suptitle(f"Model: solid one channel, dashed an array with {spread_uv:.1f} uV threshold sigma "
                    f"({samples} mismatch samples)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(arguments):
    if len(arguments) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    model_runs, mismatch_run, path = arguments
    try:
        models = corner_models(model_runs)
        thresholds = sample_thresholds(mismatch_run)
    except ModelError as error:
        print(f"dlogh: {error}", file=sys.stderr)
        return 1
    spread = float(np.std(thresholds, ddof=1))
    plot(models, spread, len(thresholds), path)

    print(f"threshold spread {spread:.1f} uV over {len(thresholds)} samples of {mismatch_run}")
    print("corner, model threshold uV, read noise uV, D(0) channel, D(0) array, D(1) channel, D(1) array")
    for name, model in models.items():
        wide = array_model(model, spread)
        dark, lit = model.density([0.0, 1.0])
        dark_array, lit_array = wide.density([0.0, 1.0])
        print(f"{name}, {model.threshold_step_uv():.1f}, {model.noise_uv:.1f}, "
              f"{dark:.4f}, {dark_array:.4f}, {lit:.4f}, {lit_array:.4f}")
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

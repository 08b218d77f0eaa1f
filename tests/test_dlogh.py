import numpy as np
import pytest

from enaquil import dlogh
from enaquil.model import ModelError

FIGURES = "gain = 10\noffset_uv = 0\npin_mv = 6\ngm_ratio = 1\nalpha = 0.5\na1 = 6\nnoise_uv = {noise}\nerror_uv = 1.0\n"


def model_runs(root, corners=dlogh.CORNERS, noise=60.0):
    for corner in corners:
        folder = root / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(FIGURES.format(noise=noise))
    return root


def mismatch_run(root, thresholds):
    for number, value in enumerate(thresholds, start=1):
        folder = root / "spec" / "threshold" / f"slow_cold_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"threshold_uv = {value}\nin_window = 1\n")
    return root


def test_models_and_spread(tmp_path):
    models = dlogh.corner_models(model_runs(tmp_path / "model"))
    assert set(models) == set(dlogh.CORNERS)
    # 6 mV / (0.5 x 6 x 10) = 200 uV
    assert models["tt"].threshold_step_uv() == pytest.approx(200.0, abs=1e-3)

    root = mismatch_run(tmp_path / "mismatch", [150.0, 190.0, 170.0])
    nominal = root / "spec" / "threshold" / "slow_cold_vdd_1.08"
    nominal.mkdir()
    (nominal / "command.log").write_text("threshold_uv = 400\n")
    thresholds = dlogh.sample_thresholds(root)
    assert sorted(thresholds) == [150.0, 170.0, 190.0]
    assert np.std(thresholds, ddof=1) == pytest.approx(20.0)


def test_array_curve_takes_the_spread_in_quadrature(tmp_path):
    model = dlogh.corner_models(model_runs(tmp_path / "model", noise=30.0))["tt"]
    assert dlogh.array_model(model, 40.0).noise_uv == pytest.approx(50.0)

    # the spread lifts the dark density, since some channels sit closer to zero
    channel, array = dlogh.curves({"tt": model}, 40.0)["tt"]
    assert array[0] > channel[0]
    assert channel[0] == pytest.approx(model.density(dlogh.EXPOSURES[0])[0])


def test_plot_is_written(tmp_path):
    models = dlogh.corner_models(model_runs(tmp_path / "model"))
    mismatch_run(tmp_path / "mismatch", [150.0, 190.0])
    path = tmp_path / "dlogh.png"
    assert dlogh.main([str(tmp_path / "model"), str(tmp_path / "mismatch"), str(path)]) == 0
    assert path.stat().st_size > 1000
    assert len(models) == 4


def test_missing_corner_fails(tmp_path):
    with pytest.raises(ModelError, match="fast_hot"):
        dlogh.corner_models(model_runs(tmp_path / "model", corners=("tt", "slow_cold", "slow_hot")))


def test_sample_without_threshold_fails(tmp_path):
    root = mismatch_run(tmp_path / "mismatch", [150.0, 190.0])
    (root / "spec" / "threshold" / "slow_cold_sample_2" / "command.log").write_text("no threshold: stuck\n")
    with pytest.raises(ModelError, match="sample_2"):
        dlogh.sample_thresholds(root)


def test_garbled_model_figure_fails(tmp_path):
    root = model_runs(tmp_path / "model")
    (root / "spec" / "model" / "slow_hot" / "command.log").write_text(FIGURES.format(noise="sixty"))
    with pytest.raises(ModelError, match="noise_uv"):
        dlogh.corner_models(root)


def test_no_runs_fail(tmp_path):
    assert dlogh.main([str(tmp_path / "none"), str(tmp_path / "none"), str(tmp_path / "plot.png")]) == 1

import pytest

from enaquil.datasheet import model_threshold_uv, pin_thresholds
from enaquil.model import ModelError

FIGURES = {"gain": "10", "offset_uv": "-5", "pin_mv": "6", "gm_ratio": "1", "alpha": "0.5", "a1": "6", "noise_uv": "60"}


def pin_runs(root, runs):
    for name, text in runs.items():
        folder = root / "spec" / "threshold" / name
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    return root


def test_pin_sweep_is_read_from_the_run_names(tmp_path):
    root = pin_runs(tmp_path, {
        "tt_vdd_1.32_vthdiff_pin_6.16m": "threshold_uv = 166.4\n",
        "tt_vdd_1.08_vthdiff_pin_3.08m": "threshold_uv = 85.3\n",
        "slow_cold_vdd_1.32_vthdiff_pin_0.00616": "threshold_uv = 160.0\n",
        "slow_cold_vdd_1.08_vthdiff_pin_3.08m": "threshold_uv = 80.0\n",
    })
    points = pin_thresholds(root)
    assert points["tt"] == [(3.08, 1.08, 85.3), (6.16, 1.32, 166.4)]
    assert points["slow_cold"] == [(3.08, 1.08, 80.0), (pytest.approx(6.16), 1.32, 160.0)]


def test_incomplete_sweep_fails(tmp_path):
    root = pin_runs(tmp_path, {
        "tt_vdd_1.32_vthdiff_pin_6.16m": "threshold_uv = 166.4\n",
        "tt_vdd_1.08_vthdiff_pin_3.08m": "threshold_uv = 85.3\n",
        "slow_cold_vdd_1.08_vthdiff_pin_3.08m": "threshold_uv = 80.0\n",
    })
    with pytest.raises(ModelError, match="incomplete"):
        pin_thresholds(root)


def test_run_without_a_threshold_fails(tmp_path):
    root = pin_runs(tmp_path, {"tt_vdd_1.08_vthdiff_pin_3.08m": "no threshold: stuck\nbracketed = 0\n"})
    with pytest.raises(ModelError, match="no threshold_uv"):
        pin_thresholds(root)


def test_unnamed_run_fails(tmp_path):
    root = pin_runs(tmp_path, {"tt_vdd_1.08": "threshold_uv = 170\n"})
    with pytest.raises(ModelError, match="not named"):
        pin_thresholds(root)


def test_model_scales_with_the_pin_and_keeps_its_offset():
    # 6 mV / (0.5 x 6 x 10) = 200 uV, and the -5 uV offset adds 5 uV to the step needed
    assert model_threshold_uv(FIGURES, 6.0) == pytest.approx(205.0, abs=1e-3)
    assert model_threshold_uv(FIGURES, 3.0) == pytest.approx(105.0, abs=1e-3)
    assert model_threshold_uv(FIGURES, 0.0) == pytest.approx(5.0, abs=1e-3)


def test_garbled_threshold_fails(tmp_path):
    root = pin_runs(tmp_path, {"tt_vdd_1.08_vthdiff_pin_3.08m": "threshold_uv = 85.3.1\n"})
    with pytest.raises(ModelError, match="not a number"):
        pin_thresholds(root)

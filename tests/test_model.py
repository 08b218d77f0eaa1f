import math

import numpy as np
import pytest
from scipy.stats import norm

from enaquil.model import ELECTRON_UV, ChannelModel, ModelError, from_figures, input_threshold_uv, read_figures

EXPOSURES = np.array([0.01, 0.1, 0.5, 1.0, 2.0, 5.0, 10.0])


def noiseless(threshold_electrons, offset_uv=0.0):
    return ChannelModel(gain=10.0, threshold_uv=threshold_electrons * ELECTRON_UV, offset_uv=offset_uv, noise_uv=0.0)


def test_half_electron_threshold_counts_any_electron():
    density = noiseless(0.5).density(EXPOSURES)
    assert density == pytest.approx(1 - np.exp(-EXPOSURES), rel=1e-9)


def test_one_and_a_half_electron_threshold_needs_two():
    density = noiseless(1.5).density(EXPOSURES)
    assert density == pytest.approx(1 - np.exp(-EXPOSURES) * (1 + EXPOSURES), rel=1e-9)


def test_offset_adds_to_the_step():
    # an offset of one electron makes a 1.5 e- threshold act as 0.5 e-
    density = noiseless(1.5, offset_uv=ELECTRON_UV).density(EXPOSURES)
    assert density == pytest.approx(1 - np.exp(-EXPOSURES), rel=1e-9)


def test_noise_lifts_the_dark_density_and_lowers_the_bright_one():
    quiet = noiseless(0.5)
    noisy = ChannelModel(gain=10.0, threshold_uv=170.0, offset_uv=0.0, noise_uv=60.0)
    dark = noisy.density(0.0)[0]
    assert dark == pytest.approx(norm.sf(170.0 / 60.0), rel=1e-9)
    assert dark > quiet.density(0.0)[0]

    # at k = 1 the margin is +170 uV, so noise now and then loses an electron
    assert noisy.p_one_electrons(1) == pytest.approx(norm.cdf(170.0 / 60.0))
    assert noisy.density(10.0)[0] < quiet.density(10.0)[0]


def test_noise_does_not_move_the_half_point():
    for noise in (0.0, 30.0, 90.0):
        model = ChannelModel(gain=10.0, threshold_uv=170.0, offset_uv=-12.0, noise_uv=noise)
        assert model.threshold_step_uv() == pytest.approx(182.0, abs=1e-4)


def test_input_threshold_from_the_quantizer():
    # 6 mV on the aux pair, equal pairs, alpha 0.5, A1 6, G 10: 6 mV / 30 = 200 uV
    assert input_threshold_uv(6.0, 1.0, 0.5, 6.0, 10.0) == pytest.approx(200.0)
    assert input_threshold_uv(6.0, 0.5, 0.5, 6.0, 10.0) == pytest.approx(100.0)
    assert input_threshold_uv(-6.0, 1.0, 0.5, 6.0, 10.0) == pytest.approx(-200.0)


FIGURES = {
    "gain": "9.95",
    "offset_uv": "-3.0",
    "pin_mv": "6.16",
    "gm_ratio": "1.0",
    "alpha": "0.6",
    "a1": "6.0",
    "noise_uv": "70",
}


def test_model_from_printed_figures():
    model = from_figures(read_figures([f"{name} = {value}" for name, value in FIGURES.items()] + ["note: 1 run"]))
    assert model.threshold_uv == pytest.approx(6160.0 / (0.6 * 6.0 * 9.95))
    assert model.threshold_step_uv() == pytest.approx(model.threshold_uv + 3.0, abs=1e-4)
    assert model.noise_uv == 70.0


@pytest.mark.parametrize("name", sorted(FIGURES))
def test_missing_figure_fails(name):
    figures = dict(FIGURES)
    del figures[name]
    with pytest.raises(ModelError, match=name):
        from_figures(figures)


@pytest.mark.parametrize("value", ["", "nan", "inf", "1.2.3", "six"])
def test_garbled_figure_fails(value):
    with pytest.raises(ModelError):
        from_figures(dict(FIGURES, alpha=value))


@pytest.mark.parametrize("field, value", [("gain", 0.0), ("gain", -10.0), ("noise_uv", -1.0), ("electron_uv", 0.0)])
def test_impossible_parameter_fails(field, value):
    parameters = dict(gain=10.0, threshold_uv=170.0, offset_uv=0.0, noise_uv=60.0)
    parameters[field] = value
    with pytest.raises(ModelError):
        ChannelModel(**parameters)


def test_negative_exposure_fails():
    with pytest.raises(ModelError):
        noiseless(0.5).density([1.0, -0.1])
    with pytest.raises(ModelError):
        noiseless(0.5).density([math.nan])

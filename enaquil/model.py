"""Behavioural model of the channel: bit density against Poisson exposure."""

import math
from dataclasses import dataclass, fields

import numpy as np
from scipy.optimize import brentq
from scipy.stats import norm, poisson

ELECTRON_UV = 340.0

# Poisson terms beyond this tail weight are dropped from the sum over electron counts
TAIL = 1e-12


class ModelError(Exception):
    pass


def input_threshold_uv(pin_mv, gm_ratio, alpha, a1, gain):
    """Threshold at the CTIA input set by VTHP - VTHN on the aux pair of preamp 2.

    The aux pair's current balances the main pair's when gm,main A1 alpha G v = gm,aux (VTHP - VTHN).
    """
    for name, value in (("pin_mv", pin_mv), ("gm_ratio", gm_ratio), ("alpha", alpha), ("a1", a1), ("gain", gain)):
        _check_number(name, value)
    if not (gm_ratio > 0 and alpha > 0 and a1 > 0 and gain > 0):
        raise ModelError("gm_ratio, alpha, a1 and gain must all be positive")
    return 1e3 * pin_mv * gm_ratio / (alpha * a1 * gain)


@dataclass(frozen=True)
class ChannelModel:
    """Parameters at the CTIA input, in uV except the gain.

    offset_uv is the zero-electron CDS result divided by the gain, gate leakage and reset residue
    included, and adds to every step. noise_uv is the read noise, rms.
    """

    gain: float
    threshold_uv: float
    offset_uv: float
    noise_uv: float
    electron_uv: float = ELECTRON_UV

    def __post_init__(self):
        for field in fields(self):
            _check_number(field.name, getattr(self, field.name))
        if not self.gain > 0:
            raise ModelError(f"gain {self.gain} is not positive")
        if self.noise_uv < 0:
            raise ModelError(f"noise {self.noise_uv} uV is negative")
        if not self.electron_uv > 0:
            raise ModelError(f"conversion gain {self.electron_uv} uV/e- is not positive")

    def p_one(self, step_uv):
        """P(1) for a step at the CTIA input; Phi((step + offset - Vth,in) / sigma)."""
        margin = np.asarray(step_uv, dtype=float) + self.offset_uv - self.threshold_uv
        if self.noise_uv == 0:
            return np.where(margin > 0, 1.0, np.where(margin < 0, 0.0, 0.5))
        return norm.cdf(margin / self.noise_uv)

    def p_one_electrons(self, electrons):
        return self.p_one(np.asarray(electrons, dtype=float) * self.electron_uv)

    def density(self, exposure):
        """Bit density D(H) = sum over k of Poisson(k; H) P(1 | k)."""
        exposure = np.atleast_1d(np.asarray(exposure, dtype=float))
        if np.any(~np.isfinite(exposure)) or np.any(exposure < 0):
            raise ModelError("exposure must be finite and not negative")
        top = int(poisson.isf(TAIL, exposure.max())) + 2
        electrons = np.arange(top + 1)
        weights = poisson.pmf(electrons[None, :], exposure[:, None])
        return weights @ self.p_one_electrons(electrons)

    def threshold_step_uv(self):
        """Step at which the channel decides 1 half of the time, found on the model's own P(1)."""
        span = abs(self.threshold_uv - self.offset_uv) + 10 * self.noise_uv + self.electron_uv
        low, high = self.threshold_uv - self.offset_uv - span, self.threshold_uv - self.offset_uv + span
        return brentq(lambda step: float(self.p_one(step)) - 0.5, low, high, xtol=1e-6)


# figures that the model bench prints, by parameter
FIGURES = ("gain", "offset_uv", "pin_mv", "gm_ratio", "alpha", "a1", "noise_uv")


def from_figures(figures):
    """Model from a bench's figures, as a mapping of name to number or printed text."""
    values = {}
    for name in FIGURES:
        if name not in figures:
            raise ModelError(f"figure {name} is missing")
        values[name] = number(name, figures[name])
    threshold = input_threshold_uv(values["pin_mv"], values["gm_ratio"], values["alpha"], values["a1"], values["gain"])
    return ChannelModel(values["gain"], threshold, values["offset_uv"], values["noise_uv"])


def read_figures(lines):
    """name = number lines, later lines overriding earlier ones; other lines are skipped."""
    figures = {}
    for line in lines:
        name, equals, value = line.partition("=")
        name = name.strip()
        if equals and name.isidentifier():
            figures[name] = value.strip()
    return figures


def number(name, value):
    """A printed figure as a finite float, or ModelError."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"figure {name} = {value!r} is not a number") from None
    _check_number(name, number)
    return number


def _check_number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{name} = {value!r} is not a finite number")

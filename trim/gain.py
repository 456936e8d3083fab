"""Trimmed gain window"""

import math
from dataclasses import dataclass

import numpy as np

from .response import TrimError

# Window on the trimmed gain referred to critical coupling, low and high in dB. The trim rows of the
# extracted core (tt, ss and ff, 20 samples each, at 1.2 V and 27 C and at each corner's point, and
# ss at 1.08 V, 0 and 70 C) read -2.54 to 0.66 dB, and the window holds that with 0.5 dB each side.
# It must stay narrower than 6 dB, so that a response scaled by 2 either way always leaves it.
GAIN_WINDOW_DB = (-3.05, 1.2)

# Fit only the samples within this depth of the peak. Deeper down the skirts, the tilt of a real
# pair (detuning, unequal losses, capacitive coupling) pulls the fit away from the symmetric model.
FIT_DEPTH_DB = 8.0
FIT_MIN_POINTS = 7


class GainError(TrimError):
    """A trimmed response whose referred gain lies outside the window of the design."""


class FitError(TrimError):
    """A trimmed response that no symmetric coupled pair describes."""


@dataclass(frozen=True)
class Coupling:
    """Symmetric coupled pair fitted to a response, r = a / k = 1 / (kQ)."""

    r: float
    peak_db: float
    referred_gain_db: float

    def summary(self):
        return f"r={self.r:.3f} peak={self.peak_db:.2f} dB referred gain={self.referred_gain_db:.2f} dB"


def referred_gain_db(peak_db, r):
    """Peak gain moved to critical coupling: an under-coupled peak lies 20 log((1 + r^2) / 2) low,
    an over-coupled one 20 log(1 / r) high."""
    if r >= 1.0:
        return peak_db + 20.0 * math.log10((1.0 + r * r) / 2.0)
    return peak_db + 20.0 * math.log10(r)


def fit_pair(response):
    """Fit |H| = |s jk / ((a + 2j delta)^2 + k^2)|, delta = (f - f0) / f0, to the passband of a response.

    1/|H|^2 is c0 + c1 u + c2 u^2 in u = delta^2, with c1 / c2 = (a^2 - k^2) / 2 and
    c0 / c2 = (a^2 + k^2)^2 / 16. A tilted pair adds odd terms, so a whole quartic in delta is
    fitted and f0 is placed where its cubic term vanishes. The even terms there give a^2 and k^2.
    """
    level_db = response.magnitude_db - response.peak_db
    inside = np.nonzero(level_db >= -FIT_DEPTH_DB)[0]
    first, last = int(inside[0]), int(inside[-1])
    if last - first + 1 < FIT_MIN_POINTS:
        raise FitError(f"only {last - first + 1} samples lie within {FIT_DEPTH_DB:g} dB of the peak, "
                       f"{FIT_MIN_POINTS} needed for the pair fit")

    # fit in half bandwidths from the midpoint of the -3 dB crossings
    middle_hz = 0.5 * (response.low_hz + response.high_hz)
    half_width = 0.5 * response.bandwidth_hz / middle_hz
    x = (response.frequency_hz[first:last + 1] - middle_hz) / middle_hz / half_width
    inverse_power = 10.0 ** (-level_db[first:last + 1] / 10.0)

    # Divide each row by its own 1/|H|^2 so that the fit weighs relative errors. Unweighted, the
    # skirt samples, up to ten times larger, would set the fit almost alone.
    basis = np.stack([x ** power for power in range(5)], axis=1)
    weight = 1.0 / inverse_power
    quartic, *_ = np.linalg.lstsq(basis * weight[:, None], inverse_power * weight, rcond=None)
    if not (np.all(np.isfinite(quartic)) and quartic[4] > 0.0):
        raise FitError(f"pair fit has no real solution: the quartic term of 1/|H|^2 is {quartic[4]:.4g}, "
                       "not positive")

    # move f0 to where the cubic term vanishes, which must lie inside the -3 dB band
    shift = -quartic[3] / (4.0 * quartic[4])
    if not abs(shift) <= 1.0:
        raise FitError(f"pair fit failed: its centre lies {shift:+.2f} half bandwidths from the middle of "
                       "the -3 dB band, outside it")
    c0, _, c1, _, c2 = np.polynomial.Polynomial(quartic)(np.polynomial.Polynomial([shift, 1.0])).coef
    if not c0 > 0.0:
        raise FitError(f"pair fit has no real solution: 1/|H|^2 at its centre is {c0:.4g}, not positive")

    # solve for a^2 and k^2, in half bandwidths squared
    total = 4.0 * math.sqrt(c0 / c2)
    difference = 2.0 * c1 / c2
    a_squared = 0.5 * (total + difference)
    k_squared = 0.5 * (total - difference)
    if not (a_squared > 0.0 and k_squared > 0.0):
        raise FitError(f"pair fit has no real solution: a^2 = {a_squared:.4g} and k^2 = {k_squared:.4g} "
                       "(in half bandwidths squared) must both be positive")

    r = math.sqrt(a_squared / k_squared)
    return Coupling(r=r, peak_db=response.peak_db, referred_gain_db=referred_gain_db(response.peak_db, r))


def check_gain(coupling):
    low, high = GAIN_WINDOW_DB
    if not low <= coupling.referred_gain_db <= high:
        raise GainError(f"trimmed referred gain {coupling.referred_gain_db:.2f} dB (peak {coupling.peak_db:.2f} dB, "
                        f"r={coupling.r:.3f}) is outside {low:g} to {high:g} dB")

"""Passband gain windows"""

import math

import numpy as np

from .response import HALF_POWER_DB, TrimError

GAIN_MIN_DB = 0.0
GAIN_MAX_DB = 5.0
COUPLING_SPREAD = 0.15
FIT_ALLOWANCE = 0.01
SHAPE_TOLERANCE_DB = 0.25
REFERRAL_ALLOWANCE = 0.1
REFERRAL_ALLOWANCE_SQUARED = 0.05
DIP_PRESENT_DB = 0.01


class GainError(TrimError):
    """A response whose gain lies outside the window of the design."""


def peak_over_critical(x):
    """Peak gain of two coupled resonators over the peak at critical coupling, for a fixed k."""
    return 2.0 * x * x / (1.0 + x * x) if x <= 1.0 else x


def bandwidth_over_centre(a, k):
    """Half-power bandwidth over centre of jk / ((a + 2j delta)^2 + k^2), exact for kQ <= 1."""
    d = k * k - a * a
    u = (d + math.sqrt(d * d + (a * a + k * k) ** 2)) / 4.0
    return 2.0 * math.sqrt(u)


def x_from_bandwidth(ratio, k):
    """Solve the bandwidth ratio for x = kQ <= 1, or give 1 where k cannot make a band that narrow."""
    if ratio <= bandwidth_over_centre(k, k):
        return 1.0
    low, high = 1e-3, 1.0
    for _ in range(80):
        middle = 0.5 * (low + high)
        if bandwidth_over_centre(k / middle, k) > ratio:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def _outer_crossings(frequency, level_db, target):
    inside = np.nonzero(level_db >= target)[0]
    first, last = int(inside[0]), int(inside[-1])
    if first == 0 or last == level_db.size - 1:
        return None
    low = frequency[first - 1] + (target - level_db[first - 1]) / (level_db[first] - level_db[first - 1]) \
        * (frequency[first] - frequency[first - 1])
    high = frequency[last] + (level_db[last] - target) / (level_db[last] - level_db[last + 1]) \
        * (frequency[last + 1] - frequency[last])
    return low, high


def coupling_from_shape(response):
    """Fit x = kQ and k of the two-resonator model to the widths at 3 and 10 dB below the centre.

    Relative to its value at the centre, the model's power response is q / (S^2 - 2pS + q) with
    S = (2 delta)^2, p = k^2 - a^2 and q = (k^2 + a^2)^2. Each width gives one equation that is
    linear in p and q. Returns (x, k), or None where the shape does not fit the model.
    """
    frequency, level_db = response.frequency_hz, response.magnitude_db
    outer = _outer_crossings(frequency, level_db, response.peak_db - HALF_POWER_DB)
    if outer is None:
        return None
    centre = math.sqrt(outer[0] * outer[1])
    centre_db = float(np.interp(centre, frequency, level_db))

    # take one equation from each width
    rows, right = [], []
    for drop_db in (HALF_POWER_DB, 10.0):
        crossings = _outer_crossings(frequency, level_db, centre_db - drop_db)
        if crossings is None:
            return None
        s = ((crossings[1] - crossings[0]) / centre) ** 2
        rows.append((2.0 * s, 10.0 ** (drop_db / 10.0) - 1.0))
        right.append(s * s)
    try:
        p, q = np.linalg.solve(np.array(rows), np.array(right))
    except np.linalg.LinAlgError:
        return None

    if q <= 0.0:
        return None
    a_squared = 0.5 * (math.sqrt(q) - p)
    k_squared = 0.5 * (math.sqrt(q) + p)
    if a_squared <= 0.0 or k_squared <= 0.0:
        return None
    return math.sqrt(k_squared / a_squared), math.sqrt(k_squared)


def x_from_dip(dip_db):
    """x = kQ of an over-coupled pair from its centre dip, which needs no k."""
    ratio = 10.0 ** (dip_db / 20.0)
    return ratio + math.sqrt(ratio * ratio - 1.0)


def _referred(peak_db, x):
    distance = 20.0 * math.log10(peak_over_critical(x))
    allowance = SHAPE_TOLERANCE_DB + REFERRAL_ALLOWANCE * abs(distance) + REFERRAL_ALLOWANCE_SQUARED * distance ** 2
    return peak_db - distance - allowance, peak_db - distance + allowance


def normalised_gain(response, k_design):
    """Range of the peak gain referred to critical coupling, as (low dB, high dB, method).

    The Q code moves the peak during the search (x = 0.5 puts it 8 dB under the critical peak), so
    the peak is referred back to critical coupling through x. The bandwidth with the design k
    cannot give x near critical coupling, where a k error of 15 % moves the referred gain by 5 dB
    and more and would pass a response scaled by 2. The widths at two levels give x and k together
    instead, within 0.05 dB of the model on the 0.5 MHz grid (x from 0.3 to 3, k within 15 %). A
    dip gives x a second time. A real response departs from the model more the further it lies
    from critical coupling (unequal losses in the two resonators show most at low Q, where the macro
    at Q code 16 refers about 6 dB high), so each estimate is widened by SHAPE_TOLERANCE_DB plus
    REFERRAL_ALLOWANCE times its referral distance plus REFERRAL_ALLOWANCE_SQUARED times its square.
    A healthy response refers to 0 to 5 dB and a doubled one to 6 dB or more. For x from about 0.7
    to 2 the widening stays under that 1 dB gap, so a factor of 2 either way leaves the window, and
    every trim measures there because the Q search ends near critical coupling. Further out only a
    gain well inside the window shows a factor of 2, and the final window refuses it anyway. A
    shape that misses the model, or a k more than 15 % from the design, leaves the dip, or else the
    bandwidth over every k within 15 % of the design, which can pass a scaled response.
    """
    shape = coupling_from_shape(response)
    trusted = shape is not None and abs(shape[1] / k_design - 1.0) <= COUPLING_SPREAD + FIT_ALLOWANCE
    estimates = []
    if trusted:
        estimates.append(("shape", shape[0]))
    if response.dip_db > DIP_PRESENT_DB:
        estimates.append(("dip", x_from_dip(response.dip_db)))
    if trusted:
        note = f"k={shape[1]:.4f}"
    else:
        note = "no model fit" if shape is None else f"shape k={shape[1]:.4f}"

    # refer the peak through each estimate of x
    if estimates:
        ranges = [_referred(response.peak_db, x) for _, x in estimates]
        method = ", ".join(f"{name} x={x:.2f}" for name, x in estimates)
        return min(low for low, _ in ranges), max(high for _, high in ranges), f"{method}, {note}"

    # otherwise fall back to the bandwidth over the whole coupling range
    ratio = response.bandwidth_hz / response.centre_hz
    ranges = [_referred(response.peak_db, x_from_bandwidth(ratio, k))
              for k in k_design * np.linspace(1.0 - COUPLING_SPREAD, 1.0 + COUPLING_SPREAD, 31)]
    return min(low for low, _ in ranges), max(high for _, high in ranges), f"bandwidth with k within 15 %, {note}"


def check_search_gain(response, k_design):
    low, high, method = normalised_gain(response, k_design)
    if high < GAIN_MIN_DB or low > GAIN_MAX_DB:
        raise GainError(f"peak gain {response.peak_db:.2f} dB referred to critical coupling is "
                        f"{low:.2f} to {high:.2f} dB ({method}), outside {GAIN_MIN_DB:g} to {GAIN_MAX_DB:g} dB")


def check_final_gain(response):
    if not GAIN_MIN_DB <= response.peak_db <= GAIN_MAX_DB:
        raise GainError(f"trimmed peak gain {response.peak_db:.2f} dB is outside "
                        f"{GAIN_MIN_DB:g} to {GAIN_MAX_DB:g} dB")

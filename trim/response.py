"""Response reader and band extraction"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class TrimError(Exception):
    """A refused response or a failed trim step."""


class ResponseError(TrimError):
    """A response that cannot be read or is not a valid filter response."""


HALF_POWER_DB = 10.0 * math.log10(2.0)
END_MARGIN_DB = 20.0

# Offset of the -1 dB edges of a maximally flat (critically coupled) pair from its centre, over its
# -3 dB bandwidth. Its level falls as 1 / (1 + (2 offset / bandwidth)^4).
TILT_EDGE_SHARE = 0.5 * (10.0 ** 0.1 - 1.0) ** 0.25

# A dip shallower than this is taken as no dip. It is a tenth of the Q rule's ripple limit and far
# above the rounding of the response file, so a flat top or a shoulder cannot make a ripple.
RIPPLE_FLOOR_DB = 0.005


@dataclass(frozen=True)
class Sweep:
    start_hz: float = 200e6
    stop_hz: float = 800e6
    points: int = 601

    @property
    def step_hz(self):
        return (self.stop_hz - self.start_hz) / (self.points - 1)

    def frequencies(self):
        return self.start_hz + self.step_hz * np.arange(self.points)

    def command(self):
        return f"ac lin {self.points} {self.start_hz:.9g} {self.stop_hz:.9g}"


SWEEP = Sweep()


@dataclass(frozen=True)
class Response:
    centre_hz: float
    bandwidth_hz: float
    low_hz: float
    high_hz: float
    peak_db: float
    ripple_db: float
    frequency_hz: np.ndarray
    magnitude_db: np.ndarray

    @property
    def tilt_db(self):
        """Level at the upper -1 dB edge minus the level at the lower one.

        The edges are those of a maximally flat pair with the same -3 dB crossings, 0.357 bandwidths
        either side of the midpoint of the crossings, so a flat passband reads 0 and one that rises
        towards its high edge reads positive. The levels are interpolated in dB between samples.
        """
        middle = 0.5 * (self.low_hz + self.high_hz)
        offset = TILT_EDGE_SHARE * self.bandwidth_hz
        lower, upper = np.interp([middle - offset, middle + offset], self.frequency_hz, self.magnitude_db)
        return float(upper - lower)

    def summary(self):
        return (f"fc={self.centre_hz / 1e6:.2f} MHz bw={self.bandwidth_hz / 1e6:.2f} MHz "
                f"peak={self.peak_db:.1f} dB ripple={self.ripple_db:.3f} dB")


def read_response(path):
    """Read a two-column text file (frequency in Hz, linear magnitude); lines starting with * are comments."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ResponseError(f"response file {path} does not exist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ResponseError(f"response file {path} cannot be read: {error}") from None

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if len(fields) != 2:
            raise ResponseError(f"{path}, line {number}: expected 2 columns, found {len(fields)}")
        try:
            rows.append((float(fields[0]), float(fields[1])))
        except ValueError:
            raise ResponseError(f"{path}, line {number}: not a number: {line.strip()!r}") from None
    if not rows:
        raise ResponseError(f"response file {path} holds no data")

    data = np.array(rows)
    return data[:, 0], data[:, 1]


def check_sweep(frequency, sweep=SWEEP):
    """Refuse a frequency axis that is not exactly the sweep that was asked for."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size != sweep.points:
        raise ResponseError(f"sweep has {frequency.size} points, expected {sweep.points}")
    if not np.all(np.isfinite(frequency)):
        raise ResponseError("sweep has a non-finite frequency")

    # allow the rounding of a 9-digit text file, far below one step
    tolerance = 1e-3 * sweep.step_hz
    if abs(frequency[0] - sweep.start_hz) > tolerance:
        raise ResponseError(f"sweep starts at {frequency[0] / 1e6:.3f} MHz, expected {sweep.start_hz / 1e6:.3f} MHz")
    if abs(frequency[-1] - sweep.stop_hz) > tolerance:
        raise ResponseError(f"sweep ends at {frequency[-1] / 1e6:.3f} MHz, expected {sweep.stop_hz / 1e6:.3f} MHz")
    error = np.abs(frequency - sweep.frequencies())
    if np.any(error > tolerance):
        index = int(np.argmax(error))
        raise ResponseError(f"sweep point {index} is at {frequency[index] / 1e6:.3f} MHz, "
                            f"off the {sweep.step_hz / 1e6:g} MHz grid")


def _crossing(frequency, level_db, inside, outside, target):
    """Interpolate in dB between two samples that straddle the target level."""
    fraction = (level_db[inside] - target) / (level_db[inside] - level_db[outside])
    return frequency[inside] + fraction * (frequency[outside] - frequency[inside])


def _vertex_db(level_db, index):
    """Level at the vertex of the parabola through a sample and its two neighbours."""
    before, at, after = level_db[index - 1], level_db[index], level_db[index + 1]
    curvature = after - 2.0 * at + before
    if curvature == 0.0:
        return float(at)
    return float(at - (after - before) ** 2 / (8.0 * curvature))


def ripple_db(level_db, first, last):
    """Depth of the deepest local minimum between two local maxima in samples first to last.

    The depth at each sample is how far it lies under the lower of the highest samples on its two
    sides, so a tilt or a shoulder gives none. A dip under RIPPLE_FLOOR_DB on the samples counts
    as none. The three samples that set the deepest dip are then refined by a parabola each,
    because on the 1 MHz grid the samples alone read a dip of 0.05 dB up to 0.007 dB shallow.
    """
    band = np.asarray(level_db[first:last + 1], dtype=float)
    rising = np.maximum.accumulate(band)
    falling = np.maximum.accumulate(band[::-1])[::-1]
    depth = np.minimum(rising, falling) - band
    valley = int(np.argmax(depth))
    if depth[valley] <= RIPPLE_FLOOR_DB:
        return 0.0

    # refine the valley and the highest sample on each side of it
    left = int(np.argmax(band[:valley]))
    right = valley + 1 + int(np.argmax(band[valley + 1:]))
    lower_top = min(_vertex_db(level_db, first + left), _vertex_db(level_db, first + right))
    return max(lower_top - _vertex_db(level_db, first + valley), 0.0)


def analyse(frequency, magnitude, sweep=SWEEP):
    """Check a sampled magnitude response and extract centre, bandwidth, peak and ripple."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    check_sweep(frequency, sweep)
    if magnitude.shape != frequency.shape:
        raise ResponseError(f"response has {magnitude.size} magnitudes for {frequency.size} frequencies")

    # refuse missing, infinite or non-positive points
    bad = ~np.isfinite(magnitude) | (magnitude <= 0.0)
    if np.any(bad):
        index = int(np.argmax(bad))
        raise ResponseError(f"response value {float(magnitude[index])!r} at {frequency[index] / 1e6:.1f} MHz "
                            "is not a finite positive magnitude")
    level_db = 20.0 * np.log10(magnitude)

    # find the highest peak and require both ends well below it
    peak = int(np.argmax(level_db))
    peak_db = float(level_db[peak])
    for name, index in (("low", 0), ("high", -1)):
        if peak_db - level_db[index] < END_MARGIN_DB:
            raise ResponseError(f"{name} end of the sweep ({frequency[index] / 1e6:.1f} MHz) is only "
                                f"{peak_db - level_db[index]:.1f} dB below the peak, {END_MARGIN_DB:.0f} dB needed")

    # walk out from the peak to the first sample below the half-power level
    target = peak_db - HALF_POWER_DB
    below = np.nonzero(level_db[:peak] < target)[0]
    above = np.nonzero(level_db[peak + 1:] < target)[0]
    if below.size == 0 or above.size == 0:
        raise ResponseError("no -3 dB crossing on one side of the peak")
    low_outside = int(below[-1])
    high_outside = peak + 1 + int(above[0])
    low_hz = _crossing(frequency, level_db, low_outside + 1, low_outside, target)
    high_hz = _crossing(frequency, level_db, high_outside - 1, high_outside, target)

    centre_hz = math.sqrt(low_hz * high_hz)

    # Take the ripple over every sample from the first to the last above the half-power level. A
    # second hump beyond a dip of more than 3 dB then shows as ripple rather than being left out.
    above_target = np.nonzero(level_db >= target)[0]
    ripple = ripple_db(level_db, int(above_target[0]), int(above_target[-1]))
    return Response(centre_hz=centre_hz, bandwidth_hz=high_hz - low_hz, low_hz=low_hz, high_hz=high_hz,
                    peak_db=peak_db, ripple_db=ripple, frequency_hz=frequency, magnitude_db=level_db)


def load(path, sweep=SWEEP):
    frequency, magnitude = read_response(path)
    return analyse(frequency, magnitude, sweep)

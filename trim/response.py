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


@dataclass(frozen=True)
class Sweep:
    start_hz: float = 250e6
    stop_hz: float = 600e6
    points: int = 701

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
    dip_db: float
    frequency_hz: np.ndarray
    magnitude_db: np.ndarray

    def summary(self):
        return (f"fc={self.centre_hz / 1e6:.2f} MHz bw={self.bandwidth_hz / 1e6:.2f} MHz "
                f"peak={self.peak_db:.1f} dB dip={self.dip_db:.2f} dB")


def read_response(path):
    """Read a two-column text file (frequency in Hz, linear magnitude)."""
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
        if not fields:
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


def _interpolate_db(frequency, level_db, at_hz):
    return float(np.interp(at_hz, frequency, level_db))


def analyse(frequency, magnitude, sweep=SWEEP):
    """Check a sampled magnitude response and extract centre, bandwidth, peak and dip."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    check_sweep(frequency, sweep)
    if magnitude.shape != frequency.shape:
        raise ResponseError(f"response has {magnitude.size} magnitudes for {frequency.size} frequencies")

    # refuse missing, infinite or non-positive points
    bad = ~np.isfinite(magnitude) | (magnitude <= 0.0)
    if np.any(bad):
        index = int(np.argmax(bad))
        raise ResponseError(f"response value {magnitude[index]!r} at {frequency[index] / 1e6:.1f} MHz is not a finite positive magnitude")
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
    dip_db = peak_db - _interpolate_db(frequency, level_db, centre_hz)
    return Response(centre_hz=centre_hz, bandwidth_hz=high_hz - low_hz, low_hz=low_hz, high_hz=high_hz,
                    peak_db=peak_db, dip_db=dip_db, frequency_hz=frequency, magnitude_db=level_db)


def load(path, sweep=SWEEP):
    frequency, magnitude = read_response(path)
    return analyse(frequency, magnitude, sweep)

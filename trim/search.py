"""Trim search"""

from dataclasses import dataclass, field

from .gain import Coupling, check_gain, fit_pair
from .response import Response, TrimError

TARGET_HZ = 400e6
CENTRE_BITS = 6
Q_BITS = 5
START_CODE_Q = 14
MIN_BANDWIDTH_HZ = 17e6
RIPPLE_DB = 0.05


@dataclass
class TrimResult:
    code_f: int
    code_q: int
    response: Response
    measurements: int
    coupling: Coupling
    step_max_pct: float
    log: list = field(default_factory=list)

    @property
    def centre_hz(self):
        return self.response.centre_hz

    @property
    def bandwidth_hz(self):
        return self.response.bandwidth_hz

    @property
    def gain_db(self):
        return self.response.peak_db

    @property
    def r(self):
        return self.coupling.r

    @property
    def referred_gain_db(self):
        return self.coupling.referred_gain_db


class _Measurements:
    """Measure through the caller's function once per pair of codes and keep the log.

    One session keeps its mismatch sample, so a second run at the same codes would give the same
    response. A pair of codes already measured is taken from the log instead, and count stays the
    number of AC runs.
    """

    def __init__(self, measure, report):
        self.measure_codes = measure
        self.report = report
        self.count = 0
        self.log = []
        self.taken = {}

    def __call__(self, code_f, code_q):
        if (code_f, code_q) in self.taken:
            number, response = self.taken[code_f, code_q]
            self._note(f"reuse of measurement {number}: code_f={code_f} code_q={code_q}")
            return response

        self.count += 1
        try:
            response = self.measure_codes(code_f, code_q)
        except TrimError as error:
            raise TrimError(f"measurement {self.count} (code_f={code_f} code_q={code_q}): {error}") from error
        self.taken[code_f, code_q] = (self.count, response)
        self._note(f"measurement {self.count}: code_f={code_f} code_q={code_q} {response.summary()}")
        return response

    def _note(self, line):
        self.log.append(line)
        self.report(line)


def _nearer(code_low, centre_low, code_high, centre_high, target):
    """Interpolate the code at the target between two measured codes and round it."""
    if centre_high == centre_low:
        return code_low
    position = code_low + (target - centre_low) * (code_high - code_low) / (centre_high - centre_low)
    return code_high if position - code_low > 0.5 * (code_high - code_low) else code_low


def search_centre(measure, code_q, target=TARGET_HZ):
    """Successive approximation over the centre code, then the nearer of the two bracketing codes.

    Returns the chosen code and the measured centres by code.
    """
    centres = {}
    code = 0
    for bit in reversed(range(CENTRE_BITS)):
        trial = code | (1 << bit)
        centres[trial] = measure(trial, code_q).centre_hz
        if centres[trial] <= target:
            code = trial

    # pick between code and code + 1, both measured except at the ends of the range
    top = (1 << CENTRE_BITS) - 1
    if code == top:
        return code, centres
    if code == 0 and 0 not in centres:
        # extrapolate code 0, which was never measured, from codes 1 and 2
        slope = centres[2] - centres[1]
        return _nearer(0, centres[1] - slope, 1, centres[1], target), centres
    return _nearer(code, centres[code], code + 1, centres[code + 1], target), centres


def meets_q_rule(response, ripple_db=RIPPLE_DB):
    return response.ripple_db <= ripple_db and response.bandwidth_hz >= MIN_BANDWIDTH_HZ


def search_q(measure, code_f, ripple_db=RIPPLE_DB):
    """Highest Q code with a passband ripple within ripple_db and a bandwidth of at least 17 MHz."""
    code = 0
    for bit in reversed(range(Q_BITS)):
        trial = code | (1 << bit)
        if meets_q_rule(measure(code_f, trial), ripple_db):
            code = trial
    return code


def _slope(centres, code):
    """Centre step per code near a code, from the centre search."""
    codes = sorted(centres)
    below = [c for c in codes if c <= code]
    above = [c for c in codes if c > code]
    if below and above:
        low, high = below[-1], above[0]
    elif len(below) >= 2:
        low, high = below[-2], below[-1]
    else:
        low, high = above[0], above[1]
    return (centres[high] - centres[low]) / (high - low)


def largest_step_pct(centres, target=TARGET_HZ):
    """Largest centre step per code between neighbouring measured codes, in percent of the target."""
    codes = sorted(centres)
    steps = [abs(centres[high] - centres[low]) / (high - low) for low, high in zip(codes, codes[1:])]
    return 100.0 * max(steps) / target


def trim(measure, ripple_db=RIPPLE_DB, target=TARGET_HZ, report=print):
    """Run the whole trim through measure(code_f, code_q) -> Response.

    The last measurement can be at a centre code that was not kept, so the caller sets the codes
    that it returns.
    """
    measurements = _Measurements(measure, report)

    # set the centre code at the starting Q code
    code_f, centres = search_centre(measurements, START_CODE_Q, target)

    # set the Q code at that centre code
    code_q = search_q(measurements, code_f, ripple_db)

    # The final Q code is the last Q trial that passed, so the re-check at the final codes reuses
    # that measurement. It needs an AC run only where every Q trial failed (Q code 0).
    response = measurements(code_f, code_q)
    step = _slope(centres, code_f)
    error = response.centre_hz - target

    # The Q code can pull the centre by several codes, so move by as many codes as the slope
    # predicts rather than by one. A predicted move under half a code is no move.
    moved_code = code_f - round(error / step) if step > 0 else code_f
    moved_code = min(max(moved_code, 0), (1 << CENTRE_BITS) - 1)
    if moved_code != code_f:
        # keep the new code only if its measurement bears the slope out
        moved = measurements(moved_code, code_q)
        if abs(moved.centre_hz - target) < abs(error):
            code_f, response = moved_code, moved

    # Judge the gain of the trimmed response only, referred to critical coupling. The log takes
    # the fit first, so that a refused trim still shows its figures.
    coupling = fit_pair(response)
    measurements._note(f"pair fit: code_f={code_f} code_q={code_q} {coupling.summary()}")
    check_gain(coupling)
    return TrimResult(code_f=code_f, code_q=code_q, response=response, measurements=measurements.count,
                      coupling=coupling, step_max_pct=largest_step_pct(centres, target), log=measurements.log)

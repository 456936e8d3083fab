"""Trim search"""

from dataclasses import dataclass, field

from .gain import check_final_gain, check_search_gain
from .response import Response, TrimError

TARGET_HZ = 400e6
CENTRE_BITS = 6
Q_BITS = 5
START_CODE_Q = 14
MIN_BANDWIDTH_HZ = 17e6
DIP_DB = 0.05
COUPLING = 0.035


@dataclass
class TrimResult:
    code_f: int
    code_q: int
    response: Response
    measurements: int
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


class _Counter:
    """Measure through the caller's function, check the gain and keep the log."""

    def __init__(self, measure, k_design, dip_db, report):
        self.measure_codes = measure
        self.k_design = k_design
        self.dip_db = dip_db
        self.report = report
        self.count = 0
        self.log = []

    def __call__(self, code_f, code_q):
        self.count += 1
        # An over-coupled response fails the Q rule anyway, and near oscillation its gain follows no
        # model, so its gain is not judged here. The final window still judges the trimmed one.
        try:
            response = self.measure_codes(code_f, code_q)
            over_coupled = not _meets_q_rule(response, self.dip_db)
            if not over_coupled:
                check_search_gain(response, self.k_design)
        except TrimError as error:
            raise TrimError(f"measurement {self.count} (code_f={code_f} code_q={code_q}): {error}") from error
        line = f"measurement {self.count}: code_f={code_f} code_q={code_q} {response.summary()}"
        if over_coupled:
            line += " (over-coupled, gain not judged)"
        self.log.append(line)
        self.report(line)
        return response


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


def _meets_q_rule(response, dip_db):
    return response.dip_db <= dip_db and response.bandwidth_hz >= MIN_BANDWIDTH_HZ


def search_q(measure, code_f, dip_db=DIP_DB):
    """Highest Q code with a centre dip within dip_db and a bandwidth of at least 17 MHz."""
    code = 0
    for bit in reversed(range(Q_BITS)):
        trial = code | (1 << bit)
        if _meets_q_rule(measure(code_f, trial), dip_db):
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


def trim(measure, k_design=COUPLING, dip_db=DIP_DB, target=TARGET_HZ, report=print):
    """Run the whole trim through measure(code_f, code_q) -> Response.

    The last measurement can be at a centre code that was not kept, so the caller sets the codes
    that it returns.
    """
    counter = _Counter(measure, k_design, dip_db, report)

    # set the centre code at the starting Q code
    code_f, centres = search_centre(counter, START_CODE_Q, target)

    # set the Q code at that centre code
    code_q = search_q(counter, code_f, dip_db)

    # re-check the centre at the final codes
    response = counter(code_f, code_q)
    step = _slope(centres, code_f)
    error = response.centre_hz - target

    # The Q code can pull the centre by several codes, so move by as many codes as the slope
    # predicts rather than by one. A predicted move under half a code is no move.
    moved_code = code_f - round(error / step) if step > 0 else code_f
    moved_code = min(max(moved_code, 0), (1 << CENTRE_BITS) - 1)
    if moved_code != code_f:
        # keep the new code only if its measurement bears the slope out
        moved = counter(moved_code, code_q)
        if abs(moved.centre_hz - target) < abs(error):
            code_f, response = moved_code, moved

    # hold the trimmed gain in the design window
    check_final_gain(response)
    return TrimResult(code_f=code_f, code_q=code_q, response=response, measurements=counter.count, log=counter.log)

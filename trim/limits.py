"""Centre and bandwidth limits of the trimmed filter"""

from .response import TrimError
from .search import TARGET_HZ

CENTRE_LIMIT_PCT = 1.5
BANDWIDTH_LIMITS_MHZ = (16.0, 24.0)


class LimitError(TrimError):
    """A finished trim whose centre or bandwidth misses its limit."""


def centre_error_pct(result):
    return abs(result.centre_hz / TARGET_HZ - 1.0) * 100.0


def misses(result):
    """Describe each limit that a trim result misses; an empty list means it meets both."""
    faults = []
    error_pct = centre_error_pct(result)
    if not error_pct <= CENTRE_LIMIT_PCT:
        faults.append(f"centre {result.centre_hz / 1e6:.2f} MHz is {error_pct:.2f} % from "
                      f"{TARGET_HZ / 1e6:g} MHz, over {CENTRE_LIMIT_PCT:g} %")
    low, high = BANDWIDTH_LIMITS_MHZ
    bandwidth_mhz = result.bandwidth_hz / 1e6
    if not low <= bandwidth_mhz <= high:
        faults.append(f"bandwidth {bandwidth_mhz:.2f} MHz is outside {low:g} to {high:g} MHz")
    return faults


def meets_limits(result):
    return not misses(result)


def check_limits(result):
    """Refuse a trim that misses either limit, so that no bench measures on it."""
    faults = misses(result)
    if faults:
        raise LimitError(f"trim at code_f={result.code_f} code_q={result.code_q} missed its limits: "
                         + ", ".join(faults))

"""Trimmed gain window"""

from .response import TrimError

# Passband gain window for the trimmed response, low and high in dB. It holds the trimmed gain
# measured over the corners on the extracted core (about -1 to 4 dB) and must stay narrower than
# 6 dB, so that a response scaled by 2 either way always leaves it.
GAIN_WINDOW_DB = (-1.0, 4.8)


class GainError(TrimError):
    """A trimmed response whose gain lies outside the window of the design."""


def check_gain(response):
    low, high = GAIN_WINDOW_DB
    if not low <= response.peak_db <= high:
        raise GainError(f"trimmed peak gain {response.peak_db:.2f} dB is outside {low:g} to {high:g} dB")

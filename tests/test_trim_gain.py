"""Trimmed gain window"""

import math

import numpy as np
import pytest

import write_cases
from trim import GAIN_WINDOW_DB, GainError, analyse, check_gain, load
from trim.response import SWEEP

FREQUENCY = SWEEP.frequencies()
LOW_DB, HIGH_DB = GAIN_WINDOW_DB
FACTOR_OF_TWO_DB = 20 * math.log10(2)
INSIDE_DB = np.linspace(LOW_DB, HIGH_DB, 11)


def trimmed(peak_db, scale=1.0):
    """Critically coupled pair on a grid point, so that its sampled peak is exactly peak_db, times scale."""
    magnitude = write_cases.coupled_response(FREQUENCY, 401e6, 1.0, critical_gain_db=peak_db)
    return analyse(FREQUENCY, scale * magnitude)


def test_window_is_narrower_than_a_factor_of_two():
    print(f"window {LOW_DB:g} to {HIGH_DB:g} dB, factor of 2 is {FACTOR_OF_TWO_DB:.2f} dB")
    assert LOW_DB < HIGH_DB
    assert HIGH_DB - LOW_DB < 6.0


@pytest.mark.parametrize("peak_db", np.clip(INSIDE_DB, LOW_DB + 1e-9, HIGH_DB - 1e-9))
def test_gain_inside_the_window_passes(peak_db):
    response = trimmed(peak_db)
    print(f"peak {response.peak_db:.3f} dB")
    check_gain(response)


@pytest.mark.parametrize("scale", [2.0, 0.5])
@pytest.mark.parametrize("peak_db", INSIDE_DB)
def test_factor_of_two_leaves_the_window(peak_db, scale):
    response = trimmed(peak_db, scale)
    with pytest.raises(GainError, match="trimmed peak gain") as refusal:
        check_gain(response)
    print(refusal.value)


@pytest.mark.parametrize("peak_db", [LOW_DB - 0.05, HIGH_DB + 0.05])
def test_gain_just_outside_refused(peak_db):
    with pytest.raises(GainError, match="outside"):
        check_gain(trimmed(peak_db))


def test_magnitude_doubled_case_refused():
    healthy = load(write_cases.FOLDER / "bandpass_403.txt")
    doubled = load(write_cases.FOLDER / "magnitude_doubled.txt")
    assert doubled.peak_db - healthy.peak_db == pytest.approx(FACTOR_OF_TWO_DB, abs=1e-6)

    # move both by the same factor, so that the healthy case sits in the middle of the window
    factor = 10 ** ((sum(GAIN_WINDOW_DB) / 2 - healthy.peak_db) / 20)
    check_gain(analyse(FREQUENCY, factor * 10 ** (healthy.magnitude_db / 20)))
    with pytest.raises(GainError, match="trimmed peak gain") as refusal:
        check_gain(analyse(FREQUENCY, factor * 10 ** (doubled.magnitude_db / 20)))
    print(refusal.value)

"""Trimmed gain window"""

import math

import numpy as np
import pytest

import write_cases
from trim import GAIN_WINDOW_DB, FitError, GainError, ResponseError, analyse, check_gain, fit_pair, load
from trim.response import SWEEP

FREQUENCY = SWEEP.frequencies()
LOW_DB, HIGH_DB = GAIN_WINDOW_DB
MIDDLE_DB = sum(GAIN_WINDOW_DB) / 2
FACTOR_OF_TWO_DB = 20 * math.log10(2)
INSIDE_DB = np.linspace(LOW_DB, HIGH_DB, 11)
UNDER_COUPLED = [1.0, 1.3, 1.6, 2.0]
CENTRES_HZ = [400e6, 400.37e6]


def pair(r, critical_gain_db, centre_hz=401e6, scale=1.0):
    """Symmetric pair at r = 1 / (kQ) with a known gain at critical coupling, times scale."""
    magnitude = write_cases.coupled_response(FREQUENCY, centre_hz, 1.0 / r, critical_gain_db=critical_gain_db)
    return analyse(FREQUENCY, scale * magnitude)


def test_window_is_narrower_than_a_factor_of_two():
    print(f"window {LOW_DB:g} to {HIGH_DB:g} dB, factor of 2 is {FACTOR_OF_TWO_DB:.2f} dB")
    assert LOW_DB < HIGH_DB
    assert HIGH_DB - LOW_DB < 6.0


@pytest.mark.parametrize("gain_db", np.clip(INSIDE_DB, LOW_DB + 0.01, HIGH_DB - 0.01))
def test_gain_inside_the_window_passes(gain_db):
    coupling = fit_pair(pair(1.0, gain_db))
    print(f"critical pair at {gain_db:.3f} dB: {coupling.summary()}")
    check_gain(coupling)


@pytest.mark.parametrize("scale", [2.0, 0.5])
@pytest.mark.parametrize("gain_db", INSIDE_DB)
def test_factor_of_two_leaves_the_window(gain_db, scale):
    with pytest.raises(GainError, match="referred gain") as refusal:
        check_gain(fit_pair(pair(1.0, gain_db, scale=scale)))
    print(refusal.value)


@pytest.mark.parametrize("gain_db", [LOW_DB - 0.05, HIGH_DB + 0.05])
def test_gain_just_outside_refused(gain_db):
    with pytest.raises(GainError, match="outside") as refusal:
        check_gain(fit_pair(pair(1.0, gain_db)))
    print(refusal.value)


@pytest.mark.parametrize("centre_hz", CENTRES_HZ)
@pytest.mark.parametrize("r", UNDER_COUPLED)
def test_under_coupled_pair_referred(r, centre_hz):
    response = pair(r, MIDDLE_DB, centre_hz)
    coupling = fit_pair(response)
    print(f"r={r} at {centre_hz / 1e6:.2f} MHz: {coupling.summary()}, known {MIDDLE_DB:.2f} dB, "
          f"bw {response.bandwidth_hz / 1e6:.2f} MHz")
    assert coupling.r == pytest.approx(r, abs=0.02)
    assert coupling.referred_gain_db == pytest.approx(MIDDLE_DB, abs=0.3)
    assert response.peak_db == pytest.approx(MIDDLE_DB - 20 * math.log10((1 + r * r) / 2), abs=0.02)
    check_gain(coupling)


@pytest.mark.parametrize("scale", [2.0, 0.5])
@pytest.mark.parametrize("r", UNDER_COUPLED)
def test_under_coupled_pair_scaled_by_two_refused(r, scale):
    response = pair(r, MIDDLE_DB, 400.37e6, scale)
    with pytest.raises(GainError, match="referred gain") as refusal:
        check_gain(fit_pair(response))
    print(f"r={r} times {scale:g}, peak {response.peak_db:.2f} dB: {refusal.value}")


@pytest.mark.parametrize("r", [0.7, 0.85])
def test_over_coupled_pair_referred(r):
    response = pair(r, MIDDLE_DB, 400.37e6)
    coupling = fit_pair(response)
    print(f"r={r}: {coupling.summary()}, ripple {response.ripple_db:.3f} dB, known {MIDDLE_DB:.2f} dB")
    assert response.ripple_db > 0.05
    assert coupling.r == pytest.approx(r, abs=0.02)
    assert coupling.referred_gain_db == pytest.approx(MIDDLE_DB, abs=0.3)
    assert response.peak_db > MIDDLE_DB + 1.0
    check_gain(coupling)


@pytest.mark.parametrize("name", sorted(write_cases.TILTED))
def test_tilted_pair_referred(name):
    known_db = write_cases.tilted_critical_gain_db(**write_cases.TILTED[name])
    response = load(write_cases.FOLDER / f"{name}.txt")
    coupling = fit_pair(response)
    print(f"{name}: {coupling.summary()}, known {known_db:.2f} dB, tilt {response.tilt_db:.2f} dB")
    assert coupling.referred_gain_db == pytest.approx(known_db, abs=0.5)


@pytest.fixture(scope="module")
def capacitive_pair():
    return write_cases.pair_expected()


@pytest.mark.parametrize("r", [0.8, 1.0, 1.45, 2.0])
def test_capacitive_pair_referred(r, capacitive_pair):
    # the driver pair's coupling capacitors tilt it, and its tanks are not the narrow-band model
    node_siemens = 2 * math.pi * 400e6 * write_cases.PAIR_FARAD
    response = analyse(FREQUENCY, write_cases.pair_fixture_response(FREQUENCY, r * write_cases.COUPLING * node_siemens))
    coupling = fit_pair(response)
    known_db = capacitive_pair["critical_gain_db"]
    print(f"capacitive pair at r={r}: {coupling.summary()}, known {known_db:.2f} dB, tilt {response.tilt_db:.2f} dB")
    assert coupling.r == pytest.approx(r, rel=0.03)
    assert coupling.referred_gain_db == pytest.approx(known_db, abs=0.3)


@pytest.mark.parametrize("name", ["flipped.txt", "truncated_before_upper_crossing.txt",
                                  "truncated_after_crossings.txt", "garbled.txt"])
def test_broken_cases_stay_refused(name):
    with pytest.raises(ResponseError) as refusal:
        fit_pair(load(write_cases.FOLDER / name))
    print(f"{name}: {refusal.value}")


@pytest.mark.parametrize("width", [0.02, 0.05])
def test_single_resonator_has_no_pair_fit(width):
    # one resonator has no quartic term, so no a and k fit it
    detuning = (FREQUENCY - 400e6) / 400e6
    response = analyse(FREQUENCY, 1 / np.sqrt(1 + (2 * detuning / width) ** 2))
    with pytest.raises(FitError, match="no real solution") as refusal:
        fit_pair(response)
    print(f"single resonator, bw {response.bandwidth_hz / 1e6:.1f} MHz: {refusal.value}")


def test_magnitude_doubled_case_refused():
    healthy = load(write_cases.FOLDER / "bandpass_403.txt")
    doubled = load(write_cases.FOLDER / "magnitude_doubled.txt")
    assert doubled.peak_db - healthy.peak_db == pytest.approx(FACTOR_OF_TWO_DB, abs=1e-6)

    # move both by the same factor, so that the healthy case sits in the middle of the window
    factor = 10 ** ((MIDDLE_DB - fit_pair(healthy).referred_gain_db) / 20)
    check_gain(fit_pair(analyse(FREQUENCY, factor * 10 ** (healthy.magnitude_db / 20))))
    with pytest.raises(GainError, match="referred gain") as refusal:
        check_gain(fit_pair(analyse(FREQUENCY, factor * 10 ** (doubled.magnitude_db / 20))))
    print(refusal.value)

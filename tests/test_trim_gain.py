"""Trim gain windows"""

import itertools

import numpy as np
import pytest

import write_cases
from trim import GainError, analyse, check_search_gain, normalised_gain
from trim.gain import SHAPE_TOLERANCE_DB, bandwidth_over_centre, peak_over_critical, x_from_bandwidth
from trim.response import SWEEP

K = write_cases.COUPLING
FREQUENCY = SWEEP.frequencies()
COUPLINGS = (0.85 * K, K, 1.15 * K)
SHAPES = list(itertools.product((0.3, 0.45, 0.6, 0.8, 1.0, 1.1, 1.4), COUPLINGS))
NEAR_CRITICAL = list(itertools.product((0.8, 1.0, 1.1, 1.4), COUPLINGS))
FAR_UNDER = list(itertools.product((0.3, 0.45, 0.5, 0.6, 0.7), COUPLINGS))


def response(x, k, critical_gain_db, scale=1.0):
    return analyse(FREQUENCY, scale * write_cases.coupled_response(FREQUENCY, 400e6, x, k, critical_gain_db))


def test_closed_forms():
    assert peak_over_critical(1.0) == pytest.approx(1.0)
    assert peak_over_critical(0.5) == pytest.approx(0.4)
    assert peak_over_critical(2.0) == pytest.approx(2.0)
    assert bandwidth_over_centre(K, K) == pytest.approx(2 ** 0.5 * K)
    for x in (0.4, 0.8):
        assert x_from_bandwidth(bandwidth_over_centre(K / x, K), K) == pytest.approx(x, rel=1e-6)
    assert x_from_bandwidth(0.9 * 2 ** 0.5 * K, K) == 1.0


@pytest.mark.parametrize("x, k", SHAPES)
def test_referred_gain_matches_model(x, k):
    low, high, method = normalised_gain(response(x, k, 2.0), K)
    print(f"x={x} k={k:.4f}: {low:.3f} to {high:.3f} dB by {method}")
    assert method.startswith("shape")
    assert 0.5 * (low + high) == pytest.approx(2.0, abs=0.06)
    assert high - low >= 2 * SHAPE_TOLERANCE_DB


def refused_both_ways(x, k, critical_gain_db):
    for scale in (2.0, 0.5):
        with pytest.raises(GainError):
            check_search_gain(response(x, k, critical_gain_db, scale), K)


@pytest.mark.parametrize("x, k", NEAR_CRITICAL)
@pytest.mark.parametrize("critical_gain_db", (0.0, 2.5, 5.0))
def test_scaled_by_two_refused_during_the_search(x, k, critical_gain_db):
    check_search_gain(response(x, k, critical_gain_db), K)
    refused_both_ways(x, k, critical_gain_db)


@pytest.mark.parametrize("x, k", FAR_UNDER + [(0.24, K)])
@pytest.mark.parametrize("critical_gain_db", (0.0, 2.5, 5.0))
def test_healthy_low_q_passes(x, k, critical_gain_db):
    check_search_gain(response(x, k, critical_gain_db), K)


def test_unequal_losses_pass_at_low_q():
    # losses 1.5 to 1 make the shape read a smaller k, so the referred gain reads 1.5 dB high at x = 0.5
    a = K / 0.5
    losses = (1.2 * a, 0.8 * a)
    delta = (FREQUENCY - 400e6) / 400e6
    magnitude = 2 * K * 10 ** (4.0 / 20) * np.abs(1j * K / ((losses[0] + 2j * delta) * (losses[1] + 2j * delta) + K * K))
    low, high, method = normalised_gain(analyse(FREQUENCY, magnitude), K)
    print(f"unequal losses: {low:.2f} to {high:.2f} dB by {method}")
    assert 0.5 * (low + high) > 5.0
    assert low <= 5.0


@pytest.mark.parametrize("x, k", [shape for shape in FAR_UNDER if shape[0] > 0.5])
def test_scaled_by_two_refused_at_low_q_inside_the_window(x, k):
    refused_both_ways(x, k, 2.5)


@pytest.mark.xfail(strict=True, reason="at x = 0.5 and under, the widening for the model's departure exceeds 3.5 dB, "
                                       "so even a factor of 2 on a gain in the middle of the window stays inside; "
                                       "the measurements near critical coupling and the final window refuse it")
@pytest.mark.parametrize("x, k", [shape for shape in FAR_UNDER if shape[0] <= 0.5])
def test_scaled_by_two_refused_far_under_critical_coupling(x, k):
    refused_both_ways(x, k, 2.5)


@pytest.mark.xfail(strict=True, reason="far under critical coupling the widening for the model's departure exceeds "
                                       "1 dB, so a factor of 2 on a gain at the window's edge stays inside; the "
                                       "measurements near critical coupling and the final window refuse it")
@pytest.mark.parametrize("x, k", FAR_UNDER)
@pytest.mark.parametrize("critical_gain_db", (0.0, 5.0))
def test_scaled_by_two_refused_at_low_q_on_the_window_edge(x, k, critical_gain_db):
    refused_both_ways(x, k, critical_gain_db)


def single_tuned(quality, critical_gain_db, scale=1.0):
    detuning = FREQUENCY / 400e6 - 400e6 / FREQUENCY
    magnitude = scale * 10 ** (critical_gain_db / 20) / np.sqrt(1 + (quality * detuning) ** 2)
    return analyse(FREQUENCY, magnitude)


def test_single_tuned_response_falls_back_to_bandwidth():
    healthy = single_tuned(20, 2.0)
    low, high, method = normalised_gain(healthy, K)
    print(f"single-tuned, bw {healthy.bandwidth_hz / 1e6:.2f} MHz: {low:.2f} to {high:.2f} dB by {method}")
    assert method.startswith("bandwidth") and "no model fit" in method
    check_search_gain(healthy, K)
    with pytest.raises(GainError):
        check_search_gain(single_tuned(20, 2.0, 2.0), K)


@pytest.mark.xfail(strict=True, reason="at x = 0.7 the widening for the macro's departure from the model also covers "
                                       "a k 50 % over the design; the final window still judges the trimmed gain")
def test_coupling_far_from_design_refused():
    with pytest.raises(GainError, match="shape k=0.052") as refusal:
        check_search_gain(response(0.7, 1.5 * K, 2.0), K)
    print(refusal.value)


def test_over_coupled_misfit_uses_dip():
    low, high, method = normalised_gain(response(1.4, 1.3 * K, 2.0), K)
    print(f"x=1.4, k 30 % over the design: {low:.2f} to {high:.2f} dB by {method}")
    assert method.startswith("dip") and "shape k=0.045" in method
    assert 0.5 * (low + high) == pytest.approx(2.0, abs=0.05)


@pytest.mark.xfail(strict=True, reason="with k 20 % under the design the shape falls back to the bandwidth, "
                                       "which cannot tell a doubled response from a healthy one; "
                                       "the final window still refuses it")
def test_scaled_by_two_refused_with_coupling_off_design():
    with pytest.raises(GainError):
        check_search_gain(response(0.5, 0.8 * K, 2.5, 2.0), K)

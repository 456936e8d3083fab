"""Trim search on a model filter"""

import numpy as np
import pytest

import write_cases
from trim import TrimError, analyse, trim
from trim.response import SWEEP
from trim.search import MIN_BANDWIDTH_HZ, START_CODE_Q

FREQUENCY = SWEEP.frequencies()
TRIMMED_Q = 27


def pull(total):
    """Centre pull per Q code that moves the centre by total between the starting and the trimmed Q code."""
    return total / (TRIMMED_Q - START_CODE_Q)


class ModelFilter:
    """Centre and Q against code, with a bowed centre law and a centre pull from the Q code."""

    def __init__(self, crossing_code, slope=0.0052, bow=-2e-5, q_pull=0.0, k=write_cases.COUPLING,
                 critical_gain_db=2.5, glitch=None):
        self.crossing_code = crossing_code
        self.glitch = glitch
        self.slope, self.bow, self.q_pull = slope, bow, q_pull
        self.k, self.critical_gain_db = k, critical_gain_db
        self.calls = []

    def centre_hz(self, code_f, code_q):
        offset = code_f - self.crossing_code
        centre = 400e6 * (1 + self.slope * offset + self.bow * offset * offset) * (1 + self.q_pull * (code_q - START_CODE_Q))
        if self.glitch and code_f < self.glitch[0]:
            centre *= 1 - self.glitch[1]
        return centre

    def quality(self, code_q):
        return 1 / (1 / 12 - (1 / 12 - 1 / 40) * code_q / 31)

    def response(self, code_f, code_q):
        magnitude = write_cases.coupled_response(FREQUENCY, self.centre_hz(code_f, code_q), self.k * self.quality(code_q),
                                                 self.k, self.critical_gain_db)
        return analyse(FREQUENCY, magnitude)

    def __call__(self, code_f, code_q):
        self.calls.append((code_f, code_q))
        return self.response(code_f, code_q)


def meets_q_rule(response, dip_db=0.05):
    return response.dip_db <= dip_db and response.bandwidth_hz >= MIN_BANDWIDTH_HZ


def nearest_code(model, code_q):
    return min(range(64), key=lambda code: abs(model.response(code, code_q).centre_hz - 400e6))


def run(model, **options):
    result = trim(model, k_design=model.k, report=print, **options)
    print(f"code_f={result.code_f} code_q={result.code_q} fc={result.centre_hz / 1e6:.3f} MHz "
          f"in {result.measurements} measurements")
    return result


@pytest.mark.parametrize("crossing_code, nearer", [(37.25, 37), (37.75, 38), (20.3, 20), (50.6, 51)])
def test_nearer_centre_code(crossing_code, nearer):
    model = ModelFilter(crossing_code)
    result = run(model)
    assert all(code_q == START_CODE_Q for _, code_q in model.calls[:6])
    assert result.code_f == nearer == nearest_code(model, result.code_q)
    assert result.measurements == 12
    assert abs(result.centre_hz / 400e6 - 1) < 0.005


def test_unequal_slopes_both_sides():
    # bow the law so that the step three codes below the crossing is a quarter larger than three above
    for crossing_code, nearer in ((30.4, 30), (30.6, 31)):
        model = ModelFilter(crossing_code, slope=0.0052, bow=-1e-4)
        steps = [model.centre_hz(c + 1, START_CODE_Q) - model.centre_hz(c, START_CODE_Q) for c in (27, 33)]
        assert steps[0] > 1.2 * steps[1]
        result = run(model)
        assert result.code_f == nearer and result.measurements in (12, 13)


@pytest.mark.parametrize("total, direction", [(5e-3, -1), (-5e-3, 1)])
def test_recheck_moves_one_code(total, direction):
    model = ModelFilter(37.3, q_pull=pull(total))
    result = run(model)
    chosen_at_start = 37
    assert result.measurements == 13
    assert result.code_f == chosen_at_start + direction == nearest_code(model, result.code_q)
    assert model.calls[-1] == (result.code_f, result.code_q)


@pytest.mark.parametrize("total", [0.024, -0.024])
def test_recheck_follows_a_large_pull(total):
    # a pull of 2.4 % moves the centre by about 4 codes between the starting and the trimmed Q code
    model = ModelFilter(37.3, q_pull=pull(total))
    result = run(model)
    assert abs(result.code_f - 37) >= 3
    assert result.measurements == 13
    assert result.code_f == nearest_code(model, result.code_q)


def test_recheck_keeps_the_code_when_the_move_is_worse():
    # drop the centre by 1.2 % below code 37, so the step down from 37 is far larger than the slope
    # taken from codes 37 and 38
    model = ModelFilter(37.3, q_pull=pull(5e-3), glitch=(37, 0.012))
    result = run(model)
    assert model.calls[-1] == (36, result.code_q)
    assert result.code_f == 37 and result.measurements == 13
    assert result.centre_hz == model.response(37, result.code_q).centre_hz


def test_q_rule_takes_highest_code():
    model = ModelFilter(37.3)
    result = run(model)
    rule = [meets_q_rule(model.response(37, code_q)) for code_q in range(32)]
    highest = max(code for code in range(32) if rule[code])
    print(f"codes meeting the Q rule: 0 to {highest}")
    assert rule == [True] * (highest + 1) + [False] * (31 - highest)
    assert 0 < highest < 31
    assert result.code_q == highest
    assert all(code_f == 37 for code_f, _ in model.calls[6:11])


def test_bandwidth_bounds_the_q_code():
    # with k = 0.03 the critical bandwidth is 17.0 MHz, so the 17 MHz floor acts before the dip
    model = ModelFilter(37.3, k=0.030)
    result = run(model)
    assert result.response.bandwidth_hz >= MIN_BANDWIDTH_HZ
    assert not meets_q_rule(model.response(result.code_f, result.code_q + 1))
    assert model.response(result.code_f, result.code_q + 1).dip_db <= 0.05


def test_dip_option_raises_q():
    # a lower gain keeps the flatter-topped filter inside the final window
    assert run(ModelFilter(37.3, critical_gain_db=1.0), dip_db=0.5).code_q > run(ModelFilter(37.3)).code_q


def test_centre_out_of_range_takes_code_zero():
    result = run(ModelFilter(-3.0))
    assert result.code_f == 0
    assert result.measurements in (12, 13)


def test_final_window_refuses_a_hot_trim():
    # 3 dB at critical coupling passes the search, but a 0.5 dB dip lets the trim reach x = 1.4
    with pytest.raises(TrimError, match="trimmed peak gain") as refusal:
        run(ModelFilter(37.3, critical_gain_db=3.0), dip_db=0.5)
    print(refusal.value)


class Doubled:
    def __init__(self, model, measurement):
        self.model, self.measurement, self.count = model, measurement, 0

    def __call__(self, code_f, code_q):
        self.count += 1
        response = self.model.response(code_f, code_q)
        if self.count != self.measurement:
            return response
        magnitude = 2.0 * 10 ** (response.magnitude_db / 20)
        return analyse(response.frequency_hz, magnitude)


@pytest.mark.parametrize("measurement", [1, 2, 8, 12])
def test_doubled_response_stops_the_trim(measurement):
    with pytest.raises(TrimError, match=f"measurement {measurement} ") as refusal:
        trim(Doubled(ModelFilter(37.3), measurement), report=print)
    print(refusal.value)


class NearOscillation(ModelFilter):
    """Above Q code 27 one mode nears oscillation: a narrow peak 20 dB over the window."""

    def response(self, code_f, code_q):
        if code_q <= 27:
            return super().response(code_f, code_q)
        centre = self.centre_hz(code_f, code_q)
        detuning = FREQUENCY / centre - centre / FREQUENCY
        return analyse(FREQUENCY, 10 ** (25.0 / 20) / np.sqrt(1 + (200 * detuning) ** 2))


def test_over_coupled_search_response_fails_the_q_rule_without_stopping_the_trim():
    model = NearOscillation(37.3)
    result = run(model)
    visited = [code_q for _, code_q in model.calls[6:11]]
    print(f"Q codes visited: {visited}")
    assert any(code_q > 27 for code_q in visited)
    assert result.code_q <= 27


def test_doubled_response_under_critical_coupling_still_stops_the_search():
    class Doubled(NearOscillation):
        def response(self, code_f, code_q):
            response = super().response(code_f, code_q)
            if code_q > 27:
                return response
            return analyse(FREQUENCY, 2.0 * 10 ** (response.magnitude_db / 20))

    with pytest.raises(TrimError):
        run(Doubled(37.3))

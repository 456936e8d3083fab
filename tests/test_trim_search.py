"""Trim search on a model filter"""

import numpy as np
import pytest

import write_cases
from trim import GAIN_WINDOW_DB, GainError, analyse, meets_limits, trim
from trim.response import SWEEP
from trim.search import MIN_BANDWIDTH_HZ, RIPPLE_DB, START_CODE_Q, TARGET_HZ, search_q

FREQUENCY = SWEEP.frequencies()
TRIMMED_Q = 27
MIDDLE_DB = sum(GAIN_WINDOW_DB) / 2


def pull(total):
    """Centre pull per Q code that moves the centre by total between the starting and the trimmed Q code."""
    return total / (TRIMMED_Q - START_CODE_Q)


class ModelFilter:
    """Centre and Q against code, with a bowed centre law and a centre pull from the Q code."""

    def __init__(self, crossing_code, slope=0.0052, bow=-2e-5, q_pull=0.0, k=write_cases.COUPLING,
                 critical_gain_db=MIDDLE_DB, glitch=None):
        self.crossing_code = crossing_code
        self.glitch = glitch
        self.slope, self.bow, self.q_pull = slope, bow, q_pull
        self.k, self.critical_gain_db = k, critical_gain_db
        self.calls = []

    def centre_hz(self, code_f, code_q):
        offset = code_f - self.crossing_code
        centre = 400e6 * (1 + self.slope * offset + self.bow * offset * offset) * (1 + self.q_pull * (code_q - START_CODE_Q))
        if self.glitch and self.glitch[0] <= code_f <= self.glitch[1]:
            centre *= self.glitch[2]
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


def meets_q_rule(response, ripple_db=RIPPLE_DB):
    return response.ripple_db <= ripple_db and response.bandwidth_hz >= MIN_BANDWIDTH_HZ


def nearest_code(model, code_q):
    return min(range(64), key=lambda code: abs(model.response(code, code_q).centre_hz - 400e6))


def run(model, **options):
    result = trim(model, report=print, **options)
    print(f"code_f={result.code_f} code_q={result.code_q} fc={result.centre_hz / 1e6:.3f} MHz "
          f"in {result.measurements} measurements")

    # count every AC run, and never two at the same codes
    assert result.measurements == len(model.calls) == len(set(model.calls))
    return result


@pytest.mark.parametrize("crossing_code, nearer", [(37.25, 37), (37.75, 38), (20.3, 20), (50.6, 51)])
def test_nearer_centre_code(crossing_code, nearer):
    model = ModelFilter(crossing_code)
    result = run(model)
    assert all(code_q == START_CODE_Q for _, code_q in model.calls[:6])
    assert result.code_f == nearer == nearest_code(model, result.code_q)
    assert result.measurements == 11
    assert abs(result.centre_hz / 400e6 - 1) < 0.005


@pytest.mark.parametrize("bow", [-1e-4, 1e-4])
def test_unequal_slopes_both_sides(bow):
    # bow the law so that the step three codes to one side of the crossing is a fifth larger than on the other
    for crossing_code, nearer in ((30.4, 30), (30.6, 31)):
        model = ModelFilter(crossing_code, slope=0.0052, bow=bow)
        steps = [model.centre_hz(c + 1, START_CODE_Q) - model.centre_hz(c, START_CODE_Q) for c in (27, 33)]
        assert max(steps) > 1.2 * min(steps) and (steps[0] > steps[1]) == (bow < 0)
        result = run(model)
        assert result.code_f == nearer == nearest_code(model, result.code_q)
        assert result.measurements in (11, 12)


@pytest.mark.parametrize("total, direction", [(5e-3, -1), (-5e-3, 1)])
def test_recheck_moves_one_code(total, direction):
    model = ModelFilter(37.3, q_pull=pull(total))
    result = run(model)
    chosen_at_start = 37
    assert result.measurements == 12
    assert result.code_f == chosen_at_start + direction == nearest_code(model, result.code_q)
    assert model.calls[-1] == (result.code_f, result.code_q)


@pytest.mark.parametrize("total", [0.024, -0.024])
def test_recheck_follows_a_large_pull(total):
    # a pull of 2.4 % moves the centre by about 4 codes between the starting and the trimmed Q code
    model = ModelFilter(37.3, q_pull=pull(total))
    result = run(model)
    assert abs(result.code_f - 37) >= 3
    assert result.measurements == 12
    assert result.code_f == nearest_code(model, result.code_q)


@pytest.mark.parametrize("crossing_code, total, glitch, kept_code, worse_code", [
    (37.3, 5e-3, (0, 36, 1 - 0.012), 37, 36),
    (37.7, -5e-3, (39, 39, 1 + 0.012), 38, 39),
])
def test_recheck_keeps_the_code_when_the_move_is_worse(crossing_code, total, glitch, kept_code, worse_code):
    # Shift the centre by 1.2 % at the code the re-check moves to, which is not one of the two
    # that set the slope, so the step there is far larger than the slope predicts.
    model = ModelFilter(crossing_code, q_pull=pull(total), glitch=glitch)
    result = run(model)
    assert model.calls[-1] == (worse_code, result.code_q)
    assert result.code_f == kept_code and result.measurements == 12
    assert result.centre_hz == model.response(kept_code, result.code_q).centre_hz


@pytest.mark.parametrize("k, trials", [(write_cases.COUPLING, [16, 24, 28, 26, 27]), (0.034, [16, 24, 28, 30, 29])])
@pytest.mark.parametrize("total, moves", [(0.0, False), (5e-3, True)])
def test_recheck_reuses_the_q_measurement(k, trials, total, moves):
    # The final Q code is the last Q trial that passed, either the last trial itself (k = 0.035)
    # or an earlier one (k = 0.034). Either way the re-check takes that measurement.
    model = ModelFilter(37.3, q_pull=pull(total), k=k)
    lines = []
    result = trim(model, report=lambda line: (lines.append(line), print(line)))
    code_q = result.code_q
    assert [trial for _, trial in model.calls[6:11]] == trials
    reused = 7 + trials.index(code_q)
    assert lines[11] == f"reuse of measurement {reused}: code_f=37 code_q={code_q}"
    assert model.calls[6 + trials.index(code_q)] == (37, code_q)
    assert len(model.calls) == len(set(model.calls)) == result.measurements
    if moves:
        assert result.measurements == 12 and model.calls[-1] == (result.code_f, code_q) != (37, code_q)
    else:
        assert result.measurements == 11 and result.code_f == 37
        assert result.response.centre_hz == model.response(37, code_q).centre_hz


@pytest.mark.parametrize("total, count", [(0.0, 12), (5e-3, 13)])
def test_recheck_measures_q_code_zero(total, count):
    # k = 0.1 over-couples the pair at every Q code (x = 1.2 at code 0), so every Q trial fails
    model = ModelFilter(37.3, q_pull=pull(total), k=0.1)
    result = run(model)
    assert result.code_q == 0 and model.calls[11] == (model.calls[6][0], 0)
    assert result.measurements == count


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
    assert model.response(result.code_f, result.code_q + 1).ripple_db <= RIPPLE_DB


class TiltedFilter(ModelFilter):
    """Resonator B 0.8 % above A with 1.4 times its loss, with the middle of the gain window at Q code 31."""

    def response(self, code_f, code_q):
        centre = self.centre_hz(code_f, code_q)
        x = self.k * self.quality(code_q)
        top = write_cases.pair_response(FREQUENCY, centre, 0.008, x=self.k * self.quality(31)).max()
        magnitude = 10 ** (MIDDLE_DB / 20) / top * write_cases.pair_response(FREQUENCY, centre, 0.008, x=x)
        return analyse(FREQUENCY, magnitude)


def fall_to_centre(response):
    return response.peak_db - np.interp(response.centre_hz, response.frequency_hz, response.magnitude_db)


def test_tilted_pair_reaches_the_top_q_code():
    # From Q code 28 up the tilt puts the geometric centre more than 0.05 dB under the peak, so a
    # dip read at the centre would stop the search there. The pair has one maximum up to code 31.
    model = TiltedFilter(37.3)
    result = run(model)
    print(f"code 28: {fall_to_centre(model.response(37, 28)):.3f} dB from peak to centre; trimmed: "
          f"{fall_to_centre(result.response):.3f} dB, ripple {result.response.ripple_db:.3f} dB")
    assert fall_to_centre(model.response(37, 28)) > RIPPLE_DB
    assert result.code_q == 31 and result.response.ripple_db == 0.0
    assert abs(result.centre_hz / 400e6 - 1) < 0.005


def test_ripple_option_raises_q():
    model = ModelFilter(37.3)
    codes = {ripple_db: search_q(model, 37, ripple_db) for ripple_db in (RIPPLE_DB, 0.5)}
    print(f"highest Q code by largest ripple: {codes}")
    assert codes[0.5] > codes[RIPPLE_DB]


def test_centre_out_of_range_takes_code_zero():
    result = run(ModelFilter(-3.0))
    assert result.code_f == 0
    assert result.measurements in (11, 12)


def test_final_window_refers_an_over_coupled_trim():
    # 2 dB under the top of the window at critical coupling, but a ripple of 0.5 dB lets the trim
    # reach x = 1.4, whose peak lies 0.9 dB over it
    top_db = GAIN_WINDOW_DB[1]
    result = run(ModelFilter(37.3, critical_gain_db=top_db - 2.0), ripple_db=0.5)
    print(f"peak {result.gain_db:.2f} dB, r={result.r:.3f}, referred {result.referred_gain_db:.2f} dB")
    assert result.gain_db > top_db + 0.5 and result.r < 0.8
    assert result.referred_gain_db == pytest.approx(top_db - 2.0, abs=0.3)


def test_final_window_refuses_a_hot_trim():
    # 0.5 dB over the top of the window at critical coupling, trimmed over-coupled as above
    lines = []
    with pytest.raises(GainError, match="referred gain") as refusal:
        trim(ModelFilter(37.3, critical_gain_db=GAIN_WINDOW_DB[1] + 0.5), ripple_db=0.5,
             report=lambda line: (lines.append(line), print(line)))
    print(refusal.value)
    assert lines[-1].startswith("pair fit: ") and "referred gain=" in lines[-1]


class Scaled:
    """Scale the responses at some codes, or at one measurement."""

    def __init__(self, model, scale, codes=None, measurement=None):
        self.model, self.scale, self.codes, self.measurement = model, scale, codes, measurement
        self.count = 0

    def __call__(self, code_f, code_q):
        self.count += 1
        response = self.model.response(code_f, code_q)
        if (code_f, code_q) != self.codes and self.count != self.measurement:
            return response
        return analyse(response.frequency_hz, self.scale * 10 ** (response.magnitude_db / 20))


@pytest.mark.parametrize("scale", [2.0, 0.5])
@pytest.mark.parametrize("total", [0.0, 5e-3])
def test_scaled_trimmed_response_refused(scale, total):
    healthy = run(ModelFilter(37.3, q_pull=pull(total)))
    codes = (healthy.code_f, healthy.code_q)
    with pytest.raises(GainError, match="referred gain") as refusal:
        trim(Scaled(ModelFilter(37.3, q_pull=pull(total)), scale, codes=codes), report=print)
    print(f"codes {codes}, gain {healthy.gain_db:.2f} dB: {refusal.value}")


@pytest.mark.parametrize("measurement", [1, 2, 8])
def test_scaled_search_response_judged_no_gain(measurement):
    # the centre and the Q rule do not depend on scale, so the trim ends as it would unscaled
    healthy = run(ModelFilter(37.3))
    scaled = Scaled(ModelFilter(37.3), 2.0, measurement=measurement)
    result = trim(scaled, report=print)
    assert (result.code_f, result.code_q, result.measurements) == (healthy.code_f, healthy.code_q,
                                                                   healthy.measurements)
    assert result.gain_db == pytest.approx(healthy.gain_db)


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


def test_doubled_response_under_critical_coupling_still_stops_the_trim():
    class Doubled(NearOscillation):
        def response(self, code_f, code_q):
            response = super().response(code_f, code_q)
            if code_q > 27:
                return response
            return analyse(FREQUENCY, 2.0 * 10 ** (response.magnitude_db / 20))

    with pytest.raises(GainError, match="referred gain") as refusal:
        run(Doubled(37.3))
    print(refusal.value)


STEP_ACCURACY_PCT = 0.002


def exact_centre_hz(model, code_f):
    """Geometric mean of the exact -3 dB crossings at the starting Q code."""
    return write_cases.expected(model.centre_hz(code_f, START_CODE_Q), model.k * model.quality(START_CODE_Q),
                                model.k)["centre_hz"]


def visited_steps(model):
    """Exact centre step per code between neighbouring codes of the centre search, in percent of 400 MHz."""
    codes = sorted(code_f for code_f, _ in model.calls[:6])
    return {(low, high): 100 * (exact_centre_hz(model, high) - exact_centre_hz(model, low)) / (high - low) / TARGET_HZ
            for low, high in zip(codes, codes[1:])}


def test_largest_step_of_a_straight_law():
    model = ModelFilter(37.3, bow=0.0, q_pull=pull(5e-3))
    result = run(model)
    want = max(visited_steps(model).values())
    print(f"largest step {result.step_max_pct:.4f} % per code, exact {want:.4f} %, law {100 * model.slope:.4f} %")
    assert result.step_max_pct == pytest.approx(want, abs=STEP_ACCURACY_PCT)
    assert result.step_max_pct == pytest.approx(100 * model.slope, rel=1e-3)


@pytest.mark.parametrize("crossing_code", [5.3, 37.3, 58.6])
def test_largest_step_of_a_bowed_law(crossing_code):
    # the steps shrink along the code, so the largest one lies at the lowest codes visited
    model = ModelFilter(crossing_code, bow=-2e-5)
    result = run(model)
    steps = visited_steps(model)
    lowest = min(steps)
    print(f"crossing {crossing_code}: steps {', '.join(f'{low}-{high}: {step:.4f}' for (low, high), step in steps.items())}; "
          f"largest {result.step_max_pct:.4f} %")
    assert steps[lowest] == max(steps.values())
    assert result.step_max_pct == pytest.approx(steps[lowest], abs=STEP_ACCURACY_PCT)


def test_largest_step_finds_a_jump():
    # codes 0 to 36 sit 1.2 % low, so the step from 36 to 37 is about 1.7 % instead of 0.52 %
    model = ModelFilter(37.3, bow=0.0, glitch=(0, 36, 1 - 0.012))
    result = run(model)
    want = visited_steps(model)[36, 37]
    print(f"largest step {result.step_max_pct:.4f} %, exact step 36 to 37 {want:.4f} %")
    assert result.step_max_pct == pytest.approx(want, abs=STEP_ACCURACY_PCT)


class UnderCoupled(ModelFilter):
    """A pair that stays under-coupled at Q code 31, at r31 = 1 / (k Q) there."""

    def __init__(self, crossing_code, r31, **options):
        super().__init__(crossing_code, **options)
        self.r31 = r31

    def quality(self, code_q):
        top = 1 / (self.k * self.r31)
        return 1 / (1 / 12 - (1 / 12 - 1 / top) * code_q / 31)


def held_out_plants(count=40, seed=7):
    """Under-coupled plants over k, r at Q code 31, crossing code, pull and gain at critical coupling."""
    rng = np.random.default_rng(seed)
    return [UnderCoupled(rng.uniform(6, 58), rng.uniform(1.05, 1.8), k=rng.uniform(0.031, 0.036),
                         q_pull=pull(rng.uniform(-5e-3, 5e-3)),
                         critical_gain_db=rng.uniform(GAIN_WINDOW_DB[0] + 0.5, GAIN_WINDOW_DB[1] - 0.5))
            for _ in range(count)]


class ScaledAll:
    """Every response of a plant times a factor."""

    def __init__(self, model, scale):
        self.model, self.scale = model, scale

    def __call__(self, code_f, code_q):
        response = self.model.response(code_f, code_q)
        return analyse(response.frequency_hz, self.scale * 10 ** (response.magnitude_db / 20))


def test_held_out_under_coupled_plants():
    plants = held_out_plants()
    accepted, refused, peak_outside, scaled_peak_inside, errors = 0, {2.0: 0, 0.5: 0}, 0, 0, []
    for plant in plants:
        result = trim(plant, report=lambda line: None)
        assert result.code_q == 31 and result.r > 1.0 and meets_limits(result), \
            f"r31={plant.r31:.2f} k={plant.k:.4f}: code_q={result.code_q} r={result.r:.3f} bw={result.bandwidth_hz / 1e6:.2f} MHz"
        errors.append(result.referred_gain_db - plant.critical_gain_db)
        accepted += 1
        peak_outside += not GAIN_WINDOW_DB[0] <= result.gain_db <= GAIN_WINDOW_DB[1]

        # the same plant scaled by 2 either way
        for scale in refused:
            with pytest.raises(GainError, match="referred gain"):
                trim(ScaledAll(plant, scale), report=lambda line: None)
            refused[scale] += 1
            scaled_peak_inside += GAIN_WINDOW_DB[0] <= result.gain_db + 20 * np.log10(scale) <= GAIN_WINDOW_DB[1]
    print(f"{accepted} of {len(plants)} under-coupled plants accepted at Q code 31 "
          f"({peak_outside} with their peak outside the window), referred gain error "
          f"{min(errors):+.3f} to {max(errors):+.3f} dB; refused scaled by 2: {refused[2.0]}, by 1/2: {refused[0.5]} "
          f"({scaled_peak_inside} with their peak inside the window)")
    assert max(map(abs, errors)) < 0.3

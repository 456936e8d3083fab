"""Trim response reader and extraction"""

import math

import numpy as np
import pytest

import write_cases
from trim import ResponseError, analyse, load, meets_q_rule
from trim.response import HALF_POWER_DB, RIPPLE_FLOOR_DB, SWEEP, TILT_EDGE_SHARE
from trim.search import RIPPLE_DB

CASES = write_cases.FOLDER
FREQUENCY = SWEEP.frequencies()
ACCURACY = 5e-4


def relative_error(got, want):
    return abs(got / want - 1.0)


def check_band(name, got, centre_hz, low_hz, high_hz):
    errors = [relative_error(got.centre_hz, centre_hz), relative_error(got.low_hz, low_hz),
              relative_error(got.high_hz, high_hz)]
    print(f"{name}: fc {got.centre_hz / 1e6:.4f} MHz (exact {centre_hz / 1e6:.4f}), "
          f"bw {got.bandwidth_hz / 1e6:.4f} MHz (exact {(high_hz - low_hz) / 1e6:.4f}), "
          f"worst error {max(errors) * 100:.4f} %")
    assert max(errors) < ACCURACY


@pytest.mark.parametrize("name", sorted(write_cases.KNOWN))
def test_known_answer(name):
    parameters = write_cases.KNOWN[name]
    want = write_cases.expected(**parameters)
    got = load(CASES / f"{name}.txt")

    # the closed form puts the crossings symmetric about the resonator frequency
    middle = parameters["centre_hz"]
    check_band(name, got, want["centre_hz"], middle - want["bandwidth_hz"] / 2, middle + want["bandwidth_hz"] / 2)
    assert got.bandwidth_hz == pytest.approx(want["bandwidth_hz"], rel=5e-3)
    assert got.peak_db == pytest.approx(want["peak_db"], abs=0.02)
    assert got.ripple_db == 0.0


@pytest.mark.parametrize("x", [0.5, 0.8, 1.0])
def test_grid_accuracy_over_one_step(x):
    # move the resonator through one grid step, where the crossings land anywhere between samples
    worst = 0.0
    for offset in np.linspace(0.0, 1.0, 11) * SWEEP.step_hz:
        centre = 400e6 + offset
        want = write_cases.expected(centre, x)
        got = analyse(FREQUENCY, write_cases.coupled_response(FREQUENCY, centre, x))
        errors = [relative_error(got.centre_hz, want["centre_hz"]),
                  relative_error(got.low_hz, centre - want["bandwidth_hz"] / 2),
                  relative_error(got.high_hz, centre + want["bandwidth_hz"] / 2)]
        worst = max(worst, *errors)
    print(f"x={x}: worst centre or crossing error {worst * 100:.4f} % on the {SWEEP.step_hz / 1e6:g} MHz grid")
    assert worst < ACCURACY


@pytest.mark.parametrize("name", sorted(write_cases.TILTED))
def test_tilted_pair_accepted(name):
    want = write_cases.tilted_expected(**write_cases.TILTED[name])
    got = load(CASES / f"{name}.txt")
    check_band(name, got, want["centre_hz"], want["low_hz"], want["high_hz"])
    assert got.bandwidth_hz == pytest.approx(want["bandwidth_hz"], rel=5e-3)
    assert got.peak_db == pytest.approx(want["peak_db"], abs=0.02)

    # one maximum, so no ripple, although the top falls off across the band
    level_at_centre = np.interp(got.centre_hz, got.frequency_hz, got.magnitude_db)
    print(f"{name}: peak at {want['peak_hz'] / 1e6:.2f} MHz, {got.peak_db - level_at_centre:.3f} dB over the centre, "
          f"ripple {got.ripple_db:.3f} dB")
    assert got.peak_db - level_at_centre > 2 * RIPPLE_DB
    assert got.ripple_db == 0.0
    assert meets_q_rule(got)


@pytest.mark.parametrize("x", [0.5, 0.8, 1.0, 1.3])
def test_symmetric_pair_reads_no_tilt(x):
    # move the resonator through one grid step, so that the edges land anywhere between samples
    worst = 0.0
    for offset in np.linspace(0.0, 1.0, 11) * SWEEP.step_hz:
        got = analyse(FREQUENCY, write_cases.coupled_response(FREQUENCY, 400e6 + offset, x))
        worst = max(worst, abs(got.tilt_db))
    print(f"x={x}: largest tilt {worst:.4f} dB on the {SWEEP.step_hz / 1e6:g} MHz grid")
    assert worst < 0.02


def test_tilt_of_tilted_pairs():
    tilts = {}
    for name, parameters in sorted(write_cases.TILTED.items()):
        got = load(CASES / f"{name}.txt")

        # the exact levels at the same edges
        middle = 0.5 * (got.low_hz + got.high_hz)
        offset = TILT_EDGE_SHARE * got.bandwidth_hz
        lower, upper = write_cases.tilted_response(np.array([middle - offset, middle + offset]), **parameters)
        want = 20.0 * math.log10(upper / lower)
        print(f"{name}: tilt {got.tilt_db:.4f} dB, exact {want:.4f} dB")
        assert got.tilt_db == pytest.approx(want, abs=0.02)
        tilts[name] = got.tilt_db
    assert tilts["tilted_b_high"] * tilts["tilted_b_low"] < 0.0


def test_tilt_edges_of_a_flat_pair_lie_1_db_down():
    got = analyse(FREQUENCY, write_cases.coupled_response(FREQUENCY, 400e6, 1.0))
    middle = 0.5 * (got.low_hz + got.high_hz)
    offset = TILT_EDGE_SHARE * got.bandwidth_hz
    levels = np.interp([middle - offset, middle + offset], got.frequency_hz, got.magnitude_db) - got.peak_db
    print(f"edges {levels[0]:.3f} and {levels[1]:.3f} dB under the peak")
    assert levels == pytest.approx([-1.0, -1.0], abs=0.02)


def test_ripple_of_a_double_hump():
    x = 1.4
    got = analyse(FREQUENCY, write_cases.coupled_response(FREQUENCY, 400e6, x))
    want = 20 * math.log10((1 + x * x) / (2 * x))
    print(f"ripple {got.ripple_db:.4f} dB, model {want:.4f} dB")
    assert got.ripple_db == pytest.approx(want, abs=0.005)
    assert got.centre_hz == pytest.approx(400e6, rel=ACCURACY)


@pytest.mark.parametrize("detuning", [0.004, -0.004])
def test_ripple_takes_the_lower_hump(detuning):
    # B detuned either way with 1.4 times A's loss puts the higher hump on either side
    frequency = np.linspace(300e6, 500e6, 400001)
    fine = 20 * np.log10(write_cases.pair_response(frequency, 400e6, detuning, x=1.5))
    valley = int(np.argmin(np.where(np.abs(frequency - 400e6) < 3e6, fine, np.inf)))
    humps = fine[:valley].max(), fine[valley:].max()
    want = min(humps) - fine[valley]
    got = analyse(FREQUENCY, write_cases.pair_response(FREQUENCY, 400e6, detuning, x=1.5))
    print(f"detuning {detuning:+}: ripple {got.ripple_db:.4f} dB, fine grid {want:.4f} dB, "
          f"humps {humps[0] - fine[valley]:.3f} and {humps[1] - fine[valley]:.3f} dB over the valley")
    assert (humps[0] > humps[1] + 0.1) == (detuning > 0)
    assert (humps[1] > humps[0] + 0.1) == (detuning < 0)
    assert got.ripple_db == pytest.approx(want, abs=0.005)


def test_ripple_near_the_rule():
    # a dip of 0.04 dB passes and one of 0.06 dB fails, wherever the grid falls
    for x, passes in ((1.1, True), (1.125, False)):
        for offset in np.linspace(0.0, 1.0, 5) * SWEEP.step_hz:
            got = analyse(FREQUENCY, write_cases.coupled_response(FREQUENCY, 400e6 + offset, x))
            assert (got.ripple_db <= RIPPLE_DB) == passes, f"x={x}: ripple {got.ripple_db:.4f} dB"
        print(f"x={x}: ripple {got.ripple_db:.4f} dB, passes {passes}")


def test_grid_noise_makes_no_ripple():
    # add rounding noise of 1e-4 dB on a flat-topped response
    clean = write_cases.coupled_response(FREQUENCY, 400e6, 1.0)
    noise = 10 ** (np.random.default_rng(1).uniform(-1e-4, 1e-4, FREQUENCY.size) / 20)
    got = analyse(FREQUENCY, clean * noise)
    print(f"ripple with noise {got.ripple_db} dB, floor {RIPPLE_FLOOR_DB} dB")
    assert got.ripple_db == 0.0


def test_second_hump_beyond_a_deep_dip_counts():
    # a dip of more than 3 dB splits the band, and the ripple still holds it
    got = analyse(FREQUENCY, write_cases.coupled_response(FREQUENCY, 400e6, 3.0))
    print(f"x=3: bw {got.bandwidth_hz / 1e6:.2f} MHz, ripple {got.ripple_db:.2f} dB")
    assert got.ripple_db > HALF_POWER_DB
    assert not meets_q_rule(got)


def test_crossings_sit_at_half_power():
    got = load(CASES / "bandpass_403.txt")
    for edge in (got.low_hz, got.high_hz):
        level = np.interp(edge, got.frequency_hz, got.magnitude_db)
        assert level == pytest.approx(got.peak_db - HALF_POWER_DB, abs=0.01)


REFUSED = {
    "flipped.txt": "starts at 800",
    "truncated_before_upper_crossing.txt": "points",
    "truncated_after_crossings.txt": "points",
    "frequency_doubled.txt": "starts at 400",
    "frequency_halved.txt": "starts at 100",
    "nan_point.txt": "not a finite",
    "infinite_point.txt": "not a finite",
    "missing_row.txt": "600 points",
    "short_row.txt": "expected 2 columns",
    "garbled.txt": "not a number",
    "shallow_skirts.txt": "below the peak",
    "no_such_file.txt": "does not exist",
}


@pytest.mark.parametrize("name", sorted(REFUSED))
def test_refused(name):
    with pytest.raises(ResponseError, match=REFUSED[name]) as refusal:
        load(CASES / name)
    print(f"{name}: {refusal.value}")


def test_empty_file_refused(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("\n* no rows\n")
    with pytest.raises(ResponseError, match="no data"):
        load(path)


@pytest.mark.parametrize("end, index", [("low", 0), ("high", -1)])
def test_each_end_must_lie_20_db_down(end, index):
    # raise one end only, so that the other passes
    magnitude = write_cases.coupled_response(FREQUENCY, 403e6, 0.8)
    ramp = np.linspace(1.0, 0.0, FREQUENCY.size) if end == "low" else np.linspace(0.0, 1.0, FREQUENCY.size)
    raised = magnitude + ramp * magnitude.max() * 10 ** (-15 / 20)
    with pytest.raises(ResponseError, match=f"{end} end of the sweep") as refusal:
        analyse(FREQUENCY, raised)
    print(refusal.value)
    assert 20 * np.log10(raised.max() / raised[-1 - index]) > 20


@pytest.mark.parametrize("ratio", [0.85, 1.18])
def test_ends_of_the_centre_range_accepted(ratio):
    # a wide pair at either end of the centre range still lies 20 dB down at both sweep ends
    got = analyse(FREQUENCY, write_cases.coupled_response(FREQUENCY, ratio * 400e6, 0.5))
    print(f"at {ratio * 400:.0f} MHz, x=0.5: {got.peak_db - got.magnitude_db[0]:.1f} dB down at 200 MHz, "
          f"{got.peak_db - got.magnitude_db[-1]:.1f} dB down at 800 MHz")


def test_truncated_sweep_holds_both_crossings():
    # the cut at 450 MHz keeps both crossings, so only the sweep check can refuse it
    frequency, magnitude = np.loadtxt(CASES / "truncated_after_crossings.txt", unpack=True, comments="*")
    level = 20 * np.log10(magnitude)
    above = frequency[level >= level.max() - HALF_POWER_DB]
    assert above[0] > frequency[0] and above[-1] < frequency[-1]


def test_cases_match_their_writer():
    texts = write_cases.cases()
    on_disk = sorted(path.name for path in CASES.iterdir() if path.is_file() and path.name != "write_cases.py")
    assert on_disk == sorted(texts)
    for name, text in texts.items():
        committed = (CASES / name).read_text().splitlines()
        written = text.splitlines()
        assert write_cases.STATEMENT.strip() in committed[:2], f"{name} does not say what wrote it"
        assert len(committed) == len(written), f"{name} differs from what write_cases.py writes"
        for old, new in zip(committed, written):
            if old != new:
                # allow a last-digit change from another NumPy build
                assert np.allclose(np.array(old.split(), dtype=float), np.array(new.split(), dtype=float),
                                   rtol=1e-7, atol=0), f"{name} differs from what write_cases.py writes"

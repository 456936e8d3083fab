"""Trim response reader and extraction"""

import math

import numpy as np
import pytest

import write_cases
from trim import GainError, ResponseError, analyse, check_final_gain, check_search_gain, load
from trim.response import HALF_POWER_DB, SWEEP

CASES = write_cases.FOLDER


@pytest.mark.parametrize("name", sorted(write_cases.KNOWN))
def test_known_answer(name):
    parameters = write_cases.KNOWN[name]
    want = write_cases.expected(**parameters)
    got = load(CASES / f"{name}.txt")
    print(f"{name}: fc {got.centre_hz / 1e6:.4f} MHz (model {want['centre_hz'] / 1e6:.4f}), "
          f"bw {got.bandwidth_hz / 1e6:.4f} MHz (model {want['bandwidth_hz'] / 1e6:.4f})")

    # hold the grid error (under 1 kHz and 5 kHz) well inside the tolerance
    assert got.centre_hz == pytest.approx(want["centre_hz"], abs=5e3)
    assert got.bandwidth_hz == pytest.approx(want["bandwidth_hz"], abs=10e3)
    assert got.low_hz == pytest.approx(want["centre_hz"] - want["bandwidth_hz"] / 2, abs=200e3)
    assert got.high_hz == pytest.approx(want["centre_hz"] + want["bandwidth_hz"] / 2, abs=200e3)
    assert got.peak_db == pytest.approx(want["peak_db"], abs=0.005)
    assert 0.0 <= got.dip_db < 0.005


def test_dip_of_a_double_hump():
    frequency = SWEEP.frequencies()
    x = 1.4
    got = analyse(frequency, write_cases.coupled_response(frequency, 400e6, x))
    want = 20 * math.log10((1 + x * x) / (2 * x))
    print(f"dip {got.dip_db:.4f} dB, model {want:.4f} dB")
    assert got.dip_db == pytest.approx(want, abs=0.005)
    assert got.centre_hz == pytest.approx(400e6, abs=200e3)


def test_crossings_sit_at_half_power():
    got = load(CASES / "bandpass_403.txt")
    for edge in (got.low_hz, got.high_hz):
        level = np.interp(edge, got.frequency_hz, got.magnitude_db)
        assert level == pytest.approx(got.peak_db - HALF_POWER_DB, abs=0.01)


REFUSED = {
    "flipped.txt": "starts at 600",
    "truncated_before_upper_crossing.txt": "points",
    "truncated_after_crossings.txt": "points",
    "frequency_doubled.txt": "starts at 500",
    "frequency_halved.txt": "starts at 125",
    "nan_point.txt": "not a finite",
    "infinite_point.txt": "not a finite",
    "missing_row.txt": "700 points",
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
    path.write_text("\n")
    with pytest.raises(ResponseError, match="no data"):
        load(path)


def test_truncated_sweep_holds_both_crossings():
    # the cut at 450 MHz keeps both crossings, so only the sweep check can refuse it
    frequency, magnitude = np.loadtxt(CASES / "truncated_after_crossings.txt", unpack=True)
    level = 20 * np.log10(magnitude)
    above = frequency[level >= level.max() - HALF_POWER_DB]
    assert above[0] > frequency[0] and above[-1] < frequency[-1]


def test_magnitude_doubled_refused_at_the_end():
    healthy = load(CASES / "bandpass_403.txt")
    doubled = load(CASES / "magnitude_doubled.txt")
    assert doubled.peak_db - healthy.peak_db == pytest.approx(20 * math.log10(2), abs=1e-6)
    check_final_gain(healthy)
    with pytest.raises(GainError, match="trimmed peak gain"):
        check_final_gain(doubled)


@pytest.mark.xfail(strict=True, reason="this low-Q case lies at x near 0.5, where the search window is widened for the "
                                       "macro's departure from the model and passes a doubled response; the final "
                                       "window refuses it, and a doubled response near critical coupling is refused")
def test_magnitude_doubled_refused_during_the_search():
    healthy = load(CASES / "low_q.txt")
    doubled = load(CASES / "low_q_doubled.txt")
    print(f"low Q code: peak {healthy.peak_db:.2f} dB, doubled {doubled.peak_db:.2f} dB")

    # a fixed window would refuse the healthy response, the referred one passes it
    with pytest.raises(GainError):
        check_final_gain(healthy)
    check_search_gain(healthy, write_cases.COUPLING)
    with pytest.raises(GainError, match="referred to critical coupling"):
        check_search_gain(doubled, write_cases.COUPLING)


def test_cases_match_their_writer():
    texts = write_cases.cases()
    on_disk = sorted(path.name for path in CASES.iterdir() if path.is_file() and path.name != "write_cases.py")
    assert on_disk == sorted(texts)
    for name, text in texts.items():
        committed = (CASES / name).read_text().splitlines()
        written = text.splitlines()
        assert len(committed) == len(written), f"{name} differs from what write_cases.py writes"
        for old, new in zip(committed, written):
            if old != new:
                # allow a last-digit change from another NumPy build
                assert np.allclose(np.array(old.split(), dtype=float), np.array(new.split(), dtype=float),
                                   rtol=1e-7, atol=0), f"{name} differs from what write_cases.py writes"

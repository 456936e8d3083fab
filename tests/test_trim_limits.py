"""Trim limits and the benches that start from a trim"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from trim import Coupling, GainError, LimitError, Response, TrimResult, check_limits, meets_limits
from trim.response import SWEEP

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ["dr", "power", "drift"]

MISSES = {
    "centre high": (406.1, 20.0, "centre 406.10 MHz"),
    "centre low": (393.9, 20.0, "centre 393.90 MHz"),
    "centre far high": (458.0, 20.0, "centre 458.00 MHz"),
    "too wide": (400.0, 24.1, "bandwidth 24.10 MHz"),
    "too narrow": (400.0, 15.9, "bandwidth 15.90 MHz"),
}


def trimmed(centre_mhz, bandwidth_mhz):
    """A finished trim with this centre and bandwidth."""
    centre_hz, bandwidth_hz = centre_mhz * 1e6, bandwidth_mhz * 1e6
    response = Response(centre_hz=centre_hz, bandwidth_hz=bandwidth_hz, low_hz=centre_hz - bandwidth_hz / 2,
                        high_hz=centre_hz + bandwidth_hz / 2, peak_db=1.5, ripple_db=0.0,
                        frequency_hz=SWEEP.frequencies(), magnitude_db=np.zeros(SWEEP.points))
    return TrimResult(code_f=28, code_q=25, response=response, measurements=12,
                      coupling=Coupling(r=1.0, peak_db=1.5, referred_gain_db=1.5), step_max_pct=0.5)


@pytest.mark.parametrize("centre_mhz, bandwidth_mhz", [(400.77, 19.8), (405.99, 20.0), (394.01, 20.0),
                                                       (400.0, 16.0), (400.0, 24.0)])
def test_trim_within_the_limits_passes(centre_mhz, bandwidth_mhz):
    print(f"{centre_mhz} MHz, {bandwidth_mhz} MHz wide")
    result = trimmed(centre_mhz, bandwidth_mhz)
    check_limits(result)
    assert meets_limits(result)


@pytest.mark.parametrize("case", MISSES)
def test_trim_off_its_limits_refused(case):
    centre_mhz, bandwidth_mhz, message = MISSES[case]
    result = trimmed(centre_mhz, bandwidth_mhz)
    with pytest.raises(LimitError, match=message) as refusal:
        check_limits(result)
    print(refusal.value)
    assert not meets_limits(result)
    assert "\n" not in str(refusal.value)


def test_both_limits_missed_named_together():
    with pytest.raises(LimitError, match="centre 420.00 MHz.*bandwidth 30.00 MHz") as refusal:
        check_limits(trimmed(420.0, 30.0))
    print(refusal.value)


def test_centre_not_a_number_refused():
    with pytest.raises(LimitError, match="centre nan MHz"):
        check_limits(trimmed(float("nan"), 20.0))


class TrimOnly:
    """A session that gives one trim and fails any test that goes on to simulate after it."""

    def __init__(self, outcome):
        self.outcome = outcome
        self.vdd = 1.2

    def set_temperature(self, celsius):
        pass

    def set_supply(self, vdd):
        pass

    def trim(self, **options):
        if isinstance(self.outcome, Exception):
            raise self.outcome
        return self.outcome

    def __getattr__(self, name):
        raise AssertionError(f"the bench went on to use session.{name}")


def load_bench(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_bench(name, outcome, monkeypatch):
    bench = load_bench(name)
    monkeypatch.setattr(bench, "open_session", lambda: TrimOnly(outcome))
    return bench.main()


@pytest.mark.parametrize("case", MISSES)
@pytest.mark.parametrize("name", BENCHES)
def test_bench_stops_on_a_missed_trim(name, case, monkeypatch, capsys):
    centre_mhz, bandwidth_mhz, message = MISSES[case]
    assert run_bench(name, trimmed(centre_mhz, bandwidth_mhz), monkeypatch) == 1
    output = capsys.readouterr()
    lines = output.err.splitlines()
    print(output.err, end="")
    assert len(lines) == 1 and lines[0].startswith(f"{name} failed: ") and message in lines[0]
    assert " = " not in output.out


@pytest.mark.parametrize("name", BENCHES)
def test_bench_stops_on_a_refused_trim(name, monkeypatch, capsys):
    refusal = GainError("trimmed referred gain -4.20 dB (peak -6.90 dB, r=1.500) is outside -1 to 4.5 dB")
    assert run_bench(name, refusal, monkeypatch) == 1
    output = capsys.readouterr()
    print(output.err, end="")
    assert output.err.splitlines() == [f"{name} failed: {refusal}"]


@pytest.mark.parametrize("name", BENCHES)
def test_bench_goes_on_after_a_trim_within_the_limits(name, monkeypatch):
    with pytest.raises(AssertionError, match="the bench went on to use session") as stop:
        run_bench(name, trimmed(400.77, 19.8), monkeypatch)
    print(stop.value)

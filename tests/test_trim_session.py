"""Trim session on libngspice"""

import os
import subprocess
import sys

import numpy as np
import pytest

import write_cases
from trim import GAIN_WINDOW_DB, Session, SimulatorError
from trim.ngspice import engine
from trim.response import SWEEP

CASES = write_cases.FOLDER
ROOT = CASES.parent.parent
HEADER = CASES / "driver_header.spice"
NETLIST = CASES / "driver_netlist.spice"
FIXTURE = CASES / "driver_fixture.sp"
PAIR_FIXTURE = CASES / "driver_pair.sp"


@pytest.fixture
def session(tmp_path):
    return Session(HEADER, NETLIST, FIXTURE, tmp_path, vdd=1.2)


def test_measure_known_tank(session):
    want = write_cases.tank_expected()
    got = session.measure()
    print(f"tank: {got.summary()}")
    assert got.centre_hz == pytest.approx(want["centre_hz"], rel=5e-4)
    assert got.bandwidth_hz == pytest.approx(want["bandwidth_hz"], rel=5e-3)
    assert got.peak_db == pytest.approx(want["peak_db"], abs=0.005)
    assert got.ripple_db == 0.0
    assert (session.workdir / "response_01.txt").is_file()

    # repeat the sweep and read the output in memory
    again = session.measure()
    assert again.centre_hz == got.centre_hz and again.bandwidth_hz == got.bandwidth_hz
    output = session.vector("v(outp)-v(outn)")
    assert output.shape == (SWEEP.points,) and np.iscomplexobj(output)
    assert 20 * np.log10(np.abs(output).max()) == pytest.approx(got.peak_db, abs=1e-6)


def bit_levels(session):
    return [float(session.vector(f"@v{name}[dc]")[0])
            for name in [f"f{bit}" for bit in range(6)] + [f"q{bit}" for bit in range(5)]]


def test_codes_and_supply_drive_the_bits(session):
    session.set_codes(0b101001, 0b10011)
    assert bit_levels(session) == pytest.approx([1.2, 0, 0, 1.2, 0, 1.2, 1.2, 1.2, 0, 0, 1.2])

    # move the supply and check the high bits follow it
    session.set_supply(1.08)
    session.analyse("op")
    assert float(session.vector("v(vdd)")[0]) == pytest.approx(1.08)
    assert float(session.vector("v(f5)")[0]) == pytest.approx(1.08)
    assert float(session.vector("v(f4)")[0]) == pytest.approx(0.0)
    assert bit_levels(session) == pytest.approx([1.08, 0, 0, 1.08, 0, 1.08, 1.08, 1.08, 0, 0, 1.08])

    with pytest.raises(Exception, match="out of range"):
        session.set_codes(64, 0)


def test_temperature_between_analyses(session):
    # the upper resistor has tc1 = 0.01, so the divider reads 0.6 V at 27 C and 1.2 / 2.43 V at 70 C
    readings = {}
    for celsius in (27, 70, 0, 27):
        session.set_temperature(celsius)
        output = session.analyse("op")
        assert any(f"TEMP = {celsius:.6f}" in line for line in output)
        readings[celsius] = float(session.vector("v(t)")[0])
        print(f"{celsius} C: v(t) = {readings[celsius]:.5f} V")
    assert readings[27] == pytest.approx(0.6, abs=1e-6)
    assert readings[70] == pytest.approx(1.2 / (2 + 43 * write_cases.HOT_TC1), abs=1e-6)
    assert readings[0] == pytest.approx(1.2 / (2 - 27 * write_cases.HOT_TC1), abs=1e-6)


def test_error_line_refused(session):
    with pytest.raises(SimulatorError, match="no such device"):
        session.command("alter vnothing dc=1")
    with pytest.raises(SimulatorError, match="no such command"):
        session.command("nonsense")
    with pytest.raises(SimulatorError, match="has no vector"):
        session.vector("no_such_vector")
    session.measure()


def test_failed_operating_point_refused():
    # ngspice rescues a failed operating point with a transient one, which must not pass
    ngspice = engine()
    ngspice.command(f"source {CASES / 'driver_floating.sp'}")
    with pytest.raises(SimulatorError, match="Transient op started"):
        ngspice.command("op")


def test_missing_output_refused(tmp_path):
    session = Session(HEADER, NETLIST, CASES / "driver_no_output.sp", tmp_path)
    with pytest.raises(SimulatorError, match="outp"):
        session.measure()


def trim_command(tmp_path, *arguments, environment=None):
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    env.update(environment or {})
    command = [sys.executable, "-m", "trim", "--header", str(HEADER), "--fixture", str(PAIR_FIXTURE), *arguments]
    finished = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    print(finished.stdout + finished.stderr)
    return finished


def check_pair_gain():
    pair_db = write_cases.pair_expected()["critical_gain_db"]
    assert GAIN_WINDOW_DB[0] + 0.5 <= pair_db <= GAIN_WINDOW_DB[1] - 0.5, \
        f"the driver pair's critical gain of {pair_db:.2f} dB must lie in the gain window: set PAIR_BUFFER_GAIN in write_cases.py"


def test_command_line_trim(tmp_path):
    check_pair_gain()
    finished = trim_command(tmp_path, "--netlist", str(NETLIST), "--workdir", str(tmp_path))
    assert finished.returncode == 0
    lines = finished.stdout.splitlines()

    # The pair ignores the codes, so every Q trial passes and the re-check takes the last one.
    assert [line.split(":")[0] for line in lines[:11]] == [f"measurement {n}" for n in range(1, 12)]
    assert lines[11] == "reuse of measurement 11: code_f=0 code_q=31"
    assert lines[12].startswith("pair fit: code_f=0 code_q=31 r=")
    figures = dict(line.split(" = ") for line in lines[13:])
    assert list(figures) == ["fc_mhz", "fc_err_pct", "bw_mhz", "gain_db", "r", "referred_gain_db", "tilt_db",
                             "code_f", "code_q", "step_max_pct", "measurements", "pass"]

    # an under-coupled pair whose peak lies under the window, accepted on its referred gain
    want = write_cases.pair_expected()
    assert float(figures["fc_mhz"]) == pytest.approx(want["centre_hz"] / 1e6, rel=5e-4)
    assert float(figures["bw_mhz"]) == pytest.approx(want["bandwidth_hz"] / 1e6, rel=5e-3)
    assert float(figures["gain_db"]) == pytest.approx(want["peak_db"], abs=0.005)
    assert float(figures["gain_db"]) < GAIN_WINDOW_DB[0]
    assert float(figures["r"]) == pytest.approx(want["r"], rel=0.02)
    assert float(figures["referred_gain_db"]) == pytest.approx(want["critical_gain_db"], abs=0.3)
    assert abs(float(figures["tilt_db"])) < 0.2
    assert figures["step_max_pct"] == "0.000"
    assert figures["measurements"] == "11" and figures["pass"] == "1"
    assert len(list(tmp_path.glob("response_*.txt"))) == 11
    assert (tmp_path / "trim.sp").read_text().startswith("* biequad_trim trim\n.include ")


def test_command_line_prefers_signoff_dir(tmp_path):
    check_pair_gain()
    finished = trim_command(tmp_path, "--netlist", str(NETLIST), "--workdir", str(tmp_path / "given"),
                            environment={"SIGNOFF_DIR": str(tmp_path / "run")})
    assert finished.returncode == 0
    assert (tmp_path / "run" / "trim.sp").is_file() and not (tmp_path / "given").exists()


@pytest.mark.parametrize("netlist, reason", [
    ("driver_missing_include.spice", "Could not find include file"),
    ("driver_unknown_cell.spice", "unknown subckt"),
    ("no_such_netlist.spice", "does not exist"),
])
def test_command_line_failure(tmp_path, netlist, reason):
    finished = trim_command(tmp_path, "--netlist", str(CASES / netlist), "--workdir", str(tmp_path))
    assert finished.returncode != 0
    assert finished.stdout == ""
    assert len(finished.stderr.splitlines()) == 1 and reason in finished.stderr


def test_fatal_error_leaves_ngspice_closed(tmp_path):
    script = ("import sys, trim\n"
              "from trim.ngspice import engine\n"
              "try:\n"
              f"    trim.Session({str(HEADER)!r}, {str(CASES / 'driver_missing_include.spice')!r}, {str(FIXTURE)!r}, {str(tmp_path)!r})\n"
              "except trim.SimulatorError as error:\n"
              "    print('first:', error)\n"
              "try:\n"
              "    engine().command('echo still here')\n"
              "except trim.SimulatorError as error:\n"
              "    print('second:', error)\n"
              "    sys.exit(3)\n")
    finished = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True)
    print(finished.stdout + finished.stderr)
    assert finished.returncode == 3
    assert "new process is needed" in finished.stdout

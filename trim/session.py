"""Simulator session for the trim"""

import os
import re
from pathlib import Path

from . import search
from .ngspice import SimulatorError, engine
from .response import SWEEP, TrimError, load

PROJECT_ROOT = Path(__file__).resolve().parent.parent
DEFAULT_FIXTURE = PROJECT_ROOT / "benches" / "ac_fixture.sp"
CENTRE_SOURCES = [f"vf{bit}" for bit in range(6)]
Q_SOURCES = [f"vq{bit}" for bit in range(5)]
OUTPUT = "mag(v(outp)-v(outn))"
TEMPERATURE_LINE = re.compile(r"Doing analysis at TEMP = ([-+0-9.eE]+)")


def _existing(path, what):
    if not path:
        raise TrimError(f"no {what} given")
    path = Path(path).resolve()
    if not path.is_file():
        raise TrimError(f"{what} {path} does not exist")
    return path


class Session:
    """One loaded deck in the process's ngspice, kept for the whole trim and after it."""

    def __init__(self, header, netlist, fixture=DEFAULT_FIXTURE, workdir=".", vdd=1.2):
        self.header = _existing(header, "header")
        self.netlist = _existing(netlist, "netlist")
        self.fixture = _existing(fixture, "fixture")
        self.workdir = Path(workdir).resolve()
        if re.search(r"\s", str(self.workdir)):
            raise TrimError(f"work folder {self.workdir} has white space, which ngspice commands cannot take")
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.ngspice = engine()
        self.measurements = 0
        self.temperature = None

        # write and load the deck
        self.deck = self.workdir / "trim.sp"
        self.deck.write_text("* biequad_trim trim\n"
                             f".include {self.header}\n"
                             f".include {self.netlist}\n"
                             f".include {self.fixture}\n"
                             ".end\n")
        self.ngspice.command(f"source {self.deck}")

        # drive every code bit from the start
        self.vdd = None
        self.code_f = 0
        self.code_q = search.START_CODE_Q
        self.set_supply(vdd)

    def command(self, text):
        """Run any ngspice command; return its output lines."""
        return self.ngspice.command(text)

    def vector(self, name):
        """Read a vector, or an expression through a temporary vector, from the current plot."""
        if re.fullmatch(r"[\w.#@\[\]]+", name):
            return self.ngspice.vector(name)
        self.ngspice.command(f"let trim_vector = {name}")
        return self.ngspice.vector("trim_vector")

    def set_codes(self, code_f, code_q):
        if not 0 <= code_f < 64 or not 0 <= code_q < 32:
            raise TrimError(f"code out of range: code_f={code_f} code_q={code_q}")
        for bit, source in enumerate(CENTRE_SOURCES):
            self._set_source(source, self.vdd if code_f >> bit & 1 else 0.0)
        for bit, source in enumerate(Q_SOURCES):
            self._set_source(source, self.vdd if code_q >> bit & 1 else 0.0)
        self.code_f, self.code_q = code_f, code_q

    def _set_source(self, source, volts):
        self.ngspice.command(f"alter {source} dc={volts:.6g}")
        value = self.ngspice.vector(f"@{source}[dc]")[0]
        if abs(value - volts) > 1e-9:
            raise SimulatorError(f"{source} reads {value} V after it was set to {volts} V")

    def set_supply(self, vdd):
        """Set vsup and move the high level of every code bit with it."""
        self.vdd = float(vdd)
        self._set_source("vsup", self.vdd)
        self.set_codes(self.code_f, self.code_q)

    def set_temperature(self, celsius):
        """Set the circuit temperature for the analyses that follow; each one checks it."""
        self.ngspice.command(f"option temp={float(celsius):.6g}")
        self.temperature = float(celsius)

    def analyse(self, text):
        """Run an analysis; fail where it makes no new plot or runs at another temperature."""
        before = self.ngspice.current_plot()
        output = self.ngspice.command(text)
        if self.ngspice.current_plot() == before:
            raise SimulatorError(f"'{text}' made no new plot")
        temperatures = [float(match.group(1)) for match in map(TEMPERATURE_LINE.search, output) if match]
        if not temperatures:
            raise SimulatorError(f"'{text}' did not report its temperature")
        if self.temperature is not None and any(abs(t - self.temperature) > 1e-6 for t in temperatures):
            raise SimulatorError(f"'{text}' ran at {temperatures[0]} C, not at the {self.temperature} C set")
        return output

    def measure(self):
        """Run the AC sweep at the present codes; return the checked response."""
        self.measurements += 1
        path = self.response_path()

        # remove an old file so that a write that fails cannot pass it on
        if path.exists():
            path.unlink()
        self.analyse(SWEEP.command())
        self.ngspice.command(f"wrdata {path} {OUTPUT}")
        return load(path)

    def response_path(self):
        """File of the present measurement, one per measurement so that a trim leaves its record."""
        return self.workdir / f"response_{self.measurements:02d}.txt"

    def measure_codes(self, code_f, code_q):
        self.set_codes(code_f, code_q)
        return self.measure()

    def trim(self, ripple_db=search.RIPPLE_DB, report=print):
        """Run the whole trim and leave the trimmed codes set."""
        result = search.trim(self.measure_codes, ripple_db=ripple_db, report=report)
        self.set_codes(result.code_f, result.code_q)
        return result


def open_session(header=None, netlist=None, fixture=None, workdir=None, vdd=None):
    """Open a session, taking what is not given from the sign-off environment."""
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    workdir = workdir or os.environ.get("SIGNOFF_DIR")
    if not workdir:
        raise TrimError("no work folder: give --workdir or set SIGNOFF_DIR")
    if vdd is None:
        vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    return Session(header, netlist, fixture or DEFAULT_FIXTURE, workdir, vdd)

"""libngspice driver"""

import ctypes
import os
import re
from pathlib import Path

import numpy as np

from .response import TrimError

LIBRARY = "/usr/local/lib/libngspice.so"

# An output line that matches fails the command. ngspice reports most faults on stderr as
# "Error: ..." but some as plain text, and a failed operating point quietly turns into a
# transient one, which leaves a self-biased circuit in the wrong state.
ERROR_PATTERN = re.compile(
    r"error|fatal|abort|interrupted|cannot|can't|could not|unable|no such|not found|unknown"
    r"|undefined|not available|illegal|timestep too small|transient op started|failed:",
    re.IGNORECASE)


class SimulatorError(TrimError):
    """An ngspice error line, a failed analysis or an unusable simulator."""


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p),
                ("type", ctypes.c_int),
                ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)),
                ("complex", ctypes.POINTER(ctypes.c_double)),
                ("length", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

_engine = None


class NgSpice:
    """The one libngspice instance of this process. Every command runs synchronously."""

    def __init__(self, library=LIBRARY):
        self.library = ctypes.CDLL(library)
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_Command.restype = ctypes.c_int
        self.library.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lines = []
        self.broken = None

        # keep the callbacks referenced for the life of the library
        self._print = _PRINT(self._on_print)
        self._exit = _EXIT(self._on_exit)
        if self.library.ngSpice_Init(self._print, None, self._exit, None, None, None, None) != 0:
            raise SimulatorError("ngSpice_Init failed")
        self._read_user_init()
        self.command("set num_threads=1")

    def _on_print(self, text, identifier, user):
        self.lines.append(text.decode(errors="replace"))
        return 0

    def _on_exit(self, status, unload, quit, identifier, user):
        self.broken = f"ngspice stopped with status {status}"
        return 0

    def _read_user_init(self):
        """Apply the start-up file of SPICE_USERINIT_DIR.

        The shared library reads .spiceinit from the working folder only, so the file that the
        environment names is applied here line by line, unless it is the one already read.
        """
        folder = os.environ.get("SPICE_USERINIT_DIR")
        if not folder:
            return
        path = Path(folder) / ".spiceinit"
        if not path.is_file():
            raise SimulatorError(f"SPICE_USERINIT_DIR names {folder}, which has no .spiceinit")
        local = Path(".spiceinit")
        if local.is_file() and local.samefile(path):
            return
        for line in path.read_text().splitlines():
            line = line.strip()
            if line and not line.startswith("*"):
                self.command(line)

    def command(self, text):
        """Run one command; return its output lines, or raise on any error line."""
        if self.broken:
            raise SimulatorError(f"{self.broken}; a new process is needed")
        self.lines = []
        status = self.library.ngSpice_Command(text.encode())
        lines, self.lines = self.lines, []
        output = [line.split(" ", 1)[1] if " " in line else "" for line in lines]
        for line in lines:
            stream, _, message = line.partition(" ")
            if (stream == "stderr" and ERROR_PATTERN.search(message)) or message.lower().startswith("error"):
                raise SimulatorError(f"ngspice, on '{text}': {message.strip()}")
        if status != 0 or self.broken:
            raise SimulatorError(f"ngspice, on '{text}': command failed ({self.broken or f'status {status}'})")
        return output

    def current_plot(self):
        return self.library.ngSpice_CurPlot().decode()

    def vector(self, name):
        """A copy of a vector of the current plot, real or complex."""
        if self.broken:
            raise SimulatorError(f"{self.broken}; a new process is needed")
        pointer = self.library.ngGet_Vec_Info(name.encode())
        if not pointer:
            raise SimulatorError(f"ngspice has no vector {name}")
        info = pointer.contents
        if info.length <= 0:
            raise SimulatorError(f"ngspice vector {name} is empty")
        if info.real:
            return np.ctypeslib.as_array(info.real, shape=(info.length,)).copy()
        pairs = np.ctypeslib.as_array(info.complex, shape=(info.length, 2))
        return pairs[:, 0] + 1j * pairs[:, 1]


def engine():
    """Start libngspice on first use and return the same instance after that."""
    global _engine
    if _engine is None:
        _engine = NgSpice()
    return _engine

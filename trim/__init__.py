"""Production trim of biequad_trim"""

import os

# Keep NumPy's BLAS on one thread. The arrays here are small, and the cores go to the simulations.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

from .gain import GainError, check_final_gain, check_search_gain, normalised_gain
from .ngspice import SimulatorError
from .response import SWEEP, Response, ResponseError, Sweep, TrimError, analyse, load, read_response
from .search import TrimResult, trim
from .session import Session, open_session

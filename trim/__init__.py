"""Production trim of biequad_trim"""

import os

# Keep NumPy's BLAS on one thread. The arrays here are small, and the cores go to the simulations.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

from .gain import GAIN_WINDOW_DB, Coupling, FitError, GainError, check_gain, fit_pair, referred_gain_db
from .limits import BANDWIDTH_LIMITS_MHZ, CENTRE_LIMIT_PCT, LimitError, check_limits, meets_limits
from .ngspice import SimulatorError
from .response import SWEEP, Response, ResponseError, Sweep, TrimError, analyse, load, read_response
from .search import TrimResult, largest_step_pct, meets_q_rule, trim
from .session import Session, open_session

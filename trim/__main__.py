"""Trim command"""

import argparse
import os
import sys

from . import search
from .limits import centre_error_pct, meets_limits
from .response import TrimError
from .session import DEFAULT_FIXTURE, open_session


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m trim", description="Trim the centre and Q codes of biequad_trim in ngspice.")
    parser.add_argument("--header", help="deck header with the model lines (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="netlist of the cells (default $SIGNOFF_NETLIST)")
    parser.add_argument("--fixture", default=str(DEFAULT_FIXTURE), help="AC fixture (default %(default)s)")
    parser.add_argument("--workdir", help="work folder, used where $SIGNOFF_DIR is not set")
    parser.add_argument("--vdd", type=float, help="supply in V (default $SIGNOFF_VDD, else 1.2)")
    parser.add_argument("--ripple-db", type=float, default=search.RIPPLE_DB,
                        help="largest passband ripple in dB (default %(default)s)")
    options = parser.parse_args(argv)

    try:
        session = open_session(options.header, options.netlist, options.fixture,
                               os.environ.get("SIGNOFF_DIR") or options.workdir, options.vdd)
        result = session.trim(ripple_db=options.ripple_db, report=lambda line: print(line, flush=True))
    except (TrimError, OSError) as error:
        print(f"trim failed: {error}", file=sys.stderr, flush=True)
        return 1

    # print the figures
    print(f"fc_mhz = {result.centre_hz / 1e6:.3f}")
    print(f"fc_err_pct = {centre_error_pct(result):.3f}")
    print(f"bw_mhz = {result.bandwidth_hz / 1e6:.3f}")
    print(f"gain_db = {result.gain_db:.3f}")
    print(f"r = {result.r:.3f}")
    print(f"referred_gain_db = {result.referred_gain_db:.3f}")
    print(f"tilt_db = {result.response.tilt_db:.3f}")
    print(f"code_f = {result.code_f}")
    print(f"code_q = {result.code_q}")
    print(f"step_max_pct = {result.step_max_pct:.3f}")
    print(f"measurements = {result.measurements}")
    print(f"pass = {int(meets_limits(result))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

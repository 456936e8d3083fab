"""Supply power after trim"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from trim.limits import check_limits  # noqa: E402
from trim.response import TrimError  # noqa: E402
from trim.session import open_session  # noqa: E402

RAMP_S = 1e-6
STOP_S = 4e-6


def main():
    try:
        session = open_session()
        result = session.trim(report=lambda line: print(line, flush=True))
        check_limits(result)
        vdd = session.vdd

        # ramp the supply with the trimmed codes, then average its current
        # The code bits follow the ramp too, since they are static CMOS levels from the same supply.
        ramp = f"[ 0 0 {RAMP_S:g} {vdd:g} {STOP_S:g} {vdd:g} ]"
        session.command(f"alter @vsup[pwl] = {ramp}")
        for source in ("vf0", "vf1", "vf2", "vf3", "vf4", "vf5", "vq0", "vq1", "vq2", "vq3", "vq4"):
            level = session.vector(f"@{source}[dc]")[0]
            session.command(f"alter @{source}[pwl] = [ 0 0 {RAMP_S:g} {level:g} {STOP_S:g} {level:g} ]")
        session.analyse(f"tran 2n {STOP_S:g}")
        session.command(f"meas tran supply_current avg i(vsup) from={STOP_S - 1e-6:g} to={STOP_S:g}")
        current = -session.vector("supply_current")[0]
    except TrimError as error:
        print(f"power failed: {error}", file=sys.stderr, flush=True)
        return 1

    if not current > 0.0:
        print(f"power failed: supply current {current} A is not positive", file=sys.stderr)
        return 1
    print(f"code_f = {result.code_f}")
    print(f"code_q = {result.code_q}")
    print(f"supply_ma = {current * 1e3:.4f}")
    print(f"power_mw = {current * vdd * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

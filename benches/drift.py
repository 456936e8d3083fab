"""Centre drift with the trim held"""

import itertools
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from trim.limits import check_limits  # noqa: E402
from trim.response import TrimError  # noqa: E402
from trim.session import open_session  # noqa: E402

TEMPERATURES = (0.0, 27.0, 70.0)
SUPPLIES = (1.08, 1.2, 1.32)


def main():
    try:
        session = open_session()
        session.set_temperature(27.0)
        session.set_supply(1.2)
        result = session.trim(report=lambda line: print(line, flush=True))
        check_limits(result)
        reference = result.centre_hz

        # hold the codes and sweep supply and temperature
        worst = 0.0
        for temperature, supply in itertools.product(TEMPERATURES, SUPPLIES):
            session.set_temperature(temperature)
            session.set_supply(supply)
            response = session.measure()
            shift = (response.centre_hz / reference - 1.0) * 100.0
            print(f"{temperature:4.0f} C {supply:.2f} V: fc={response.centre_hz / 1e6:.2f} MHz shift={shift:+.2f} %", flush=True)
            worst = max(worst, abs(shift))
    except TrimError as error:
        print(f"drift failed: {error}", file=sys.stderr, flush=True)
        return 1

    print(f"code_f = {result.code_f}")
    print(f"code_q = {result.code_q}")
    print(f"fc_drift_pct = {worst:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Centre drift with the trim held"""

import itertools
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from trim.limits import check_limits  # noqa: E402
from trim.response import TrimError  # noqa: E402
from trim.session import open_session  # noqa: E402

TEMPERATURES = (0.0, 27.0, 70.0)
SUPPLIES = (1.08, 1.2, 1.32)
TRIM_TEMPERATURE = 27.0
TRIM_SUPPLY = 1.2

# The reference's output copy into the centre DAC, read from its own operating point
REFERENCE_CURRENT = "@n.xdut.xbias.xmibf.nsg13_lv_pmos[ids]"


def reference_current(session):
    current = abs(float(session.vector(REFERENCE_CURRENT)[0]))
    if not math.isfinite(current) or current <= 0.0:
        raise TrimError(f"reference current reads {current} A")
    return current


def main():
    try:
        session = open_session()
        session.set_temperature(TRIM_TEMPERATURE)
        session.set_supply(TRIM_SUPPLY)
        result = session.trim(report=lambda line: print(line, flush=True))
        check_limits(result)
        reference = result.centre_hz

        # read the reference current at the trim point
        session.measure()
        trim_current = reference_current(session)
        print(f"reference current at {TRIM_TEMPERATURE:.0f} C {TRIM_SUPPLY:.2f} V: "
              f"{trim_current * 1e6:.3f} uA", flush=True)

        # hold the codes and sweep supply and temperature
        shifts = {}
        for temperature, supply in itertools.product(TEMPERATURES, SUPPLIES):
            session.set_temperature(temperature)
            session.set_supply(supply)
            response = session.measure()
            current = reference_current(session)
            shift = (response.centre_hz / reference - 1.0) * 100.0
            current_shift = (current / trim_current - 1.0) * 100.0
            shifts[temperature, supply] = shift
            print(f"{temperature:4.0f} C {supply:.2f} V: fc={response.centre_hz / 1e6:.2f} MHz "
                  f"shift={shift:+.2f} % iref={current * 1e6:.3f} uA ({current_shift:+.2f} %)", flush=True)
    except TrimError as error:
        print(f"drift failed: {error}", file=sys.stderr, flush=True)
        return 1

    # split the largest shift into its temperature and supply terms
    worst_temperature, worst_supply = max(shifts, key=lambda point: abs(shifts[point]))
    worst = shifts[worst_temperature, worst_supply]
    temperature_term = max(abs(shifts[temperature, TRIM_SUPPLY]) for temperature in TEMPERATURES)
    supply_term = max(abs(shifts[TRIM_TEMPERATURE, supply]) for supply in SUPPLIES)
    print(f"worst point: {worst_temperature:.0f} C {worst_supply:.2f} V, shift {worst:+.3f} %")

    print(f"code_f = {result.code_f}")
    print(f"code_q = {result.code_q}")
    print(f"fc_drift_temp_pct = {temperature_term:.3f}")
    print(f"fc_drift_supply_pct = {supply_term:.3f}")
    print(f"fc_drift_worst_signed_pct = {worst:+.3f}")
    print(f"fc_drift_pct = {abs(worst):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

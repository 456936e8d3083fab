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

# reference copy into the centre DAC, and the DAC output to the core
REFERENCE_CURRENT = "@n.xdut.xbias.xmibf.nsg13_lv_pmos[ids]"
CENTRE_CURRENT = "@n.xdut.xdacf.xm4.nsg13_lv_pmos[ids]"


def device_current(session, vector, name):
    current = abs(float(session.vector(vector)[0]))
    if not math.isfinite(current) or current <= 0.0:
        raise TrimError(f"{name} current reads {current} A")
    return current


def currents(session):
    return (device_current(session, REFERENCE_CURRENT, "reference"),
            device_current(session, CENTRE_CURRENT, "centre DAC"))


def main():
    try:
        session = open_session()
        session.set_temperature(TRIM_TEMPERATURE)
        session.set_supply(TRIM_SUPPLY)
        result = session.trim(report=lambda line: print(line, flush=True))
        check_limits(result)
        trimmed_centre = result.centre_hz

        # read the currents at the trim point
        session.measure()
        trim_reference, trim_centre = currents(session)
        print(f"at {TRIM_TEMPERATURE:.0f} C {TRIM_SUPPLY:.2f} V: reference {trim_reference * 1e6:.3f} uA, "
              f"centre DAC {trim_centre * 1e6:.3f} uA", flush=True)

        # hold the codes and sweep supply and temperature
        shifts = {}
        for temperature, supply in itertools.product(TEMPERATURES, SUPPLIES):
            session.set_temperature(temperature)
            session.set_supply(supply)
            response = session.measure()
            reference_now, centre_now = currents(session)
            shift = (response.centre_hz / trimmed_centre - 1.0) * 100.0
            reference_shift = (reference_now / trim_reference - 1.0) * 100.0
            centre_shift = (centre_now / trim_centre - 1.0) * 100.0
            shifts[temperature, supply] = shift
            print(f"{temperature:4.0f} C {supply:.2f} V: {response.summary()} shift={shift:+.2f} % "
                  f"iref={reference_now * 1e6:.3f} uA ({reference_shift:+.2f} %) "
                  f"idac={centre_now * 1e6:.2f} uA ({centre_shift:+.2f} %)", flush=True)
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

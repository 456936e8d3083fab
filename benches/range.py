"""Centre at both ends of the centre code"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from trim.response import TrimError  # noqa: E402
from trim.search import START_CODE_Q, TARGET_HZ  # noqa: E402
from trim.session import open_session  # noqa: E402

END_CODES = (0, 63)


def main():
    try:
        temperature = os.environ.get("SIGNOFF_TEMP")
        if temperature is None:
            raise TrimError("no SIGNOFF_TEMP: the bench runs under signoff, which sets the point's temperature")
        session = open_session()
        session.set_temperature(float(temperature))

        # hold the trim's starting Q code and step the centre code to each end
        shifts = {}
        for code_f in END_CODES:
            response = session.measure_codes(code_f, START_CODE_Q)
            shifts[code_f] = (response.centre_hz / TARGET_HZ - 1.0) * 100.0
            print(f"code_f={code_f} code_q={START_CODE_Q}: fc={response.centre_hz / 1e6:.2f} MHz "
                  f"shift={shifts[code_f]:+.2f} %", flush=True)
    except (TrimError, ValueError) as error:
        print(f"range failed: {error}", file=sys.stderr, flush=True)
        return 1

    for code_f, shift in shifts.items():
        print(f"fc_code{code_f}_pct = {shift:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

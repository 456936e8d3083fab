"""Datasheet plots"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from trim.response import TrimError  # noqa: E402
from trim.session import Session  # noqa: E402

Q_CODES = (16, 20, 24, 28, 31)


def main():
    parser = argparse.ArgumentParser(description="Trim the macro and plot its responses over the Q code.")
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--workdir", required=True)
    parser.add_argument("--source", default="schematic", help="netlist source named in the title")
    parser.add_argument("--output", required=True)
    options = parser.parse_args()

    try:
        session = Session(options.header, options.netlist, workdir=options.workdir, vdd=1.2)
        result = session.trim(report=lambda line: print(line, flush=True))

        # sweep the Q code at the trimmed centre code
        curves = []
        for code_q in sorted(set(Q_CODES) | {result.code_q}):
            response = session.measure_codes(result.code_f, code_q)
            curves.append((code_q, response))
            print(f"Q code {code_q}: {response.summary()}", flush=True)
    except TrimError as error:
        print(f"plots failed: {error}", file=sys.stderr)
        return 1

    # draw the family
    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    for code_q, response in curves:
        trimmed = code_q == result.code_q
        axes.plot(response.frequency_hz / 1e6, response.magnitude_db, linewidth=2.0 if trimmed else 0.8,
                  label=f"Q code {code_q}" + (" (trimmed)" if trimmed else ""))
    axes.set_xlim(340, 460)
    axes.set_ylim(-30, 15)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("gain (dB)")
    axes.set_title(f"tt, 1.2 V, 27 C, centre code {result.code_f}, {options.source}", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(options.output)
    print(f"wrote {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

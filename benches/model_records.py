"""Long records on the model"""

import argparse
import math
import multiprocessing
import re
import shlex
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

PROJECT_ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(PROJECT_ROOT))
sys.path.insert(0, str(PROJECT_ROOT / "benches"))

import dr  # noqa: E402
import model as bench  # noqa: E402
from trim import search  # noqa: E402
from trim.gain import GainError  # noqa: E402
from trim.ngspice import engine  # noqa: E402
from trim.response import TrimError  # noqa: E402
from trim.session import DEFAULT_FIXTURE, Session  # noqa: E402

CENTRE_LIMIT_PCT = 1.5
BANDWIDTH_LIMITS_MHZ = (16.0, 24.0)
MISMATCH_SAMPLES = 20
MODEL_SAMPLES = 1000
SEED = 1
TONE_LEVELS_V = tuple(float(v) for v in 0.003 * 10 ** (np.arange(12) * 2.0 / 11))
CARDS = ("ai_a", "ai_b")
INSTANCES = ("na", "nb")


class RecordError(TrimError):
    """A record that cannot be made."""


class ModelSession(Session):
    """The trim's session on the model filter. The codes reach the model as instance parameters."""

    def set_codes(self, code_f, code_q):
        super().set_codes(code_f, code_q)
        for instance in INSTANCES:
            for name, value in (("code_f", code_f), ("code_q", code_q)):
                self.command(f"alter @n.xdut.xcore.{instance}[{name}] = {value}")
                read = self.ngspice.vector(f"@n.xdut.xcore.{instance}[{name}]")[0]
                if read != value:
                    raise RecordError(f"{instance} reads {name}={read} after it was set to {value}")

    def response_path(self):
        return self.workdir / "response.txt"

    def measure(self):
        # Drop the plots once read, since a record makes thousands of sweeps in one ngspice.
        response = super().measure()
        self.command("destroy all")
        return response

    def set_cards(self, cards):
        """Give each resonator's card its own parameters."""
        for card, parameters in zip(CARDS, cards):
            for name, value in parameters.items():
                self.command(f"altermod {card} {name} = {value:.9g}")


class Corner:
    """The model bench's run at one corner: its header, netlist and fitted model."""

    def __init__(self, runs, corner):
        self.name = corner
        self.folder = runs / f"model_{corner}" / "spec" / "model" / corner
        for name in ("header.spice", "cells.spice", "model_core.spice", "model_macro.spice", "centres.csv"):
            if not (self.folder / name).is_file():
                raise RecordError(f"no {name} in {self.folder}; run the model bench there first")
        self.header = self.folder / "header.spice"
        self.cells = self.folder / "cells.spice"
        text = self.header.read_text()
        vdd, temp = re.search(r"^\.param vdd=(\S+)", text, re.M), re.search(r"^\.temp (\S+)", text, re.M)
        if not vdd or not temp:
            raise RecordError(f"{self.header} sets no vdd or no temperature")
        self.vdd, self.temp = float(vdd.group(1)), float(temp.group(1))
        card = re.search(r"^\.model ai_a ai (.*)$", (self.folder / "model_core.spice").read_text(), re.M)
        if not card:
            raise RecordError(f"no card ai_a in {self.folder / 'model_core.spice'}")
        self.parameters = {name: float(value) for name, value in re.findall(r"(\w+)=(\S+)", card.group(1))}
        self.visited = np.loadtxt(self.folder / "centres.csv", delimiter=",", skiprows=1, ndmin=2)

    def title(self):
        return f"{self.name} ({self.vdd:g} V, {self.temp:g} C)"

    def session(self, workdir):
        """Open the model filter in this process's ngspice, with the model compiled for it."""
        workdir.mkdir(parents=True, exist_ok=True)
        netlist = workdir / "model_cells.spice"
        netlist.write_text("* model filter cells\n"
                           f".param code_f={bench.REFERENCE_F} code_q={bench.REFERENCE_Q}\n"
                           f".include {self.folder / 'model_core.spice'}\n"
                           f".include {self.folder / 'model_macro.spice'}\n"
                           f".include {self.cells}\n")
        load_model()
        return ModelSession(self.header, netlist, DEFAULT_FIXTURE, workdir, self.vdd)


_loaded = False


def load_model():
    global _loaded
    if not bench.OSDI.is_file():
        raise RecordError(f"{bench.OSDI} does not exist (make model)")
    if not _loaded:
        engine().command(f"osdi {bench.OSDI}")
        _loaded = True


def mismatch_header(header, sample, path):
    """The corner's header with the kit's mismatch sections and a fixed seed per sample."""
    text, count = re.subn(r"^(\.lib \S+ (?:mos|res|cap|hbt)_\w+?)$", r"\1_mismatch", header.read_text(), flags=re.M)
    if count < 3:
        raise RecordError(f"{header}: found {count} model sections to put mismatch on, expected at least 3")
    text, seeds = re.subn(r"^\.option seed=\S+", f".option seed={sample}", text, flags=re.M)
    if seeds != 1:
        raise RecordError(f"{header} sets no seed")
    path.write_text(text)
    return path


def trim_outcome(session):
    """Trim once; return (passed, reason, result or None)."""
    try:
        result = search.trim(session.measure_codes, report=lambda line: None)
    except GainError as error:
        return False, "refused on gain", str(error)
    error_pct = abs(result.centre_hz / search.TARGET_HZ - 1.0) * 100.0
    bandwidth = result.bandwidth_hz / 1e6
    if error_pct > CENTRE_LIMIT_PCT:
        return False, "centre", result
    if not BANDWIDTH_LIMITS_MHZ[0] <= bandwidth <= BANDWIDTH_LIMITS_MHZ[1]:
        return False, "bandwidth", result
    return True, "pass", result


# records

def record_codes(corner, workdir, report):
    session = corner.session(workdir)
    passed, reason, result = trim_outcome(session)
    if reason == "refused on gain":
        raise RecordError(f"the model trim at {corner.name} was refused: {result}")
    report(f"{corner.name}: model trim code_f={result.code_f} code_q={result.code_q} {result.response.summary()}")
    visited = {(int(f), int(q)): t for f, q, t, _ in corner.visited}
    lines = [f"{corner.title()}, Q code {result.code_q} (the model's trim; transistor centres where the "
             f"transistor trim measured that pair of codes)", "",
             "==== ========== ================ ==========", "Code Model, MHz Transistors, MHz Difference",
             "==== ========== ================ =========="]
    for code in range(64):
        try:
            centre = session.measure_codes(code, result.code_q).centre_hz / 1e6
        except TrimError as error:
            lines.append(f"{code:4d} no centre ({error})")
            report(f"code {code}: {error}")
            continue
        transistor = visited.get((code, result.code_q))
        difference = f"{(centre / transistor - 1) * 100:+.2f} %" if transistor else ""
        lines.append(f"{code:4d} {centre:10.2f} {transistor if transistor else '':>16} {difference:>10}".rstrip())
        report(f"{corner.name} code {code}: {centre:.2f} MHz")
    lines.append("==== ========== ================ ==========")
    return lines


def scaled(parameters, deviations):
    """A card whose port elements are scaled at every code by their relative deviations."""
    card = dict(parameters)
    for name, deviation in zip(bench.PARAMETERS, deviations):
        card[f"{name}0"] *= 1.0 + deviation
        card[f"{name}_f"] *= 1.0 + deviation
    return card


def detuning_pct(deviations):
    """Centre of A over B in percent, from the relative deviations of 1/L and Cnode of both."""
    names = list(bench.PARAMETERS)
    count = len(names)
    centre = [math.sqrt((1.0 + deviations[side * count + names.index("inv_l")])
                        / (1.0 + deviations[side * count + names.index("cnode")])) for side in (0, 1)]
    return (centre[0] / centre[1] - 1.0) * 100.0


def record_yield(corner, workdir, report):
    reference = (bench.REFERENCE_F, bench.REFERENCE_Q)

    def ports(header, folder):
        folder.mkdir(parents=True, exist_ok=True)
        return [bench.port_values(header, corner.cells, folder, corner.vdd, *reference, side) for side in "ab"]

    # both resonators of each transistor sample against the nominal sample, at the reference codes
    nominal = ports(corner.header, workdir / "nominal")
    rows = []
    for sample in range(1, MISMATCH_SAMPLES + 1):
        folder = workdir / f"sample_{sample}"
        folder.mkdir(parents=True, exist_ok=True)
        header = mismatch_header(corner.header, sample, folder / "header.spice")
        values = ports(header, folder)
        rows.append([values[side][name] / nominal[side][name] - 1.0
                     for side in (0, 1) for name in bench.PARAMETERS])
        report(f"{corner.name} transistor sample {sample}: A/B detuning {detuning_pct(rows[-1]):+.2f} %")
    table = np.array(rows)
    mean = table.mean(axis=0)
    deviations = (table - mean) / math.sqrt(len(rows) - 1)
    transistor_detuning = np.array([detuning_pct(row) for row in rows])

    # model samples with the same mean and covariance of both resonators together
    session = corner.session(workdir / "model")
    generator = np.random.default_rng(SEED)
    counts, errors, bandwidths, detuning = {}, [], [], {}
    count = len(bench.PARAMETERS)
    for number in range(MODEL_SAMPLES):
        draw = mean + deviations.T @ generator.standard_normal(len(rows))
        session.set_cards([scaled(corner.parameters, draw[:count]), scaled(corner.parameters, draw[count:])])
        try:
            passed, reason, result = trim_outcome(session)
        except TrimError as error:
            passed, reason, result = False, "trim failed", str(error)
        counts[reason] = counts.get(reason, 0) + 1
        detuning.setdefault(passed, []).append(abs(detuning_pct(draw)))
        if not isinstance(result, str):
            errors.append((result.centre_hz / search.TARGET_HZ - 1.0) * 100.0)
            bandwidths.append(result.bandwidth_hz / 1e6)
        if (number + 1) % 100 == 0:
            report(f"{corner.name}: {number + 1} model samples, {counts.get('pass', 0)} pass")

    spread = table.std(axis=0, ddof=1) * 100.0
    lines = [f"{corner.title()}: {counts.get('pass', 0) / MODEL_SAMPLES * 100:.1f} % of {MODEL_SAMPLES} model "
             f"samples trim within the centre and bandwidth limits", ""]
    lines += [f"- {reason}: {number}" for reason, number in sorted(counts.items())]
    if errors:
        lines += [f"- trimmed centre error {min(errors):+.2f} to {max(errors):+.2f} %, "
                  f"bandwidth {min(bandwidths):.2f} to {max(bandwidths):.2f} MHz (trims that finished)"]
    for passed, name in ((True, "passing"), (False, "failing")):
        if detuning.get(passed):
            values = np.array(detuning[passed])
            lines.append(f"- A/B detuning of the {name} model samples: median {np.median(values):.2f} %, "
                         f"90th percentile {np.percentile(values, 90):.2f} %")
    lines += [f"- A/B detuning of the {len(rows)} transistor samples: sigma {transistor_detuning.std(ddof=1):.2f} %, "
              f"{transistor_detuning.min():+.2f} to {transistor_detuning.max():+.2f} %",
              "- sigma of the relative deviation over the transistor samples, A and B: "
              + ", ".join(f"{name} {spread[index]:.2f} % and {spread[index + count]:.2f} %"
                          for index, name in enumerate(bench.PARAMETERS))]
    return lines


def record_linearity(corner, workdir, report):
    session = corner.session(workdir)
    passed, reason, result = trim_outcome(session)
    if reason == "refused on gain":
        raise RecordError(f"the model trim at {corner.name} was refused: {result}")
    session.set_codes(result.code_f, result.code_q)
    response = session.measure()
    noise = dr.band_noise(session, response)
    report(f"{corner.name}: codes {result.code_f}/{result.code_q}, noise {noise * 1e6:.1f} uV rms")
    dr.hold_codes(session)

    rows = []
    for amplitude in TONE_LEVELS_V:
        tone, im3, _, _ = dr.two_tone(session, amplitude, workdir)
        rows.append((amplitude, tone, im3))
        report(f"{corner.name}: input {amplitude * 1e3:.1f} mV, output {tone * 1e3:.2f} mV, IM3 {im3:.1f} dBc")

    # the output level at -40 dBc, between the two levels that straddle it
    crossing = None
    for (_, tone_1, im3_1), (_, tone_2, im3_2) in zip(rows[:-1], rows[1:]):
        if im3_1 <= dr.TARGET_DBC <= im3_2:
            level_1, level_2 = 20 * math.log10(tone_1), 20 * math.log10(tone_2)
            crossing = level_1 + (dr.TARGET_DBC - im3_1) * (level_2 - level_1) / (im3_2 - im3_1)
    lines = [f"{corner.title()}: codes {result.code_f} and {result.code_q}, output noise {noise * 1e6:.1f} uV rms "
             f"from {response.low_hz / 1e6:.2f} to {response.high_hz / 1e6:.2f} MHz", ""]
    if crossing is None:
        lines.append("IM3 does not cross -40 dBc over these levels, so no dynamic range is given.")
    else:
        dynamic_range = 20 * math.log10(10 ** (crossing / 20) / math.sqrt(2) / noise)
        lines.append(f"Output per tone at -40 dBc: {crossing:.1f} dBV peak, dynamic range {dynamic_range:.1f} dB.")
    lines += ["", "=============== ================ ========= =========",
              "Input, mV/tone  Output, dBV peak IM3, dBc  SNR, dB", "=============== ================ ========= ========="]
    for amplitude, tone, im3 in rows:
        snr = 20 * math.log10(tone / math.sqrt(2) / noise)
        lines.append(f"{amplitude * 1e3:15.2f} {20 * math.log10(tone):16.1f} {im3:9.1f} {snr:9.1f}")
    lines.append("=============== ================ ========= =========")
    return lines


RECORDS = {
    "codes": ("Centre over the codes, from the model", record_codes),
    "yield": ("Trim yield over model samples", record_yield),
    "linearity": ("Output IM3 and noise over input level, from the model", record_linearity),
}


def report(line):
    print(line, flush=True)


def make_section(arguments):
    """Make one corner's section; return its lines and whether it was made."""
    record, runs, workdir, name = arguments
    try:
        return RECORDS[record][1](Corner(runs, name), workdir / record / name, report), True
    except (TrimError, OSError) as error:
        report(f"{name}: record failed: {error}")
        return [f"{name}: the record failed: {error}"], False


def main():
    parser = argparse.ArgumentParser(description="Records on the Verilog-A model, too long for CI.")
    parser.add_argument("record", choices=sorted(RECORDS))
    parser.add_argument("--runs", required=True, help="folder of the model bench runs (model_CORNER)")
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--jobs", type=int, default=1, help="corners made at once, one process each")
    parser.add_argument("--workdir", required=True)
    parser.add_argument("--output", required=True)
    options = parser.parse_args()
    title = RECORDS[options.record][0]
    runs, workdir = Path(options.runs).resolve(), Path(options.workdir).resolve()
    command = "python3 benches/model_records.py " + " ".join(shlex.quote(arg) for arg in sys.argv[1:])

    # one process per corner, each with its own ngspice
    corners = options.corners.split(",")
    with ProcessPoolExecutor(max_workers=options.jobs, mp_context=multiprocessing.get_context("fork")) as pool:
        outcomes = list(pool.map(make_section, [(options.record, runs, workdir, name) for name in corners]))
    sections = [lines for lines, _ in outcomes]
    failed = [name for name, (_, ok) in zip(corners, outcomes) if not ok]

    text = [title, "=" * len(title), "",
            f"Made by ``{command}``, from the Verilog-A model (model/ai.va). The model's parameters at each "
            f"corner come from the model bench run ``signoff sim signoff/biequad_trim.toml model --corner "
            f"CORNER --out {options.runs}/model_CORNER``, which fits them on resonator A of the extracted core "
            f"through the macro's bias and DACs. The input transconductor, buffer and bias of the model filter "
            f"are transistors.", ""]
    if options.record == "linearity":
        text += ["The model's noise current and cubic loss are fitted at the codes of the transistor trim at "
                 "that corner (the model bench's noise run and its ring-down of resonator A from 100 to 200 mV), "
                 "and the model filter is trimmed here by the same program. The two tones are 398 and 402 MHz, "
                 "as in the dr bench, whose window and products this record uses.", ""]
    if options.record == "yield":
        text += [f"The spread comes from {MISMATCH_SAMPLES} transistor mismatch samples per corner (seeds 1 to "
                 f"{MISMATCH_SAMPLES}, the kit's mismatch sections): the port fit of each resonator at centre code "
                 f"{bench.REFERENCE_F}, Q code {bench.REFERENCE_Q}, the other held at AC ground, against the same fit "
                 f"on the nominal sample. {MODEL_SAMPLES} model samples are drawn with the same mean and covariance "
                 f"of the eight relative deviations (1/L, Rs, Cnode and G of A and B, seed {SEED}), each scaling "
                 f"its element at every code, and trimmed by the production program. The slopes over the codes, "
                 f"the noise, cubic loss and common-mode terms stay nominal.", ""]
    for lines in sections:
        text += lines + [""]
    Path(options.output).parent.mkdir(parents=True, exist_ok=True)
    Path(options.output).write_text("\n".join(text))
    report(f"wrote {options.output}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

"""Datasheet plots"""

import argparse
import csv
import importlib.util
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.image  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402

PROJECT_ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(PROJECT_ROOT))

from trim import search  # noqa: E402
from trim.response import TrimError, load  # noqa: E402

LIMITS = PROJECT_ROOT / "signoff" / "biequad_trim.limits.toml"
CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
SIZE_IN = (6.0, 3.6)
DPI = 100

CENTRE_LIMIT_PCT = 1.5
BANDWIDTH_LIMITS_MHZ = (16.0, 24.0)
MODEL_LIMIT_PCT = 2.0
TARGET_DBC = -40.0

MEASUREMENT = re.compile(r"^measurement (\d+): code_f=(\d+) code_q=(\d+) fc=([-+0-9.eE]+) MHz")
REUSE = re.compile(r"^reuse of measurement (\d+): code_f=(\d+) code_q=(\d+)")
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+|nan|inf)\s*$")
TWO_TONE = re.compile(r"^input ([0-9.]+) mV per tone: output ([0-9.]+) mV, IM3 ([-+0-9.]+) dBc")
STEP_LINE = re.compile(r"^centre code (\d+): ratio ([-+0-9.eE]+)$")
MODEL_COLUMNS = ["code_f", "code_q", "transistor_mhz", "model_mhz"]


class PlotError(Exception):
    """An input that is missing or cannot be read."""


def read_text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise PlotError(f"{path} does not exist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{path} cannot be read: {error}") from None


def corner_label(name):
    """Corner name with its supply and temperature, from the locked limits."""
    corners = {corner["name"]: corner for corner in tomllib.loads(read_text(LIMITS)).get("corner", [])}
    if name not in corners:
        raise PlotError(f"corner {name} is not in {LIMITS}")
    corner = corners[name]
    return f"{name}, {corner['vdd']:g} V, {corner['temp']:g} C"


def read_columns(path, columns, rows=1):
    """A text file of at least this many rows of this many finite columns."""
    if not path.is_file():
        raise PlotError(f"{path} does not exist")
    try:
        data = np.loadtxt(path)
    except ValueError as error:
        raise PlotError(f"{path} cannot be read: {error}") from None
    if data.ndim != 2 or data.shape[1] != columns or data.shape[0] < rows or not np.all(np.isfinite(data)):
        raise PlotError(f"{path} is not {columns} finite columns of at least {rows} rows")
    return data


def run_folder(runs, bench, corner):
    """Folder of one bench run at one corner, as signoff sim leaves it."""
    folder = runs / f"{bench}_{corner}" / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"run folder {folder} does not exist (signoff sim ... {bench} --corner {corner} "
                        f"--out {runs / f'{bench}_{corner}'})")
    return folder


def printed_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def save(figure, path):
    try:
        figure.savefig(path, dpi=DPI)
        height, width = matplotlib.image.imread(path).shape[:2]
    except (OSError, ValueError) as error:
        raise PlotError(f"{path} cannot be written: {error}") from None
    finally:
        plt.close(figure)
    print(f"  wrote {path} ({width}x{height} px)", flush=True)


class TrimRun:
    """The AC measurements and figures of one trim run."""

    def __init__(self, runs, corner):
        self.corner = corner
        self.folder = run_folder(runs, "trim", corner)
        log = self.folder / "command.log"
        text = read_text(log)
        print(f"  reading {log}", flush=True)

        # collect the measurements in order
        self.measured = {}
        self.centres_mhz = []
        for line in text.splitlines():
            match = MEASUREMENT.match(line)
            if match:
                number, code_f, code_q = (int(match.group(index)) for index in (1, 2, 3))
                if number != len(self.centres_mhz) + 1:
                    raise PlotError(f"{log}: measurement {number} follows measurement {len(self.centres_mhz)}")
                self.measured[code_f, code_q] = number
                self.centres_mhz.append(float(match.group(4)))
            elif REUSE.match(line):
                number = int(REUSE.match(line).group(1))
                if number > len(self.centres_mhz):
                    raise PlotError(f"{log}: reuse of measurement {number}, which was not made")
        if not self.centres_mhz:
            raise PlotError(f"{log} holds no measurement lines")

        # read the trimmed codes and figures
        self.figures = printed_figures(text)
        for name in ("code_f", "code_q", "fc_mhz", "bw_mhz", "gain_db", "measurements"):
            if name not in self.figures:
                raise PlotError(f"{log} does not print {name} (a refused trim?)")
        if int(self.figures["measurements"]) != len(self.centres_mhz):
            raise PlotError(f"{log} prints measurements = {self.figures['measurements']:g} "
                            f"after {len(self.centres_mhz)} measurement lines")
        self.code_f = int(self.figures["code_f"])
        self.code_q = int(self.figures["code_q"])
        if (self.code_f, self.code_q) not in self.measured:
            raise PlotError(f"{log}: no measurement at the trimmed codes {self.code_f}/{self.code_q}")

    def response(self, number):
        path = self.folder / f"response_{number:02d}.txt"
        try:
            return load(path)
        except TrimError as error:
            message = str(error)
            raise PlotError(message if str(path) in message else f"{path}: {message}") from None

    def trimmed(self):
        """Response at the trimmed codes, checked against the printed centre."""
        number = self.measured[self.code_f, self.code_q]
        response = self.response(number)
        if abs(response.centre_hz / 1e6 - self.figures["fc_mhz"]) > 0.01:
            raise PlotError(f"measurement {number} of {self.folder} reads {response.centre_hz / 1e6:.3f} MHz, "
                            f"the trim printed fc_mhz = {self.figures['fc_mhz']:.3f}")
        return number, response


def trimmed_response(runs, output, corners):
    trims = [TrimRun(runs, corner) for corner in corners]
    curves = [(trim, *trim.trimmed()) for trim in trims]

    # draw each response relative to its own peak
    figure, axes = plt.subplots(figsize=SIZE_IN)
    for trim, _, response in curves:
        axes.plot(response.frequency_hz / 1e6, response.magnitude_db - response.peak_db,
                  color=COLOURS.get(trim.corner), linewidth=1.2,
                  label=f"{corner_label(trim.corner)}, codes {trim.code_f}/{trim.code_q}, "
                        f"peak {response.peak_db:.1f} dB, bw {response.bandwidth_hz / 1e6:.1f} MHz")

    # shade where the -3 dB edges of a passband of 16 to 24 MHz centred on 400 MHz fall
    centre = search.TARGET_HZ / 1e6
    narrow, wide = (width / 2 for width in BANDWIDTH_LIMITS_MHZ)
    for low, high in ((centre - wide, centre - narrow), (centre + narrow, centre + wide)):
        axes.axvspan(low, high, color="0.85", zorder=0)
    axes.axhline(-10.0 * math.log10(2.0), color="black", linestyle=":", linewidth=0.8, zorder=0)
    axes.plot([], [], "s", color="0.85", label=f"-3 dB edges for {BANDWIDTH_LIMITS_MHZ[0]:g} to "
              f"{BANDWIDTH_LIMITS_MHZ[1]:g} MHz at {centre:g} MHz")
    axes.set_xlim(340, 460)
    axes.set_ylim(-30, 2)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("gain re peak (dB)")
    axes.set_title("Trimmed response, extracted core, nominal sample", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, loc="lower center")
    figure.tight_layout()
    save(figure, output / "trimmed_response.png")


def trim_convergence(runs, output, corners):
    trims = [TrimRun(runs, corner) for corner in corners]

    # draw the centre band and each search
    figure, axes = plt.subplots(figsize=SIZE_IN)
    centre = search.TARGET_HZ / 1e6
    band = centre * CENTRE_LIMIT_PCT / 100
    axes.axhspan(centre - band, centre + band, color="0.85", label=f"{centre:g} MHz +-{CENTRE_LIMIT_PCT:g} %")
    for trim in trims:
        numbers = np.arange(1, len(trim.centres_mhz) + 1)
        final = trim.measured[trim.code_f, trim.code_q]
        colour = COLOURS.get(trim.corner)
        axes.plot(numbers, trim.centres_mhz, "o-", color=colour, markersize=3, linewidth=0.8,
                  label=f"{corner_label(trim.corner)}, trimmed at measurement {final}")
        axes.plot([final], [trim.centres_mhz[final - 1]], "o", color=colour, markersize=7, fillstyle="none")
    axes.set_xlabel("AC measurement")
    axes.set_ylabel("measured centre (MHz)")
    axes.set_title("Trim search, extracted core, nominal sample", fontsize=10)
    axes.xaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    save(figure, output / "trim_convergence.png")


def response_family(runs, output, corner="tt"):
    trim = TrimRun(runs, corner)

    # the Q search starts with the first measurement off the starting Q code
    order = sorted(trim.measured, key=trim.measured.get)
    searched = [pair for pair in order if pair[1] != search.START_CODE_Q]
    if not searched:
        raise PlotError(f"{trim.folder}: no Q search measurements")
    code_f = searched[0][0]
    family = sorted(pair for pair in trim.measured if pair[0] == code_f)

    # draw the Q codes tried and the trimmed response
    figure, axes = plt.subplots(figsize=SIZE_IN)
    for pair in family:
        response = trim.response(trim.measured[pair])
        axes.plot(response.frequency_hz / 1e6, response.magnitude_db, linewidth=0.8,
                  label=f"Q code {pair[1]}, ripple {response.ripple_db:.2f} dB")
    _, response = trim.trimmed()
    axes.plot(response.frequency_hz / 1e6, response.magnitude_db, color="black", linewidth=1.6,
              label=f"trimmed, {trim.code_f}/{trim.code_q}")
    axes.set_xlim(340, 460)
    axes.set_ylim(-30, 10)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("gain (dB)")
    axes.set_title(f"Q search at centre code {code_f}, {corner_label(corner)}, extracted core", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6)
    figure.tight_layout()
    save(figure, output / "response_tt.png")


def load_dr_bench():
    """The dr bench's own window and tones, so that the spectrum is cut exactly as it is there."""
    path = PROJECT_ROOT / "benches" / "dr.py"
    spec = importlib.util.spec_from_file_location("dr_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def two_tone(runs, output, corner="tt"):
    bench = load_dr_bench()
    folder = run_folder(runs, "dr", corner)
    log = folder / "command.log"
    text = read_text(log)
    print(f"  reading {log}", flush=True)
    levels = [tuple(float(value) for value in match.groups()) for match in map(TWO_TONE.match, text.splitlines())
              if match]
    if not levels:
        raise PlotError(f"{log} holds no two-tone lines")
    figures = printed_figures(text)
    if "dr_db" not in figures:
        raise PlotError(f"{log} does not print dr_db (a failed dr run?)")
    input_mv, _, im3_dbc = min(levels, key=lambda level: abs(level[2] - TARGET_DBC))

    # cut the window of the bench and take its spectrum
    data = read_columns(folder / f"two_tone_{input_mv:.1f}mV.txt", 10)
    time, signal = data[:, 0], data[:, 1]
    count = round(bench.WINDOW_S / bench.STEP_S)
    window = signal[time >= bench.SETTLE_S - 1e-15][:count]
    if window.size != count:
        raise PlotError(f"{path} gives {window.size} samples in the window, not {count}")
    spectrum = np.abs(np.fft.rfft(window)) * 2.0 / count
    frequency = np.arange(spectrum.size) / bench.WINDOW_S
    if not np.all(spectrum > 0.0):
        raise PlotError(f"{path}: the spectrum has an empty bin")
    level_dbv = 20.0 * np.log10(spectrum)

    # check the file against the IM3 that the bench printed
    def bin_of(hertz):
        return round(hertz * bench.WINDOW_S)

    tone = 0.5 * sum(spectrum[bin_of(f)] for f in bench.TONES_HZ)
    product = max(spectrum[bin_of(f)] for f in bench.PRODUCTS_HZ)
    measured_dbc = 20.0 * math.log10(product / tone)
    if abs(measured_dbc - im3_dbc) > 0.1:
        raise PlotError(f"{path} gives IM3 {measured_dbc:.2f} dBc, the bench printed {im3_dbc:.1f} dBc")

    # draw the bins around the tones
    figure, axes = plt.subplots(figsize=SIZE_IN)
    shown = (frequency >= 360e6) & (frequency <= 440e6)
    floor = level_dbv[shown].min() - 10.0
    axes.vlines(frequency[shown] / 1e6, floor, level_dbv[shown], color="tab:blue", linewidth=1.0)
    axes.plot(frequency[shown] / 1e6, level_dbv[shown], "o", color="tab:blue", markersize=2.5)
    for hertz in bench.PRODUCTS_HZ:
        axes.annotate("IM3", (hertz / 1e6, level_dbv[bin_of(hertz)]), textcoords="offset points", xytext=(0, 5),
                      ha="center", fontsize=7)
    axes.set_ylim(bottom=floor)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("output, differential (dBV peak)")
    axes.set_title(f"Two tones of {input_mv:.1f} mV at the input, IM3 {im3_dbc:.1f} dBc, {corner_label(corner)}, "
                   "extracted core", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    save(figure, output / "two_tone.png")


def step_response(runs, output, corner="ss"):
    folder = run_folder(runs, "step", corner)
    log = folder / "run.log"
    text = read_text(log)
    print(f"  reading {log}", flush=True)
    ratios = {int(match.group(1)): float(match.group(2)) for match in map(STEP_LINE.match, text.splitlines())
              if match}
    if sorted(ratios) != [0, 63]:
        raise PlotError(f"{log} reports centre codes {sorted(ratios)}, not 0 and 63")

    # mark the deck's two windows, which overlap
    figure, axes = plt.subplots(figsize=SIZE_IN)
    for start, stop, name, height in ((30, 172, "early", 0.02), (150, 292, "late", 0.08)):
        axes.axvspan(start, stop, color="0.85", alpha=0.5)
        axes.text(0.5 * (start + stop), height, name, transform=axes.get_xaxis_transform(), ha="center", fontsize=7)

    # draw both centre codes
    for code_f, colour in ((0, "tab:blue"), (63, "tab:red")):
        data = read_columns(folder / f"step_code_{code_f}.txt", 2, rows=100)
        axes.plot(data[:, 0] * 1e9, data[:, 1] * 1e3, color=colour, linewidth=0.5,
                  label=f"centre code {code_f}, largest late/early {ratios[code_f]:.3f}")
    axes.set_xlim(0, 295)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("output, differential (mV)")
    axes.set_title(f"Step at Q code 31, {corner_label(corner)}, extracted core, nominal sample", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    save(figure, output / "step_q31.png")


def read_centres(path):
    text = read_text(path)
    print(f"  reading {path}", flush=True)
    rows = list(csv.reader(text.splitlines()))
    if not rows or [field.strip() for field in rows[0]] != MODEL_COLUMNS:
        raise PlotError(f"{path}: the header is not {','.join(MODEL_COLUMNS)}")
    table = []
    for number, row in enumerate(rows[1:], start=2):
        try:
            code_f, code_q, transistor, model = (float(field) for field in row)
        except ValueError:
            raise PlotError(f"{path}, line {number}: expected four numbers, found {','.join(row)!r}") from None
        if not (math.isfinite(transistor) and math.isfinite(model) and transistor > 0 and model > 0):
            raise PlotError(f"{path}, line {number}: a centre is not a finite positive frequency")
        table.append((int(code_f), int(code_q), transistor, model))
    if not table:
        raise PlotError(f"{path} holds no rows")
    return table


def centre_over_codes(runs, output, corners):
    tables = [(corner, read_centres(run_folder(runs, "model", corner) / "centres.csv")) for corner in corners]

    # draw the centres and the model error at each visited pair
    figure, (centres, errors) = plt.subplots(2, 1, figsize=SIZE_IN, sharex=True, height_ratios=(2, 1))
    for corner, table in tables:
        colour = COLOURS.get(corner)
        code_f = np.array([row[0] for row in table])
        transistor = np.array([row[2] for row in table])
        model = np.array([row[3] for row in table])
        centres.plot(code_f, transistor, "o", color=colour, markersize=3.5)
        centres.plot(code_f, model, "x", color=colour, markersize=5)
        centres.plot([], [], "s", color=colour, label=corner_label(corner))
        errors.plot(code_f, 100.0 * (model / transistor - 1.0), "o", color=colour, markersize=3)

    # mark the limit of the model error
    for sign in (1, -1):
        errors.axhline(sign * MODEL_LIMIT_PCT, color="black", linestyle=":", linewidth=1.0)
    errors.text(0.99, MODEL_LIMIT_PCT, f"+-{MODEL_LIMIT_PCT:g} %", transform=errors.get_yaxis_transform(),
                ha="right", va="bottom", fontsize=6)
    largest = max(abs(100.0 * (row[3] / row[2] - 1.0)) for _, table in tables for row in table)
    span = max(1.5 * MODEL_LIMIT_PCT, 1.2 * largest)
    errors.set_ylim(-span, span)
    centres.set_ylabel("centre (MHz)")
    centres.set_title("Centre at the codes the trim visits, Verilog-A model and extracted core", fontsize=9)
    centres.grid(True, linewidth=0.3)
    centres.plot([], [], "o", color="black", markersize=3.5, label="extracted core")
    centres.plot([], [], "x", color="black", markersize=5, label="model")
    low, high = centres.get_ylim()
    centres.set_ylim(low, high + 0.3 * (high - low))
    centres.legend(fontsize=6, ncol=5, loc="upper center", handletextpad=0.3, columnspacing=1.0)
    errors.set_xlabel("centre code (every Q code visited)")
    errors.set_ylabel("model error (%)")
    errors.xaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
    errors.grid(True, linewidth=0.3)
    figure.tight_layout()
    save(figure, output / "centre_over_codes.png")


FIGURES = {
    "trimmed_response": lambda options: trimmed_response(options.runs, options.output, options.corners),
    "trim_convergence": lambda options: trim_convergence(options.runs, options.output, options.corners),
    "response_tt": lambda options: response_family(options.runs, options.output),
    "two_tone": lambda options: two_tone(options.runs, options.output),
    "step_q31": lambda options: step_response(options.runs, options.output),
    "centre_over_codes": lambda options: centre_over_codes(options.model_runs, options.output, options.corners),
}


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from the signoff sim runs.")
    parser.add_argument("--runs", type=Path, default=PROJECT_ROOT / "build" / "plots",
                        help="folder of the signoff sim runs (default %(default)s)")
    parser.add_argument("--model-runs", type=Path, default=PROJECT_ROOT / "build" / "records",
                        help="folder of the model bench runs (default %(default)s)")
    parser.add_argument("--output", type=Path, default=PROJECT_ROOT / "doc",
                        help="folder for the PNGs (default %(default)s)")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), help="corners of the trim and model plots")
    parser.add_argument("--only", nargs="+", choices=sorted(FIGURES), help="draw these figures alone")
    options = parser.parse_args()

    # draw each figure whose inputs are complete, and fail on any other
    failed = []
    for name in options.only or FIGURES:
        print(f"{name}:", flush=True)
        try:
            FIGURES[name](options)
        except PlotError as error:
            print(f"  not drawn: {error}", flush=True)
            failed.append(f"{name}: {error}")
    if failed:
        for line in failed:
            print(f"plots failed: {line}", file=sys.stderr)
        return 1
    print("plots done")
    return 0


if __name__ == "__main__":
    sys.exit(main())

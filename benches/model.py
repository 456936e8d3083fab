"""Model against transistors"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

PROJECT_ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(PROJECT_ROOT))

from trim import search  # noqa: E402
from trim.gain import GainError  # noqa: E402
from trim.ngspice import ERROR_PATTERN  # noqa: E402
from trim.response import SWEEP, TrimError, load  # noqa: E402
from trim.session import DEFAULT_FIXTURE, open_session  # noqa: E402

sys.path.insert(0, str(PROJECT_ROOT / "benches"))
from ai_bench import ring_down  # noqa: E402

OSDI = PROJECT_ROOT / "build" / "model" / "ai.osdi"
MACRO = PROJECT_ROOT / "spice" / "biequad_trim.spice"
CORE = PROJECT_ROOT / "spice" / "core.spice"
DACS = (PROJECT_ROOT / "spice" / "dac_f.spice", PROJECT_ROOT / "spice" / "dac_q.spice")
CENTRE_PINS = [f"f{bit}" for bit in range(6)]
Q_PINS = [f"q{bit}" for bit in range(5)]

# Fit points: the centre codes at the reference Q code, and the Q codes at the reference centre code
FIT_CODES_F = (0, 32, 63)
FIT_CODES_Q = (0, 31)
REFERENCE_F, REFERENCE_Q = 32, 16
FIT_POINTS, FIT_START_HZ, FIT_STOP_HZ = 351, 250e6, 600e6
PARAMETERS = ("inv_l", "rs", "cnode", "g")
MARKER = "vmodel_marker"
MACRO_MARKER = "vmodel_macro_marker"


class BenchError(TrimError):
    """A model run that cannot give a figure."""


def run(deck, text, workdir):
    """Run one batch deck in the work folder; fail on an error line or a non-zero exit."""
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, capture_output=True, text=True)
    log = done.stdout + done.stderr
    deck.with_suffix(".log").write_text(log)
    faults = [line for line in log.splitlines() if ERROR_PATTERN.search(line)]
    if done.returncode != 0 or faults:
        raise BenchError(f"ngspice failed on {deck.name}: {(faults or [f'exit {done.returncode}'])[0].strip()}")
    return log


def macro_lines(*names):
    """Instance lines of the macro, so that the block bench wires bias, DACs and core as the macro does."""
    text = MACRO.read_text()
    lines = []
    for name in names:
        match = re.search(rf"^{name}\s.*$", text, re.M | re.I)
        if not match:
            raise BenchError(f"no instance {name} in {MACRO}")
        lines.append(match.group(0))
    return "\n".join(lines)


def fixture_nodesets():
    """The AC fixture's nodesets, moved from the macro instance to the top level."""
    text = re.sub(r"\n\+", " ", DEFAULT_FIXTURE.read_text())
    lines = [line.replace("xdut.", "") for line in text.splitlines() if line.lower().startswith(".nodeset")]
    if not lines:
        raise BenchError(f"no .nodeset in {DEFAULT_FIXTURE}")
    return "\n".join(lines)


def coupling_lines():
    lines = re.findall(r"^xc12[pn] .*cap_cmim.*$", CORE.read_text(), re.M)
    if len(lines) != 2:
        raise BenchError(f"expected the two C12 capacitors in {CORE}, found {len(lines)}")
    return lines


def code_sources(code_f, code_q, vdd):
    lines = [f"v{pin} {pin} vss dc {vdd if code_f >> bit & 1 else 0}" for bit, pin in enumerate(CENTRE_PINS)]
    lines += [f"v{pin} {pin} vss dc {vdd if code_q >> bit & 1 else 0}" for bit, pin in enumerate(Q_PINS)]
    return "\n".join(lines)


# Resonator A as the macro drives it, with resonator B's ports held at AC ground and the other
# bias outputs sunk to vss. The current into the holds gives the coupling of the drawn core, C12
# and its wiring, which the fit takes off, since the model filter adds the coupling itself. A lone
# C12 in the same deck tells the device from its wiring.
BLOCK_DECK = """* resonator A through the macro's bias and DACs
.include {header}
.include {netlist}
.include {dac_f}
.include {dac_q}
vground vss 0 dc 0
vsup vdd vss dc {vdd}
{codes}
{instances}
vsink_gm ibf_gm vss dc 0
vsink_gmd ibf_gmdummy vss dc 0
vsink_buf ibuf vss dc 0
vsink_bufd ibufd vss dc 0
{holds}
{extra}
{nodesets}
.option method=gear reltol=1e-4
.control
op
echo "level_p = $&v(pa)"
echo "level_n = $&v(na)"
{control}
.endc
.end
"""

# Port admittance, and at the reference codes the port's noise current over the band
PORT_EXTRA = """iport pa na dc 0 ac 1
vcoupling coupling vss dc 0 ac 1
{coupling}"""
PORT_CONTROL = """ac lin {points} {start:g} {stop:g}
wrdata {record} v(pa)-v(na) i(vcoupling) i(vholdp) i(vholdn)"""
NOISE_CONTROL = """noise v(pa, na) iport lin 21 390meg 410meg
setplot noise1
let noise_density = mean(inoise_spectrum^2)
echo "noise_in_sq = $&noise_density"
"""

# Ring-down from a kick at the reference codes, for the loss against amplitude
RING_EXTRA = "ikick pa na dc 0 pulse(0 1.5m 1n 20p 20p 100p 1)"
RING_CONTROL = """save v(pa) v(na)
tran 10p {stop:g}
linearize v(pa) v(na)
wrdata {record} v(pa)-v(na)"""
RING_STOP_S = 80e-9
RING_AMPLITUDES_V = (0.1, 0.2)


def port_fit(path):
    """Fit Y = sC + G + 1/(sL + Rs) to the port admittance of resonator A, C12 taken off.

    The source pulls 1 A out of pa, so the port impedance is -(v(pa) - v(na)). The fit is linear
    in Y (b0 + s) = a0 + a1 s + a2 s^2, scaled to 400 MHz and 100 uS so that it is well posed.
    """
    data = np.loadtxt(path, ndmin=2)
    if data.shape != (FIT_POINTS, 12) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name} holds {data.shape} values, not {FIT_POINTS} rows of 12")
    frequency = data[:, 0]
    difference = data[:, 1] + 1j * data[:, 2]
    device = -(data[:, 4] + 1j * data[:, 5])
    coupling = (data[:, 7] + 1j * data[:, 8] - data[:, 10] - 1j * data[:, 11]) / difference
    admittance = -1.0 / difference - 0.5 * coupling

    omega, siemens = 2.0 * math.pi * 400e6, 1e-4
    s = 2j * math.pi * frequency / omega
    y = admittance / siemens
    weight = 1.0 / np.abs(y)
    matrix = np.column_stack([y, -np.ones_like(s), -s, -s ** 2]) * weight[:, None]
    target = -y * s * weight
    solution = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]), np.concatenate([target.real, target.imag]),
                               rcond=None)[0]
    b0, a0, a1, a2 = solution[0] * omega, solution[1] * siemens * omega, solution[2] * siemens, solution[3] * siemens / omega
    capacitance = a2
    conductance = a1 - capacitance * b0
    inverse_inductance = a0 - conductance * b0
    resistance = b0 / inverse_inductance
    if not capacitance > 0.0 or not inverse_inductance > 0.0:
        raise BenchError(f"{path.name}: the port does not fit an inductor and a capacitor "
                         f"(C={capacitance:.3g} F, 1/L={inverse_inductance:.3g} /H)")

    fitted = 2j * math.pi * frequency * capacitance + conductance + 1.0 / (2j * math.pi * frequency / inverse_inductance + resistance)
    residual = float(np.max(np.abs(fitted - admittance) / np.abs(admittance)))
    capacitances = [float(np.median(y.imag / (2.0 * math.pi * frequency))) for y in (device, coupling)]
    return dict(inv_l=inverse_inductance, rs=resistance, cnode=2.0 * capacitance, g=conductance), residual, capacitances


def line_fit(codes, values):
    slope, intercept = np.polyfit(np.array(codes, dtype=float), np.array(values, dtype=float), 1)
    return float(intercept), float(slope)


HOLDS = """vholdp pb holdp dc 0
vholdn nb holdn dc 0
choldp holdp vss 1
choldn holdn vss 1"""


def other_side(text):
    """The same lines with resonator B's ports in place of A's and A's in place of B's."""
    return re.sub(r"\b([pn])([ab])\b", lambda match: match.group(1) + ("b" if match.group(2) == "a" else "a"), text)


def block_runner(header, netlist, workdir, vdd):
    """A function that runs one block deck at a pair of codes and returns its log.

    Side "a" drives resonator A and holds B, side "b" the reverse.
    """
    instances = macro_lines("xbias", "xdacf", "xdacq", "xcore")
    nodesets = fixture_nodesets()

    def block(name, code_f, code_q, extra, control, side="a"):
        holds = HOLDS
        if side == "b":
            holds, extra, control = other_side(holds), other_side(extra), other_side(control)
        return run(workdir / f"{name}.sp",
                   BLOCK_DECK.format(header=header, netlist=netlist, dac_f=DACS[0], dac_q=DACS[1], vdd=vdd,
                                     codes=code_sources(code_f, code_q, vdd), instances=instances, holds=holds,
                                     extra=extra, nodesets=nodesets, control=control), workdir)
    return block


def lone_c12():
    line = coupling_lines()[0].replace("xc12p pa pb", "xc12ref coupling vss", 1)
    if "coupling vss" not in line:
        raise BenchError("the C12 line of spice/core.spice does not join pa to pb")
    return line


def port_values(header, netlist, workdir, vdd, code_f, code_q, side):
    """Port elements of one resonator at one pair of codes, the other held at AC ground."""
    block = block_runner(header, netlist, workdir, vdd)
    record = workdir / f"port_{side}_{code_f}_{code_q}.txt"
    if record.exists():
        record.unlink()
    control = PORT_CONTROL.format(points=FIT_POINTS, start=FIT_START_HZ, stop=FIT_STOP_HZ, record=record)
    block(f"port_{side}_{code_f}_{code_q}", code_f, code_q, PORT_EXTRA.format(coupling=lone_c12()), control, side)
    return port_fit(record)[0]


def fit_parameters(header, netlist, workdir, vdd, report=print):
    """Fit the port of one ai at this corner from resonator A at the fit codes.

    Each port element is its value at the reference codes times a line in the centre code and a
    line in the Q code: X = (X0 + Xf code_f) (1 + Xq (code_q - 16)).
    """
    block = block_runner(header, netlist, workdir, vdd)

    # port admittance at each fit point
    fits, levels, residuals = {}, [], []
    pairs = [(code, REFERENCE_Q) for code in FIT_CODES_F] + [(REFERENCE_F, code) for code in FIT_CODES_Q]
    for code_f, code_q in pairs:
        record = workdir / f"port_{code_f}_{code_q}.txt"
        if record.exists():
            record.unlink()
        control = PORT_CONTROL.format(points=FIT_POINTS, start=FIT_START_HZ, stop=FIT_STOP_HZ, record=record)
        log = block(f"port_{code_f}_{code_q}", code_f, code_q, PORT_EXTRA.format(coupling=lone_c12()), control)
        found = dict(re.findall(r"^(level_[pn]) = ([-+0-9.eE]+)$", log, re.M))
        if "level_p" not in found or "level_n" not in found:
            raise BenchError(f"port_{code_f}_{code_q}: no node levels in the log")
        levels += [float(found["level_p"]), float(found["level_n"])]
        values, residual, (device_c, coupling_c) = port_fit(record)
        if (code_f, code_q) == (REFERENCE_F, REFERENCE_Q):
            coupling = dict(device=device_c, total=coupling_c)
        fits[code_f, code_q] = values
        residuals.append(residual)
        report(f"port at centre code {code_f:2d}, Q code {code_q:2d}: 1/L={values['inv_l'] / 1e6:.4f}/uH "
               f"Rs={values['rs']:.1f} ohm Cnode={values['cnode'] * 1e15:.1f} fF G={values['g'] * 1e6:+.2f} uS "
               f"(fit within {residual * 100:.2f} %)")

    parameters = {"code_q_ref": REFERENCE_Q, "level": float(np.mean(levels))}
    reference = fits[REFERENCE_F, REFERENCE_Q]
    for name in PARAMETERS:
        intercept, slope = line_fit(FIT_CODES_F, [fits[code, REFERENCE_Q][name] for code in FIT_CODES_F])
        low, high = (fits[REFERENCE_F, code][name] for code in FIT_CODES_Q)
        parameters[f"{name}0"] = intercept
        parameters[f"{name}_f"] = slope
        parameters[f"{name}_q"] = (high - low) / (FIT_CODES_Q[1] - FIT_CODES_Q[0]) / reference[name]
    report(f"coupling of the drawn core: {coupling['total'] * 1e15:.2f} fF per side, "
           f"of which the C12 device {coupling['device'] * 1e15:.2f} fF")
    return parameters, reference, coupling, max(residuals)


def fit_large_signal(header, netlist, workdir, vdd, parameters, coupling, codes, report=print):
    """Add the port's noise current and cubic loss, measured at the codes the trim chose."""
    block = block_runner(header, netlist, workdir, vdd)
    code_f, code_q = codes

    # noise current over the band, referred to the port
    log = block("noise", code_f, code_q, PORT_EXTRA.format(coupling=lone_c12()), NOISE_CONTROL)
    found = re.search(r"^noise_in_sq = ([-+0-9.eE]+)$", log, re.M)
    if not found or not float(found.group(1)) > 0.0:
        raise BenchError("the port noise is missing or not positive")
    parameters["noise_in_sq"] = float(found.group(1))
    report(f"port noise current at centre code {code_f}, Q code {code_q}: "
           f"{math.sqrt(parameters['noise_in_sq']) * 1e12:.2f} pA/rtHz")

    # cubic loss from the ring-down, G(v) = G + g3 v^2 across the port
    record = workdir / "ring.txt"
    if record.exists():
        record.unlink()
    block("ring", code_f, code_q, RING_EXTRA, RING_CONTROL.format(stop=RING_STOP_S, record=record))
    points = {amplitude: (centre, inverse_q) for amplitude, centre, inverse_q in ring_down(record)
              if amplitude in RING_AMPLITUDES_V}
    if any(points.get(amplitude, (None,))[0] is None for amplitude in RING_AMPLITUDES_V):
        raise BenchError("the ring-down did not span " + " and ".join(f"{a * 1e3:.0f} mV" for a in RING_AMPLITUDES_V))
    (small, (centre, inverse_small)), (large, (_, inverse_large)) = sorted(points.items())
    total_c = 0.5 * (model_value(parameters, "cnode", code_f, code_q) + coupling["total"])
    parameters["g3"] = 4.0 / 3.0 * (inverse_large - inverse_small) * 2.0 * math.pi * centre * total_c / (large ** 2 - small ** 2)
    report(f"ring-down: 1/Q {inverse_small:+.4f} at {small * 1e3:.0f} mV and {inverse_large:+.4f} at {large * 1e3:.0f} mV, "
           f"g3={parameters['g3'] * 1e6:+.1f} uA/V^3")


def model_value(parameters, name, code_f, code_q):
    """The model's equation for one parameter, as model/ai.va writes it."""
    return ((parameters[f"{name}0"] + parameters[f"{name}_f"] * code_f)
            * (1.0 + parameters[f"{name}_q"] * (code_q - REFERENCE_Q)))


def model_core(parameters, coupling, large_signal_codes):
    """The core subcircuit with both resonators from the model, the C12 of spice/core.spice and the
    measured wiring coupling beside it.

    Each resonator has its own card (ai_a, ai_b), so that a record can give them different samples.
    """
    card = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    wiring = coupling["total"] - coupling["device"]
    return (f"* core from the Verilog-A model of ai, noise and cubic loss fitted at centre code "
            f"{large_signal_codes[0]}, Q code {large_signal_codes[1]}\n"
            f".subckt core pa na pb nb pa2 na2 pb2 nb2 ibf ibq vdd vss\n"
            f"na pa na ibf ibq vdd vss ai_a code_f={{code_f}} code_q={{code_q}}\n"
            f"nb pb nb ibf ibq vdd vss ai_b code_f={{code_f}} code_q={{code_q}}\n"
            f"{MARKER} marker vss dc 0\n"
            + "\n".join(coupling_lines()) + "\n"
            f"cwiringp pa pb {wiring:.6g}\n"
            f"cwiringn na nb {wiring:.6g}\n"
            f".ends core\n"
            f".model ai_a ai {card}\n"
            f".model ai_b ai {card}\n")


def model_macro():
    """The macro without its DACs, whose outputs the model does not read; the bias outputs that fed
    them are sunk to vss."""
    text = MACRO.read_text()
    text, removed = re.subn(r"^xdac[fq] .*\n", "", text, flags=re.M | re.I)
    if removed != 2:
        raise BenchError(f"expected the two DAC instances in {MACRO}, found {removed}")
    sinks = ("vsink_ibf ibf vss dc 0\nvsink_ibqref ibqref vss dc 0\n"
             f"{MACRO_MARKER} macro_marker vss dc 0\n")
    text, ends = re.subn(r"^\.ends biequad_trim", sinks + ".ends biequad_trim", text, flags=re.M)
    if ends != 1:
        raise BenchError(f"no .ends biequad_trim in {MACRO}")
    return "* biequad_trim without its DACs, for the model filter\n" + text


# The model filter in the trim's AC fixture. Its core and macro come first, so that ngspice takes
# them over the later definitions, and the markers show that it did.
MODEL_DECK = """* biequad_trim with the core from the model
.control
pre_osdi {osdi}
.endc
.param code_f={code_f} code_q={code_q}
.include {header}
.include {core}
.include {macro}
.include {netlist}
.include {fixture}
.option method=gear reltol=1e-4
.control
{codes}
op
print i(v.xdut.xcore.{marker}) i(v.xdut.{macro_marker})
{sweep}
wrdata {record} mag(v(outp)-v(outn))
.endc
.end
"""


def model_response(header, netlist, core, macro, workdir, code_f, code_q, vdd):
    """AC response of the model filter at one pair of codes, checked as the trim checks its own."""
    record = workdir / f"model_{code_f}_{code_q}.txt"
    if record.exists():
        record.unlink()
    codes = [f"alter v{pin} dc={vdd if code_f >> bit & 1 else 0}" for bit, pin in enumerate(CENTRE_PINS)]
    codes += [f"alter v{pin} dc={vdd if code_q >> bit & 1 else 0}" for bit, pin in enumerate(Q_PINS)]
    codes.append(f"alter vsup dc={vdd}")
    log = run(workdir / f"model_{code_f}_{code_q}.sp",
              MODEL_DECK.format(osdi=OSDI, code_f=code_f, code_q=code_q, header=header, core=core,
                                macro=macro, netlist=netlist, fixture=DEFAULT_FIXTURE, codes="\n".join(codes),
                                marker=MARKER, macro_marker=MACRO_MARKER, sweep=SWEEP.command(), record=record),
              workdir)
    for name in (f"xcore.{MARKER}", MACRO_MARKER):
        if not re.search(rf"i\(v\.xdut\.{re.escape(name)}\)\s*=", log):
            raise BenchError(f"model_{code_f}_{code_q}: the fixture did not take the model filter ({name} missing)")
    return load(record)


def visited_responses(report):
    """Run the transistor trim and keep the response of every pair of codes it measured.

    A trim refused on its final gain has still visited its codes, so the comparison goes on and
    the refusal is printed. Any other failure ends the bench. Returns the responses by codes and
    the trimmed codes.
    """
    session = open_session()
    responses, last = {}, []

    def measure(code_f, code_q):
        responses[code_f, code_q] = session.measure_codes(code_f, code_q)
        last[:] = [code_f, code_q]
        return responses[code_f, code_q]

    try:
        result = search.trim(measure, report=report)
        report(f"transistor trim: code_f={result.code_f} code_q={result.code_q} {result.response.summary()}")
        return responses, (result.code_f, result.code_q)
    except GainError as error:
        report(f"transistor trim refused on its gain ({error}); its visited codes are compared, and the "
               f"last pair measured, code_f={last[0]} code_q={last[1]}, stands for its trimmed codes")
        return responses, tuple(last)


def main():
    parser = argparse.ArgumentParser(description="Fit the ai model at a corner and compare it with the transistors on the trim's codes.")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.2")))
    options = parser.parse_args()

    def report(line):
        print(line, flush=True)

    try:
        for name in ("header", "netlist", "workdir"):
            if not getattr(options, name):
                raise BenchError(f"no {name}: give --{name} or run under signoff")
        header, netlist = Path(options.header).resolve(), Path(options.netlist).resolve()
        workdir = Path(options.workdir).resolve()
        workdir.mkdir(parents=True, exist_ok=True)
        for path in (header, netlist, OSDI):
            if not path.is_file():
                raise BenchError(f"{path} does not exist" + (" (make model)" if path == OSDI else ""))
        os.environ.setdefault("SIGNOFF_HEADER", str(header))
        os.environ.setdefault("SIGNOFF_NETLIST", str(netlist))
        os.environ.setdefault("SIGNOFF_DIR", str(workdir))
        os.environ.setdefault("SIGNOFF_VDD", str(options.vdd))

        # fit the port from the transistor ai, and visit the codes with the transistor trim
        parameters, reference, coupling, residual = fit_parameters(header, netlist, workdir, options.vdd, report)
        responses, trimmed = visited_responses(report)

        # fit noise and cubic loss at the trimmed codes
        fit_large_signal(header, netlist, workdir, options.vdd, parameters, coupling, trimmed, report)
        core, macro = workdir / "model_core.spice", workdir / "model_macro.spice"
        core.write_text(model_core(parameters, coupling, trimmed))
        macro.write_text(model_macro())

        # compare the centres
        rows, worst = [], 0.0
        for (code_f, code_q), transistors in sorted(responses.items()):
            model = model_response(header, netlist, core, macro, workdir, code_f, code_q, options.vdd)
            error = (model.centre_hz / transistors.centre_hz - 1.0) * 100.0
            worst = max(worst, abs(error))
            rows.append((code_f, code_q, transistors.centre_hz / 1e6, model.centre_hz / 1e6))
            report(f"code_f={code_f:2d} code_q={code_q:2d}: transistors {transistors.centre_hz / 1e6:.2f} MHz, "
                   f"model {model.centre_hz / 1e6:.2f} MHz ({error:+.2f} %), "
                   f"bandwidth {transistors.bandwidth_hz / 1e6:.2f} and {model.bandwidth_hz / 1e6:.2f} MHz")
        if not rows:
            raise BenchError("the trim visited no codes")
        table = workdir / "centres.csv"
        table.write_text("code_f,code_q,transistor_mhz,model_mhz\n"
                         + "".join(f"{f},{q},{t:.4f},{m:.4f}\n" for f, q, t, m in rows))
    except TrimError as error:
        print(f"model failed: {error}", file=sys.stderr, flush=True)
        return 1

    # print the figures
    inductance = 1.0 / reference["inv_l"]
    q_inductor = 2.0 * math.pi * 400e6 * inductance / reference["rs"]
    print(f"l_nh = {inductance * 1e9:.2f}")
    print(f"rs_ohm = {reference['rs']:.2f}")
    print(f"q_inductor = {q_inductor:.2f}")
    print(f"cnode_ff = {reference['cnode'] * 1e15:.2f}")
    print(f"g_us = {reference['g'] * 1e6:.3f}")
    print(f"coupling_ff = {coupling['total'] * 1e15:.3f}")
    print(f"inv_l_per_code_pct = {parameters['inv_l_f'] / reference['inv_l'] * 100.0:.4f}")
    print(f"fit_residual_pct = {residual * 100.0:.3f}")
    print(f"codes_compared = {len(rows)}")
    print(f"fc_err_max_pct = {worst:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

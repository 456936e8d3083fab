"""Active inductor block bench"""

import argparse
import concurrent.futures
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from trim.ngspice import ERROR_PATTERN  # noqa: E402

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
UNIT_A = 10e-6 / 13
BASE_UNITS = 38
Q_BASE_UNITS = 4
Q_FIXED_A = 15e-6
Q_OUTPUT_SHARE = 0.5
# gm_in takes 6 of the 20 fingers of the centre DAC output mirror
INPUT_SHARE = 6 / 20
BUFFER_BIAS_A = 10e-6
CODES_F = (0, 32, 63)
CODES_Q = (0, 16, 31)
AMPLITUDES_V = (0.02, 0.1, 0.2, 0.3)
RING_CODES = (32, 8)

# Wiring of the drawn core on each resonator node, from its extraction (layout/core.tcl)
WIRE_F = 100e-15
NODES = ("p", "n", "xai.p2", "xai.n2")
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.M)

# Input transconductor (or its dummy) and buffer (or its dummy) on the port, as in the macro
LOADS = """iref_in vdd ibin dc {ibin}
iref_buf vdd ibuf dc {ibuf}
rsp sp 0 50
rsn sn 0 50
xgm sp sn p n ibin vdd 0 gm_in
xbuf p n bufp bufn ibuf vdd 0 buf
cloadp bufp 0 200f
cloadn bufn 0 200f"""

CONTROL = """{extra}
.option method=gear reltol=1e-4
.control
{control}
.endc
.end
"""

# One ai with the loads it carries in the macro, C12 to the other resonator taken as AC ground, and
# the drawn core's wiring, which the schematic of ai leaves to the extraction
DECK = """* ai block bench
.include {header}
.include {netlist}
vsup vdd 0 dc {{vdd}}
iref_f vdd ibf dc {ibf}
iref_q vdd ibq dc {{2*{ibq}}}
xbias ibf ibq vgn vgp vqp vref icma1 icma2 icmb1 icmb2 vdd 0 ai_bias
xai p n xai.p2 xai.n2 vgn vgp ibq vqp vref icma1 icma2 vdd 0 {cell}
""" + LOADS + """
xc12p p 0 cap_cmim w={c12_w} l={c12_w}
xc12n n 0 cap_cmim w={c12_w} l={c12_w}
cwirep p 0 {wire}
cwiren n 0 {wire}
cwirep2 xai.p2 0 {wire}
cwiren2 xai.n2 0 {wire}
""" + CONTROL

# Resonator A of the extracted core with the same loads, B's ports held at AC ground
CORE_DECK = """* resonator A of the extracted core
.include {header}
.include {core}
.include {netlist}
vsup vdd 0 dc {{vdd}}
iref_f vdd ibf dc {ibf}
iref_q vdd ibq dc {{2*{ibq}}}
xcore p n pb nb xcore.xa_p2 xcore.xa_n2 pb2 nb2 ibf ibq vdd 0 core
""" + LOADS + """
choldp pb 0 1
choldn nb 0 1
""" + CONTROL

OPERATING_CONTROL = """op
echo "dc_p = $&v(p)"
echo "dc_n = $&v(n)"
echo "dc_p2 = $&v(xai.p2)"
echo "dc_n2 = $&v(xai.n2)"
echo "dc_gate_n = $&v(xai.g1np)"
echo "dc_gate_p = $&v(xai.g1pp)"
echo "supply_a = $&i(vsup)"
"""

# The source pulls current out of p, so a resonance with positive loss shows a negative real part.
IMPEDANCE_EXTRA = "iac p n dc 0 ac 1"
IMPEDANCE_CONTROL = """op
ac lin 1401 200meg 900meg
let z = mag(v(p) - v(n))
meas ac f_peak max_at z
meas ac z_peak max z
let z_half = z_peak / sqrt(2)
meas ac f_low when z = z_half rise = 1
meas ac f_high when z = z_half fall = last
let q = f_peak / (f_high - f_low)
let z_real = real(v(p) - v(n))
meas ac r_peak find z_real at = f_peak
echo "f_peak = $&f_peak"
echo "r_peak = $&r_peak"
echo "q = $&q"
"""

# Drive one port through large capacitors and hold the other at AC ground.
NODE_EXTRA = """vacp sp1 0 dc 0 ac 0.5
vsensep sp1 sp2 dc 0
cbigp sp2 {near_p} 1
vacn sn1 0 dc 0 ac -0.5
vsensen sn1 sn2 dc 0
cbign sn2 {near_n} 1
choldp {far_p} 0 1
choldn {far_n} 0 1"""
NODE_CONTROL = """op
ac lin 1 400meg 400meg
let y = i(vsensep) / v({near_p})
let c_node = imag(y) / (2 * pi * 400e6)
let g_node = real(y)
echo "c_node = $&c_node"
echo "g_node = $&g_node"
"""

# Ring the resonator down from a kick, for its centre and loss against amplitude.
RING_EXTRA = "ikick p n dc 0 pulse(0 1.5m 1n 20p 20p 100p 1)"
RING_CONTROL = """tran 5p 260n
linearize v(p) v(n)
wrdata {path} v(p)-v(n)
"""


def currents(code_f, code_q):
    """Nominal DAC outputs: the Q DAC reference is the centre current plus the bias's fixed part."""
    ibf = UNIT_A * (BASE_UNITS + code_f)
    return ibf, (ibf + Q_FIXED_A) * (Q_BASE_UNITS + code_q) / 32.0 * Q_OUTPUT_SHARE


def coupling_width():
    match = re.search(r"^xc12p .* cap_cmim w=(\S+)", (ROOT / "spice" / "core.spice").read_text(), re.M)
    if not match:
        raise RuntimeError("no C12 in spice/core.spice")
    return match.group(1)


def run(deck, path):
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=path.parent)
    if done.returncode != 0 or "rror" in done.stdout + done.stderr:
        raise RuntimeError(f"ngspice failed on {path}: {(done.stderr or done.stdout).strip()[-400:]}")
    return {name: float(value) for name, value in FIGURE.findall(done.stdout)}


def probed_netlist(netlist, workdir):
    """Copy the cells with a 0 V source between each ai element and each resonator node it touches."""
    text = netlist.read_text()
    included = "".join(Path(path).read_text() for path in re.findall(r'^\.include\s+"?([^"\s]+)', text, re.M)) or text
    lines = included.splitlines()
    start = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt ai "))
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    probes, body = [], []
    for line in lines[start + 1:end]:
        fields = line.split()
        if not fields or not fields[0][0].lower() in "xcrm":
            body.append(line)
            continue
        for position, net in enumerate(fields[1:], start=1):
            if net in ("p", "n", "p2", "n2") and "=" not in net:
                tap = f"{fields[0]}_{position}"
                fields[position] = tap
                body.append(f"vprobe_{tap} {net} {tap} dc 0")
                probes.append((f"vprobe_{tap}", fields[0], net))
        body.append(" ".join(fields))
    copy = lines[:start + 1] + body + lines[end:]
    path = workdir / "probed_cells.spice"
    path.write_text("\n".join(copy) + "\n")
    return path, probes


def element_conductances(header, netlist, workdir, values):
    path, probes = probed_netlist(netlist, workdir)
    lines = ["op", "ac lin 1 {f0} {f0}".format(f0=values["f_peak"])]
    for source, element, net in probes:
        node = f"xai.{net}" if net in ("p2", "n2") else net
        lines.append(f"let g_{source} = real(i(v.xai.{source}) * conj(v({node}))) / mag(v({node}))^2")
        lines.append(f"echo \"g_{source} = $&g_{source}\"")
    figures = run(DECK.format(header=header, netlist=path, cell="ai", wire=WIRE_F, extra=IMPEDANCE_EXTRA,
                              control="\n".join(lines), c12_w=values["c12_w"], **values["bias"]),
                  workdir / "elements.sp")
    return [(element, net, figures.get(f"g_{source}")) for source, element, net in probes]


def pair_linearity(header, netlist, workdir, operating):
    """a3/a1 of one gyrator pair (NMOS and PMOS, split gates) from a DC sweep at its operating point."""
    text = netlist.read_text()
    included = "".join(Path(path).read_text() for path in re.findall(r'^\.include\s+"?([^"\s]+)', text, re.M)) or text
    nmos = re.search(r"^XMN1p \S+ \S+ (.*)$", included, re.M)
    pmos = re.search(r"^XMP1p \S+ \S+ (.*)$", included, re.M)
    if not nmos or not pmos:
        raise RuntimeError("no gyrator pair XMN1p/XMP1p in the ai netlist")
    path = workdir / "pair.txt"
    deck = (f"* gyrator pair sweep\n.include {header}\n"
            f"vsup vdd 0 dc {{vdd}}\nvnode node 0 dc {operating['dc_p2']}\nvin in 0 dc 0\n"
            f"egn gn 0 in 0 1\nvgn gn gnb dc {-operating['dc_gate_n']}\n"
            f"egp gp 0 in 0 1\nvgp gp gpb dc {-operating['dc_gate_p']}\n"
            f"XMN node gnb {nmos.group(1).replace('vss', '0')}\nXMP node gpb {pmos.group(1).replace('vss', '0')}\n"
            f".control\ndc vin -0.2 0.2 0.005\nwrdata {path} i(vnode)\n.endc\n.end\n")
    run(deck, workdir / "pair.sp")
    data = np.loadtxt(path)
    voltage, current = data[:, 0], data[:, 1]
    half = voltage >= -1e-12
    single = np.interp(voltage[half], voltage, current)
    mirrored = np.interp(-voltage[half], voltage, current)
    differential = voltage[half] * 2.0
    output = single - mirrored
    odd = np.polyfit(np.concatenate([-differential, differential]), np.concatenate([-output, output]), 5)
    a1, a3 = odd[4], odd[2]
    return a3 / a1


def ring_down(path):
    """Centre and 1/Q against the differential peak amplitude from a ring-down record."""
    data = np.loadtxt(path)
    time, signal = data[:, 0], data[:, 1]
    keep = time > 2e-9
    time, signal = time[keep], signal[keep]
    crossing = np.nonzero(np.signbit(signal[:-1]) != np.signbit(signal[1:]))[0]
    zeros = time[crossing] - signal[crossing] * (time[crossing + 1] - time[crossing]) / (signal[crossing + 1] - signal[crossing])
    if len(zeros) < 20:
        raise RuntimeError(f"ring-down gave only {len(zeros)} zero crossings")
    peaks, peak_times = [], []
    for first, second in zip(zeros[:-1], zeros[1:]):
        inside = (time >= first) & (time <= second)
        if inside.sum() < 3:
            continue
        peaks.append(np.abs(signal[inside]).max())
        peak_times.append(0.5 * (first + second))
    peaks, peak_times = np.array(peaks), np.array(peak_times)
    # Take whole periods, so that a small DC offset of the record does not bias the centre.
    frequency = 1.0 / (zeros[2:] - zeros[:-2])
    frequency_at = zeros[1:-1]
    results = []
    for amplitude in AMPLITUDES_V:
        if not peaks.min() <= amplitude <= peaks.max():
            results.append((amplitude, None, None))
            continue
        index = int(np.argmin(np.abs(peaks - amplitude)))
        low, high = max(index - 4, 0), min(index + 5, len(peaks))
        slope = np.polyfit(peak_times[low:high], np.log(peaks[low:high]), 1)[0]
        centre = np.interp(peak_times[index], frequency_at, frequency)
        results.append((amplitude, centre, -2.0 * slope / (2.0 * np.pi * centre)))
    return results


def main():
    parser = argparse.ArgumentParser(description="Resonance, loss, node capacitance and large-signal terms of one ai cell.")
    parser.add_argument("--header", help="deck header of the corner (not used by --ledger, which writes its own)")
    parser.add_argument("--netlist")
    parser.add_argument("--workdir")
    parser.add_argument("--extracted", help="extracted core netlist, for the same figures on resonator A of the drawn core")
    parser.add_argument("--ledger", action="store_true",
                        help="loss ledger of resonator A in the extracted core over seeded mismatch samples")
    parser.add_argument("--corner", choices=sorted(LEDGER_CORNERS), default="tt")
    parser.add_argument("--temp", type=float, help="temperature in C (default: the corner's)")
    parser.add_argument("--temps", help="temperatures in C, comma-separated, all in each seed's run")
    parser.add_argument("--vdd", type=float, help="supply in V (default: the corner's)")
    parser.add_argument("--seeds", type=int, default=10)
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--codes", default=",".join(map(str, LEDGER_CODES)),
                        help="trimmed centre and Q code, as 28,25, or one pair per temperature, as 40,23:53,31")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at a time, one thread each")
    parser.add_argument("--port2-current", type=float, default=0.0,
                        help="DC current in A driven into node p2 of resonator A and out of n2, to measure how much a "
                             "port offset moves 1/Q (such a run writes no window file)")
    parser.add_argument("--window", nargs="+", metavar="SUMMARY",
                        help=f"the Q code {TOP_Q_CODE} window sum over the {WINDOW_FILE} files of ledger runs")
    options = parser.parse_args()
    if options.window:
        try:
            return window_main([Path(path) for path in options.window])
        except LedgerError as error:
            print(f"window sum stopped: {error}", flush=True)
            return 1
    if not options.netlist or not options.workdir:
        parser.error("--netlist and --workdir are required outside --window")
    if options.ledger:
        if not options.extracted:
            parser.error("--ledger needs --extracted")
        if options.seeds < 2 or options.jobs < 1:
            parser.error("--ledger needs two seeds or more and one job or more")
        if options.temps:
            options.temperatures = [float(value) for value in options.temps.split(",")]
        else:
            options.temperatures = [options.temp if options.temp is not None else LEDGER_CORNERS[options.corner][3]]
        try:
            options.codes = parse_codes(options.codes, len(options.temperatures))
        except ValueError as error:
            parser.error(str(error))
        try:
            return ledger_main(options)
        except LedgerError as error:
            print(f"ledger stopped: {error}", flush=True)
            return 1
    if not options.header:
        parser.error("--header is required outside --ledger")
    workdir = Path(options.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(options.header).resolve(), Path(options.netlist).resolve()
    c12_w = coupling_width()

    def deck(code_f, code_q, extra, control):
        ibf, ibq = currents(code_f, code_q)
        return DECK.format(header=header, netlist=netlist, cell="ai", ibf=ibf, ibq=ibq, ibin=INPUT_SHARE * ibf,
                           ibuf=BUFFER_BIAS_A, c12_w=c12_w, wire=WIRE_F, extra=extra, control=control)

    # node levels at centre code 32, Q code 16
    operating = run(deck(32, 16, "", OPERATING_CONTROL), workdir / "operating.sp")
    print("node DC levels at centre code 32: " + " ".join(f"{name}={operating['dc_' + name]:.3f} V"
                                                      for name in ("p", "n", "p2", "n2")), flush=True)
    print(f"resonator with its loads: supply current {-operating['supply_a'] * 1e3:.3f} mA", flush=True)

    # centre and 1/Q over the codes
    for code_f in CODES_F:
        for code_q in CODES_Q:
            figures = run(deck(code_f, code_q, IMPEDANCE_EXTRA, IMPEDANCE_CONTROL), workdir / f"impedance_{code_f}_{code_q}.sp")
            if "f_peak" not in figures or "q" not in figures or "r_peak" not in figures:
                print(f"centre code {code_f}, Q code {code_q}: no resonance found", flush=True)
                return 1
            inverse_q = (1.0 if figures["r_peak"] < 0.0 else -1.0) / figures["q"]
            ibf, ibq = currents(code_f, code_q)
            print(f"centre code {code_f:2d}, Q code {code_q:2d}: ibf={ibf * 1e6:.1f} uA ibq={ibq * 1e6:.1f} uA "
                  f"f0={figures['f_peak'] / 1e6:.1f} MHz 1/Q={inverse_q:+.4f}"
                  f"{' (negative loss, grows)' if inverse_q < 0 else ''}", flush=True)

    # node capacitance per port
    for port, near, far in (("1", ("p", "n"), ("xai.p2", "xai.n2")), ("2", ("xai.p2", "xai.n2"), ("p", "n"))):
        names = dict(near_p=near[0], near_n=near[1], far_p=far[0], far_n=far[1])
        figures = run(deck(32, 16, NODE_EXTRA.format(**names), NODE_CONTROL.format(**names)), workdir / f"node_port{port}.sp")
        if "c_node" not in figures:
            print(f"port {port}: no node admittance", flush=True)
            return 1
        print(f"port {port} node at centre code 32, Q code 16: Cnode={figures['c_node'] * 1e15:.0f} fF "
              f"G={figures['g_node'] * 1e6:.1f} uS", flush=True)

    # conductance of every element on a node at f0
    resonance = run(deck(32, 16, IMPEDANCE_EXTRA, IMPEDANCE_CONTROL), workdir / "impedance_32_16.sp")
    ibf, ibq = currents(32, 16)
    values = dict(f_peak=resonance["f_peak"], c12_w=c12_w,
                  bias=dict(ibf=ibf, ibq=ibq, ibin=INPUT_SHARE * ibf, ibuf=BUFFER_BIAS_A))
    print(f"element conductance at f0 = {resonance['f_peak'] / 1e6:.1f} MHz (real power per |v|^2, positive is loss):", flush=True)
    totals = {}
    for element, net, conductance in element_conductances(header, netlist, workdir, values):
        if conductance is None:
            print(f"  {element} on {net}: not measured", flush=True)
            return 1
        totals[net] = totals.get(net, 0.0) + conductance
        print(f"  {element:8s} on {net:2s}: {conductance * 1e6:+8.2f} uS", flush=True)
    print("  sum per node: " + " ".join(f"{net}={total * 1e6:+.2f} uS" for net, total in totals.items()), flush=True)

    # gyrator pair linearity
    ratio = pair_linearity(header, netlist, workdir, operating)
    print(f"gyrator pair a3/a1 = {ratio:+.4f} /V^2 (differential gate volts, at its operating point)", flush=True)

    # centre and loss against amplitude
    ring_down_report(deck, workdir, "schematic")
    if options.extracted:
        extracted_report(header, netlist, Path(options.extracted).resolve(), workdir)
    return 0


def ring_down_report(deck, workdir, source):
    record = workdir / f"ring_{source.replace(' ', '_')}.txt"
    run(deck(*RING_CODES, RING_EXTRA, RING_CONTROL.format(path=record)), workdir / f"ring_{source.replace(' ', '_')}.sp")
    print(f"ring-down at centre code {RING_CODES[0]}, Q code {RING_CODES[1]} ({source}):", flush=True)
    reference = None
    for amplitude, centre, inverse_q in ring_down(record):
        if centre is None:
            print(f"ring-down at {amplitude * 1e3:.0f} mV: amplitude not reached", flush=True)
            continue
        if reference is None:
            reference = (centre, inverse_q)
        print(f"ring-down at {amplitude * 1e3:3.0f} mV differential: f0={centre / 1e6:.2f} MHz "
              f"shift={(centre - reference[0]) / 1e3:+.0f} kHz 1/Q={inverse_q:+.4f} change={inverse_q - reference[1]:+.4f}",
              flush=True)


def extracted_report(header, netlist, core, workdir):
    """Centre, 1/Q and ring-down of resonator A in the extracted core."""
    if not core.is_file():
        raise RuntimeError(f"no extracted core {core}; run make extracted")

    def deck(code_f, code_q, extra, control):
        ibf, ibq = currents(code_f, code_q)
        return CORE_DECK.format(header=header, core=core, netlist=netlist, ibf=ibf, ibq=ibq, ibin=INPUT_SHARE * ibf,
                                ibuf=BUFFER_BIAS_A, extra=extra, control=control)

    for code_f in CODES_F:
        for code_q in CODES_Q:
            figures = run(deck(code_f, code_q, IMPEDANCE_EXTRA, IMPEDANCE_CONTROL), workdir / f"core_{code_f}_{code_q}.sp")
            if "f_peak" not in figures or "q" not in figures or "r_peak" not in figures:
                raise RuntimeError(f"extracted core, centre code {code_f}, Q code {code_q}: no resonance found")
            inverse_q = (1.0 if figures["r_peak"] < 0.0 else -1.0) / figures["q"]
            print(f"extracted core, centre code {code_f:2d}, Q code {code_q:2d}: f0={figures['f_peak'] / 1e6:.1f} MHz "
                  f"1/Q={inverse_q:+.4f}{' (negative loss, grows)' if inverse_q < 0 else ''}", flush=True)
    ring_down_report(deck, workdir, "extracted core")


# Loss ledger of resonator A in the extracted core, over seeded mismatch samples

class LedgerError(RuntimeError):
    """A ledger figure that cannot be measured."""


# Corner: process, passives, supply and temperature, as in the sign-off corners
LEDGER_CORNERS = {"tt": ("tt", "typ", 1.2, 27.0), "ss": ("ss", "wcs", 1.08, 0.0), "ff": ("ff", "bcs", 1.32, 0.0)}
LEDGER_CODES = (28, 25)
TOP_Q_CODE = 31
TOP_Q_CENTRES = (0, 63)

# Window at the top Q code: the step bench's stability edge at 400 MHz and the under-coupled edge
NOMINAL_F0 = 400e6
STABILITY_EDGE = 0.0023
UNDER_COUPLED_R = 1.8
SIGMA_COUNT = 5
WINDOW_FILE = "qwindow.json"
MACRO = ROOT / "spice" / "biequad_trim.spice"
DACS = (ROOT / "spice" / "dac_f.spice", ROOT / "spice" / "dac_q.spice")
FIXTURE = ROOT / "benches" / "ac_fixture.sp"
NODE_LABELS = ("p", "n", "p2", "n2")
PARTNER = {"p": "n", "n": "p", "p2": "n2", "n2": "p2"}
HOLD_F, OPEN_F = 1.0, 1e-18
COARSE_SWEEP = "ac lin 121 200meg 800meg"
FINE_POINTS, FINE_SPAN = 241, 0.05
WRITE_CHUNK = 40

# Common-mode kick: a current step into both nodes of port 1, windows after the step
KICK_A = 2e-6
KICK_AT_S = 1e-9
KICK_STOP_S = 13e-9
KICK_STEP_S = 25e-12
KICK_EARLY_S = (1e-9, 4e-9)
KICK_LATE_S = (8e-9, 11e-9)
KICK_SETTLED_S = 7e-9

# Ledger terms in print order, with what each one is looked for as
TERMS = (
    ("gyrator NMOS drain", "an sg13_lv_nmos with its drain on the node and its gate on a g net"),
    ("gyrator PMOS drain", "an sg13_lv_pmos with its drain on the node and its gate on a g net"),
    ("self NMOS drain", "an sg13_lv_nmos with its drain on the node and its gate on an h net coupled from the node"),
    ("self PMOS drain", "an sg13_lv_pmos with its drain on the node and its gate on an h net coupled from the node"),
    ("cross NMOS drain", "an sg13_lv_nmos with its drain on the node and its gate on an h net coupled from the other node of the port"),
    ("cross PMOS drain", "an sg13_lv_pmos with its drain on the node and its gate on an h net coupled from the other node of the port"),
    ("Q NMOS drain", "an sg13_lv_nmos with its drain on the node and its gate on a q net"),
    ("Q PMOS drain", "an sg13_lv_pmos with its drain on the node and its gate on a q net"),
    ("gyrator NMOS gate network", "a cap_cmim from the node to a g net of an sg13_lv_nmos gate"),
    ("gyrator PMOS gate network", "a cap_cmim from the node to a g net of an sg13_lv_pmos gate"),
    ("self and cross NMOS gate network", "a cap_cmim from the node to an h net of sg13_lv_nmos gates"),
    ("self and cross PMOS gate network", "a cap_cmim from the node to an h net of sg13_lv_pmos gates"),
    ("Q NMOS gate network", "a cap_cmim from the node to a q net of an sg13_lv_nmos gate"),
    ("Q PMOS gate network", "a cap_cmim from the node to a q net of an sg13_lv_pmos gate"),
    ("sense resistor", "an rhigh from the node that leads to a net named sense"),
    ("self over cross NMOS", "the self and cross sg13_lv_nmos"),
    ("self over cross PMOS", "the self and cross sg13_lv_pmos"),
    ("Q pairs NMOS", "the Q sg13_lv_nmos"),
    ("Q pairs PMOS", "the Q sg13_lv_pmos"),
    ("gyrator NMOS excess phase", "the gyrator sg13_lv_nmos"),
    ("gyrator PMOS excess phase", "the gyrator sg13_lv_pmos"),
    ("macro loads", "the input transconductor and buffer on the port"),
    ("wiring and C12", "a parasitic capacitor or C12 on the node"),
    ("other", ""),
)
DRAIN_TERMS = tuple(name for name, _ in TERMS if name.endswith("drain"))
Q_PAIR_TERMS = ("Q pairs NMOS", "Q pairs PMOS")
OPERATING_VALUES = ("gds", "gjd", "cdd", "cjd", "cgdol")
OPERATING_LINE = re.compile(r"^@n\.xcore\.(\S+)\.nsg13_lv_[np]mos\[(\w+)\]\s*=\s*(\S+)\s*$", re.M)
MARKER_LINE = re.compile(r"^ledger point (\S+)\s*$", re.M)
TEMPERATURE_LINE = re.compile(r"Doing analysis at TEMP = ([-0-9.]+)")


def parse_codes(text, count):
    """Trimmed centre and Q codes, one pair per temperature."""
    pairs = []
    for item in text.split(":"):
        fields = item.split(",")
        if len(fields) != 2 or not all(field.strip().isdigit() for field in fields):
            raise ValueError(f"--codes takes centre,Q pairs separated by ':', not {item!r}")
        code_f, code_q = (int(field) for field in fields)
        if not (0 <= code_f <= 63 and 0 <= code_q <= 31):
            raise ValueError(f"--codes takes a centre code 0 to 63 and a Q code 0 to 31, not {item}")
        pairs.append((code_f, code_q))
    if len(pairs) == 1:
        pairs *= count
    if len(pairs) != count:
        raise ValueError(f"--codes gives {len(pairs)} code pairs for {count} temperatures")
    return pairs


def top_points(trimmed):
    """The top Q code at centre codes 0, the trimmed one and 63."""
    return [(centre, TOP_Q_CODE) for centre in sorted({*TOP_Q_CENTRES, trimmed[0]})]


def code_points(trimmed):
    """The trimmed codes and the top points, each pair once."""
    return list(dict.fromkeys([tuple(trimmed)] + top_points(trimmed)))


def point_tag(tag, pair):
    return f"{tag}_f{pair[0]}_q{pair[1]}"


def revision():
    """Short commit of the project, marked dirty where tracked files differ from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=ROOT,
                                check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                                 text=True, cwd=ROOT, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return commit + ("-dirty" if changed else "")


class Element:
    """One line of the core netlist: its name, terminal nets, model and fields."""

    def __init__(self, fields):
        self.fields = fields
        self.name = fields[0]
        letter = self.name[0]
        if letter == "x":
            named = [index for index, field in enumerate(fields) if "=" in field]
            model_index = (named[0] if named else len(fields)) - 1
            self.model = fields[model_index]
            self.positions = list(range(1, model_index))
        elif letter in "cr":
            self.model = "capacitor" if letter == "c" else "resistor"
            self.positions = [1, 2]
        else:
            raise LedgerError(f"unparsed element line in the core: {' '.join(fields)[:80]}")

    @property
    def nets(self):
        return [self.fields[position] for position in self.positions]

    @property
    def mos_type(self):
        return {"sg13_lv_nmos": "NMOS", "sg13_lv_pmos": "PMOS"}.get(self.model)


def joined_lines(path):
    lines = []
    for line in path.read_text().lower().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_core(path):
    """Ports and elements of the core subcircuit."""
    lines = joined_lines(path)
    start = next((index for index, line in enumerate(lines) if line.startswith(".subckt core ")), None)
    if start is None:
        raise LedgerError(f"no .subckt core line in {path}")
    end = next((index for index in range(start, len(lines)) if lines[index].startswith(".ends")), None)
    if end is None:
        raise LedgerError(f"no .ends after .subckt core in {path}")
    ports = [field for field in lines[start].split()[2:] if "=" not in field]
    elements = [Element(line.split()) for line in lines[start + 1:end] if line.split() and line[0] not in "*."]
    return ports, elements, lines[start], lines[start + 1:end]


def resonator_nodes(ports, elements, side):
    """Core-side names of the nodes p, n, p2 and n2 of resonator A or B."""
    nets = {net for element in elements for net in element.nets}
    nodes = {}
    for label in ("p", "n"):
        if f"{label}{side}" not in ports:
            raise LedgerError(f"no port {label}{side} on the .subckt core line")
        nodes[label] = f"{label}{side}"
    for label in ("p2", "n2"):
        port, inner = f"{label[0]}{side}2", f"x{side}_{label}"
        if port in ports:
            nodes[label] = port
        elif inner in nets:
            nodes[label] = inner
        else:
            raise LedgerError(f"neither a port {port} nor a net {inner} in the core netlist")
    return nodes


def read_macro():
    """Pins and element lines of the macro subcircuit."""
    lines = joined_lines(MACRO)
    start = next((index for index, line in enumerate(lines) if line.startswith(".subckt biequad_trim ")), None)
    end = next((index for index in range(start or 0, len(lines)) if lines[index].startswith(".ends")), None)
    if start is None or end is None:
        raise LedgerError(f"no .subckt biequad_trim ... .ends in {MACRO}")
    body = [line.split() for line in lines[start + 1:end] if line.split() and line[0] not in "*."]
    return lines[start].split()[2:], body


def fixture_nodesets():
    """The AC fixture's nodesets at the running state of the bias loop, moved to the top level."""
    lines = [line.replace("xdut.", "") for line in joined_lines(FIXTURE) if line.startswith(".nodeset")]
    if not lines:
        raise LedgerError(f"no .nodeset in {FIXTURE}")
    return lines


class Tap:
    """One terminal of one element on a resonator node, with the ledger terms it feeds."""

    def __init__(self, element, position, label, term, drain_term=None, driver=None, coupling=0):
        self.element, self.position, self.label = element, position, label
        self.term, self.drain_term, self.driver = term, drain_term, driver
        self.coupling = coupling
        self.source = None


def sense_path(element, node, elements):
    """True where a chain of rhigh from the node reaches a net named sense."""
    resistors = [other for other in elements if other.model == "rhigh"]
    reached, frontier = {node}, [net for net in element.nets[:2] if net != node]
    while frontier:
        net = frontier.pop()
        if "sense" in net:
            return True
        if net in reached or net in ("vdd", "vss"):
            continue
        reached.add(net)
        frontier += [other for resistor in resistors if net in resistor.nets[:2]
                     for other in resistor.nets[:2] if other != net]
    return False


def classify(elements, nodes, coupled):
    """Every terminal on the four nodes of one resonator, sorted into the ledger's terms.

    coupled maps the other resonator's port nodes, which C12 joins to this one, to their labels.
    """
    label_of = {net: label for label, net in nodes.items()}
    gate_types = {}
    for element in elements:
        if element.mos_type:
            gate_types.setdefault(element.nets[1], set()).add(element.mos_type)
    drivers = {}
    for element in elements:
        if element.model == "cap_cmim":
            for near, far in (element.nets[:2], element.nets[1::-1]):
                if near in label_of and far in gate_types:
                    drivers[far] = label_of[near]

    def gate_kind(net):
        match = re.search(r"(?:^|_)([ghq])\d[np][pn]$", net)
        return match.group(1) if match else None

    def gate_term(net, label):
        kind, types = gate_kind(net), gate_types.get(net, set())
        if drivers.get(net) != label or kind is None or len(types) != 1:
            return None
        return f"{dict(g='gyrator', h='self and cross', q='Q')[kind]} {next(iter(types))} gate network"

    taps = []
    for element in elements:
        for position in element.positions:
            net = element.fields[position]
            if net not in label_of:
                continue
            label = label_of[net]
            term, drain_term, driver, coupling = "other", None, None, 0
            if element.mos_type and position in (1, 3):
                other = element.fields[4 - position]
                gate, kind = element.fields[2], gate_kind(element.fields[2])
                driver = drivers.get(gate)
                if other in ("vdd", "vss") and kind and driver:
                    device = element.mos_type
                    if kind == "g" and driver not in (label, PARTNER[label]):
                        term, drain_term = f"gyrator {device} excess phase", f"gyrator {device} drain"
                    elif kind == "h" and driver in (label, PARTNER[label]):
                        role = "self" if driver == label else "cross"
                        term, drain_term = f"self over cross {device}", f"{role} {device} drain"
                    elif kind == "q" and driver == PARTNER[label]:
                        term, drain_term = f"Q pairs {device}", f"Q {device} drain"
            elif element.model == "cap_cmim" or element.model == "capacitor":
                far = element.fields[3 - position]
                wiring = element.model == "capacitor" or far in coupled
                term = gate_term(far, label) or ("wiring and C12" if wiring else "other")
                if far in coupled and label in ("p", "n"):
                    coupling = 1 if coupled[far] == label else -1
            elif element.model == "rhigh" and position in (1, 2):
                term = "sense resistor" if sense_path(element, net, elements) else "other"
            taps.append(Tap(element, position, label, term, drain_term, driver, coupling))
    return taps


def check_terms(taps, nodes):
    """Stop where a node lacks one of the core's ledger terms, naming what was looked for."""
    found = {(tap.label, name) for tap in taps for name in (tap.term, tap.drain_term) if name}
    for label in NODE_LABELS:
        for name, looked_for in TERMS:
            if name in ("other", "macro loads"):
                continue
            if (label, name) not in found:
                raise LedgerError(f"no {name} on node {label} ({nodes[label]}): looked for {looked_for}")


def probed_core(header_line, body, taps, path):
    """The core with a 0 V source between each resonator node and each element terminal on it."""
    by_element = {}
    for index, tap in enumerate(taps):
        tap.source = f"vledger{index}"
        by_element.setdefault(tap.element.name, []).append((index, tap))
    lines = [header_line]
    for line in body:
        fields = line.split()
        if not fields or fields[0] not in by_element:
            lines.append(line)
            continue
        for index, tap in by_element[fields[0]]:
            lines.append(f"{tap.source} {fields[tap.position]} ledger_tap{index} dc 0")
            fields[tap.position] = f"ledger_tap{index}"
        lines.append(" ".join(fields))
    lines.append(".ends core")
    path.write_text("* resonator core with ledger probes, written by benches/ai_bench.py --ledger\n"
                    + "\n".join(lines) + "\n")


def ledger_header(models, corner, seed, vdd, path):
    process, passives, _, _ = LEDGER_CORNERS[corner]
    path.write_text(f"* {corner} with mismatch, seed {seed}\n"
                    f".lib {models}/cornerMOSlv.lib mos_{process}_mismatch\n"
                    f".lib {models}/cornerRES.lib res_{passives}_mismatch\n"
                    f".lib {models}/cornerCAP.lib cap_{passives}_mismatch\n"
                    f".option seed={seed}\n.param vdd={vdd}\n")


class LedgerSetup:
    """Everything one seed's run needs: the probed core, the deck body and its control script."""

    def __init__(self, options, workdir):
        self.workdir = workdir
        self.corner = options.corner
        self.vdd = options.vdd if options.vdd else LEDGER_CORNERS[options.corner][2]
        self.temperatures = options.temperatures
        self.codes = options.codes
        self.port2_current = options.port2_current
        self.netlist = Path(options.netlist).resolve()
        core = Path(options.extracted).resolve()
        if not core.is_file():
            raise LedgerError(f"no extracted core {core}; run make extracted")
        self.ports, elements, header_line, body = read_core(core)
        self.nodes = {side: resonator_nodes(self.ports, elements, side) for side in "ab"}
        known = {net for side in "ab" for net in self.nodes[side].values()} | {"vdd", "vss"}
        for port in self.ports:
            if port not in known and not re.fullmatch(r"ib[fq][ab]?", port):
                raise LedgerError(f"core port {port} is no resonator node, bias port (ibf, ibq) or supply")
        self.taps = classify(elements, self.nodes["a"], {self.nodes["b"]["p"]: "p", self.nodes["b"]["n"]: "n"})
        check_terms(self.taps, self.nodes["a"])
        self.gyrators = {side: self.gyrator_devices(elements, side) for side in "ab"}
        self.probed = workdir / "probed_core.spice"
        probed_core(header_line, body, self.taps, self.probed)
        self.wire_macro()

    def wire_macro(self):
        """The macro's bias, DACs, core and loads at the top level, with probes on the core's bias
        pins and on every load pin on A's ports."""
        pins, body = read_macro()
        self.code_pins = {kind: sorted((pin for pin in pins if re.fullmatch(rf"{kind}\d", pin)), key=lambda pin: int(pin[1:]))
                          for kind in "fq"}
        if len(self.code_pins["f"]) != 6 or len(self.code_pins["q"]) != 5:
            raise LedgerError(f"the macro's pins hold {len(self.code_pins['f'])} centre and {len(self.code_pins['q'])} "
                              f"Q code pins (looked for f0 to f5 and q0 to q4)")
        cores = [fields for fields in body if fields[0] == "xcore"]
        if len(cores) != 1 or len(cores[0]) - 2 != len(self.ports):
            raise LedgerError(f"the macro has no xcore line with the core's {len(self.ports)} ports")
        self.pins = cores[0][1:-1]
        self.top = {side: {label: self.pins[self.ports.index(net)] if net in self.ports else f"xcore.{net}"
                           for label, net in self.nodes[side].items()} for side in "ab"}
        label_of = {side: {net: label for label, net in self.top[side].items() if not net.startswith("xcore.")}
                    for side in "ab"}
        self.instances, self.load_taps, self.load_taps_b, self.bias_probes = [], [], [], []
        for fields in body:
            fields = list(fields)
            named = [index for index, field in enumerate(fields) if "=" in field]
            for position in range(1, (named[0] if named else len(fields)) - 1):
                if fields[0] == "xcore" and re.fullmatch(r"ib[fq][ab]?", self.ports[position - 1]):
                    port = self.ports[position - 1]
                    self.instances.append(f"vledgerbias_{port} {fields[position]} ledger_bias_{port} dc 0")
                    self.bias_probes.append(port)
                    fields[position] = f"ledger_bias_{port}"
                elif fields[0] != "xcore" and fields[position] in label_of["a"]:
                    source = f"vledgerload{len(self.load_taps)}"
                    self.instances.append(f"{source} {fields[position]} ledger_load{len(self.load_taps)} dc 0")
                    self.load_taps.append((source, label_of["a"][fields[position]]))
                    fields[position] = f"ledger_load{len(self.load_taps) - 1}"
                elif fields[0] != "xcore" and fields[position] in label_of["b"]:
                    source = f"vledgerloadb{len(self.load_taps_b)}"
                    self.instances.append(f"{source} {fields[position]} ledger_loadb{len(self.load_taps_b)} dc 0")
                    self.load_taps_b.append((source, label_of["b"][fields[position]]))
                    fields[position] = f"ledger_loadb{len(self.load_taps_b) - 1}"
            self.instances.append(" ".join(fields))
        for side, taps in (("a", self.load_taps), ("b", self.load_taps_b)):
            labels = {label for _, label in taps}
            if labels != {"p", "n"}:
                raise LedgerError(f"the macro's loads on resonator {side.upper()} sit on {sorted(labels)}, not on "
                                  f"its port 1 (looked for instances on {self.top[side]['p']} and {self.top[side]['n']})")

    def gyrator_devices(self, elements, side):
        """Gyrator devices by transconductor (1 drives port 2, 2 drives port 1) and type."""
        nodes = self.nodes[side]
        groups = {}
        for element in elements:
            if not element.mos_type or not re.search(r"(?:^|_)g\d[np][pn]$", element.fields[2]):
                continue
            for label, net in nodes.items():
                if net in (element.fields[1], element.fields[3]):
                    stage = "1" if label in ("p2", "n2") else "2"
                    groups.setdefault((stage, element.mos_type), []).append((element.name, element.model))
        if sorted(groups) != [("1", "NMOS"), ("1", "PMOS"), ("2", "NMOS"), ("2", "PMOS")]:
            raise LedgerError(f"resonator {side.upper()}: no NMOS and PMOS gyrator devices on both ports "
                              f"(looked for sg13_lv_nmos and sg13_lv_pmos on g nets), found {sorted(groups)}")
        return groups

    def deck(self, seed):
        header = self.workdir / f"header_{seed}.spice"
        ledger_header(MODELS, self.corner, seed, self.vdd, header)
        a, b = self.top["a"], self.top["b"]
        lines = [f"* loss ledger, resonator A of the extracted core in the macro, {self.corner}, seed {seed}",
                 f".include {header}", f".include {self.probed}", f".include {self.netlist}",
                 f".include {DACS[0]}", f".include {DACS[1]}",
                 "vground vss 0 dc 0", "vsup vdd vss dc {vdd}"]
        lines += [f"v{pin} {pin} vss dc 0" for kind in "fq" for pin in self.code_pins[kind]]
        lines += ["rsp inp vss 50", "rsn inn vss 50", "cloadp outp vss 200f", "cloadn outn vss 200f"]
        lines += self.instances + fixture_nodesets()
        if self.port2_current:
            lines.append(f"ioffset2 {a['n2']} {a['p2']} dc {self.port2_current:g}")

        # KLU runs these sweeps about six times faster than the default solver at ss and 0 C, with
        # the same responses to 1e-8. It breaks .noise, which the ledger does not run.
        lines += [f"choldap {a['p']} vss {OPEN_F}", f"choldan {a['n']} vss {OPEN_F}",
                  f"choldbp {b['p']} vss {HOLD_F}", f"choldbn {b['n']} vss {HOLD_F}",
                  f"idrivea {a['n']} {a['p']} dc 0 ac 1", f"idriveb {b['n']} {b['p']} dc 0 ac 0",
                  f"ikickp vss {a['p']} dc 0 pwl(0 0 {KICK_AT_S:g} 0 {KICK_AT_S + 20e-12:g} {KICK_A:g})",
                  f"ikickn vss {a['n']} dc 0 pwl(0 0 {KICK_AT_S:g} 0 {KICK_AT_S + 20e-12:g} {KICK_A:g})",
                  ".option method=gear reltol=1e-4 klu", ".control", "set num_threads=1", self.control(seed),
                  ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def set_codes(self, code_f, code_q):
        return [f"alter @v{pin}[dc] = {self.vdd if code >> bit & 1 else 0}"
                for kind, code in (("f", code_f), ("q", code_q)) for bit, pin in enumerate(self.code_pins[kind])]

    def sweep(self, side, record, keep=None, near=None):
        """A fine sweep around the peak into a record, after a coarse one unless near names a
        variable that holds a peak close by; keep names a variable for this peak."""
        p, n = self.top[side]["p"], self.top[side]["n"]
        if near:
            lines = [f"let peak = ${near}"]
        else:
            lines = [COARSE_SWEEP, f"let z = mag(v({p}) - v({n}))", "let peak = -1", "meas ac peak max_at z",
                     "if peak < 201meg | peak > 799meg",
                     f"  echo \"ledger stop: no resonance of {side.upper()} within 200 to 800 MHz ({record.name})\"",
                     "  quit 1", "end"]
        lines += [f"let low = peak * {1 - FINE_SPAN}", f"let high = peak * {1 + FINE_SPAN}",
                  f"ac lin {FINE_POINTS} $&low $&high", f"wrdata {record} v({p}) - v({n})"]
        if keep:
            lines += [f"let z = mag(v({p}) - v({n}))", "let peak = -1", "meas ac peak max_at z",
                      f"set {keep} = \"$&peak\""]
        return lines + ["destroy all"]

    def point_operating(self, tag):
        """Node levels and the operating values the ledger splits its terms with."""
        lines = ["op", f"echo \"ledger point {tag}\""]
        for side in "ab":
            for label, net in self.top[side].items():
                lines.append(f"echo \"dc_{side}_{label} = $&v({net})\"")
        for port in self.bias_probes:
            lines.append(f"echo \"bias_{port} = $&i(vledgerbias_{port})\"")
        devices = {tap.element for tap in self.taps if tap.element.mos_type}
        for element in sorted(devices, key=lambda element: element.name):
            instance = f"@n.xcore.{element.name}.n{element.model}"
            lines.append("print " + " ".join(f"{instance}[{value}]" for value in OPERATING_VALUES))
        for side in "ab":
            for devices in self.gyrators[side].values():
                for name, model in devices:
                    lines.append(f"print @n.xcore.{name}.n{model}[gm] @n.xcore.{name}.n{model}[ids]")
        return lines + ["destroy all"]

    def point_ledger(self, tag):
        """Node voltages and every probe current at f0."""
        vectors = [f"v({net})" for net in self.top["a"].values()]
        vectors += [f"i(v.xcore.{tap.source})" for tap in self.taps]
        vectors += [f"i({source})" for source, _ in self.load_taps]
        lines = ["ac lin 1 $f0 $f0"]
        for chunk in range(0, len(vectors), WRITE_CHUNK):
            record = self.workdir / f"{tag}_ledger_{chunk // WRITE_CHUNK}.txt"
            lines.append(f"wrdata {record} " + " ".join(vectors[chunk:chunk + WRITE_CHUNK]))
        return lines + ["destroy all"]

    def drive(self, side):
        held, driven = ("b", "a") if side == "a" else ("a", "b")
        return [f"alter @idrive{driven}[acmag] = 1", f"alter @idrive{held}[acmag] = 0",
                f"alter chold{driven}p = {OPEN_F}", f"alter chold{driven}n = {OPEN_F}",
                f"alter chold{held}p = {HOLD_F}", f"alter chold{held}n = {HOLD_F}"]

    def point_loads_b(self, tag):
        """B's port voltages and the currents into its macro loads at A's f0, with B driven."""
        b = self.top["b"]
        vectors = [f"v({b['p']})", f"v({b['n']})"] + [f"i({source})" for source, _ in self.load_taps_b]
        return ["ac lin 1 $f0 $f0", f"wrdata {self.workdir / f'{tag}_loads_b.txt'} " + " ".join(vectors),
                "destroy all"]

    def control(self, seed):
        lines = []
        for index, temperature in enumerate(self.temperatures):
            tag = f"s{seed}_t{index}"
            lines.append(f"option temp={temperature}")
            for pair in code_points(self.codes[index]):
                point = point_tag(tag, pair)
                lines += self.set_codes(*pair) + self.point_operating(point)
                lines += self.sweep("a", self.workdir / f"{point}_a.txt", keep="f0")
                lines += self.point_ledger(point) + self.drive("b")
                if pair == self.codes[index]:
                    lines += self.sweep("b", self.workdir / f"{point}_b.txt", near="f0")
                lines += self.point_loads_b(point) + self.drive("a")
        a = self.top["a"]
        saved = " ".join(f"v({net})" for net in a.values())
        lines += [f"save {saved}"]
        for index, temperature in enumerate(self.temperatures):
            tag = f"s{seed}_t{index}"
            lines += [f"option temp={temperature}"] + self.set_codes(*self.codes[index])
            lines += [f"tran {KICK_STEP_S:g} {KICK_STOP_S:g} 0 {KICK_STEP_S:g}",
                      f"linearize {saved}", f"wrdata {self.workdir / f'{tag}_kick.txt'} {saved}", "destroy all"]
        return "\n".join(lines)


def run_seed(setup, seed):
    """One ngspice process for one seed: every temperature, code pair and drive in one draw."""
    deck = setup.workdir / f"ledger_{seed}.sp"
    deck.write_text(setup.deck(seed))
    started = time.monotonic()
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=setup.workdir)
    log = done.stdout + done.stderr
    deck.with_suffix(".log").write_text(log)
    faults = [line for line in log.splitlines() if ERROR_PATTERN.search(line) or "ledger stop" in line]
    if done.returncode != 0 or faults:
        raise LedgerError(f"seed {seed}: ngspice stopped on {deck.name}: {(faults or [f'exit {done.returncode}'])[0].strip()}")
    temperatures = {round(float(value), 6) for value in TEMPERATURE_LINE.findall(log)}
    if temperatures != {round(value, 6) for value in setup.temperatures}:
        raise LedgerError(f"seed {seed}: analyses ran at {sorted(temperatures)} C, not at {setup.temperatures} C")
    return log, time.monotonic() - started


def operating_points(log, setup, seed):
    """Node levels and device operating values of each temperature and code pair, from one seed's log."""
    points = {}
    marks = list(MARKER_LINE.finditer(log))
    for index, mark in enumerate(marks):
        text = log[mark.end():marks[index + 1].start() if index + 1 < len(marks) else len(log)]
        levels = {name: float(value) for name, value in FIGURE.findall(text) if name.startswith(("dc_", "bias_"))}
        devices = {}
        for name, value_name, value in OPERATING_LINE.findall(text):
            devices.setdefault(name, {})[value_name] = float(value)
        points[mark.group(1)] = (levels, devices)
    tags = [point_tag(f"s{seed}_t{index}", pair) for index, codes in enumerate(setup.codes)
            for pair in code_points(codes)]
    for tag in tags:
        if tag not in points:
            raise LedgerError(f"seed {seed}: no operating point printed for {tag}")
        levels, devices = points[tag]
        missing = [f"dc_{side}_{label}" for side in "ab" for label in NODE_LABELS if f"dc_{side}_{label}" not in levels]
        missing += [f"bias_{port}" for port in setup.bias_probes if f"bias_{port}" not in levels]
        missing += [f"{tap.element.name}[{value}]" for tap in setup.taps if tap.element.mos_type
                    for value in OPERATING_VALUES if value not in devices.get(tap.element.name, {})]
        missing += [f"{name}[gm]" for side in "ab" for group in setup.gyrators[side].values() for name, _ in group
                    if "gm" not in devices.get(name, {}) or "ids" not in devices.get(name, {})]
        if missing:
            raise LedgerError(f"seed {seed}, {tag}: unparsed operating values, first {missing[0]}")
    return points


def resonance(path):
    """Peak of |Z| and 1/Q from the -3 dB width, signed by the real part at the peak."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape != (FINE_POINTS, 3) or not np.all(np.isfinite(data)):
        raise LedgerError(f"{path.name} holds {data.shape} values, not {FINE_POINTS} finite rows of 3")
    frequency, impedance = data[:, 0], data[:, 1] + 1j * data[:, 2]
    magnitude = np.abs(impedance)
    top = int(np.argmax(magnitude))
    if top in (0, len(magnitude) - 1):
        raise LedgerError(f"{path.name}: the peak lies at the edge of the fine sweep")

    # Place the peak between the samples with a parabola through the log magnitude.
    before, at, after = np.log(magnitude[top - 1:top + 2])
    offset = 0.5 * (before - after) / (before - 2.0 * at + after)
    peak = frequency[top] + offset * (frequency[1] - frequency[0])
    half = np.exp(at - 0.25 * (before - after) * offset) / np.sqrt(2.0)
    below, above = np.nonzero(magnitude[:top] < half)[0], np.nonzero(magnitude[top:] < half)[0]
    if not len(below) or not len(above):
        raise LedgerError(f"{path.name}: a -3 dB point lies outside the fine sweep")
    low_index, high_index = below[-1], top + above[0]
    low = np.interp(half, magnitude[low_index:low_index + 2], frequency[low_index:low_index + 2])
    high = np.interp(half, magnitude[high_index - 1:high_index + 1][::-1], frequency[high_index - 1:high_index + 1][::-1])
    return peak, np.sign(impedance[top].real) * (high - low) / peak


def complex_columns(paths, count):
    """Frequency and the complex vectors of the ledger records at one frequency point."""
    columns, frequencies = [], set()
    for path in paths:
        data = np.loadtxt(path, ndmin=2)
        if data.shape[0] != 1 or data.shape[1] % 3 or not np.all(np.isfinite(data)):
            raise LedgerError(f"{path.name} does not hold one finite frequency point")
        columns += [data[0, index + 1] + 1j * data[0, index + 2] for index in range(0, data.shape[1], 3)]
        frequencies.update(data[0, ::3])
    if len(columns) != count or len(frequencies) != 1:
        raise LedgerError(f"the ledger records hold {len(columns)} vectors at {len(frequencies)} frequencies, "
                          f"not {count} at one")
    return frequencies.pop(), columns


def ledger_terms(setup, tag, devices):
    """Conductance of each term per node at f0, the node capacitances and the 1/Q they make.

    A term's conductance is the real power it draws from the node over |v|^2. A device's drain
    conductance is its gds; the rest of its current is driven from its gate. For a gyrator device
    only the part of that current in quadrature with its driving node counts (its excess phase,
    coupling network included), since the part in phase with the driving node is the lossless
    gyrator that moves power from one port to the other.
    """
    count = len(NODE_LABELS) + len(setup.taps) + len(setup.load_taps)
    paths = sorted(setup.workdir.glob(f"{tag}_ledger_*.txt"), key=lambda path: int(path.stem.rsplit("_", 1)[1]))
    frequency, columns = complex_columns(paths, count)
    volts = dict(zip(setup.top["a"], columns[:len(NODE_LABELS)]))
    currents_at = columns[len(NODE_LABELS):]
    omega = 2.0 * np.pi * frequency
    terms = {label: {name: 0.0 for name, _ in TERMS} for label in NODE_LABELS}
    capacitance = dict.fromkeys(NODE_LABELS, 0.0)
    load_capacitance = dict.fromkeys(NODE_LABELS, 0.0)
    coupling = dict.fromkeys(NODE_LABELS, 0.0)
    others, drawn = set(), 0.0
    taps = [(tap.label, tap.term, tap.drain_term, tap.driver, tap.element, tap.coupling) for tap in setup.taps]
    taps += [(label, "macro loads", None, None, None, 0) for _, label in setup.load_taps]
    for (label, term, drain_term, driver, element, sign), current in zip(taps, currents_at):
        volt = volts[label]
        power = current * np.conj(volt) / abs(volt) ** 2
        drawn += (current * np.conj(volt)).real
        if not drain_term:
            terms[label][term] += power.real
            capacitance[label] += power.imag / omega
            coupling[label] += sign * power.imag / omega
            if term == "macro loads":
                load_capacitance[label] += power.imag / omega
            if term == "other":
                others.add(element.name)
            continue
        values = devices[element.name]
        drain = values["gds"] + values["gjd"]
        terms[label][drain_term] += drain
        if not term.startswith("gyrator"):
            terms[label][term] += power.real - drain
            capacitance[label] += power.imag / omega
            continue
        driven = current - (drain + 1j * omega * (values["cdd"] + values["cjd"] + values["cgdol"])) * volt
        transfer = driven / volts[driver]
        terms[label][term] += (1j * transfer.imag * volts[driver] * np.conj(volt)).real / abs(volt) ** 2
        capacitance[label] += values["cdd"] + values["cjd"] + values["cgdol"]
    shares = {name: 0.5 * sum(terms[label][name] / (omega * capacitance[label]) for label in NODE_LABELS)
              for name, _ in TERMS}
    # B's ports are held at AC ground, so C12 reads as capacitance from each port node of A.
    k = 0.5 * sum(coupling[label] / capacitance[label] for label in ("p", "n"))
    return dict(frequency=frequency, terms=terms, capacitance=capacitance, shares=shares, k=k,
                load_capacitance=load_capacitance,
                inverse_q=sum(shares.values()), closure=drawn / (volts["p"] - volts["n"]).real - 1.0, others=others)


def load_difference(setup, tag, ledger):
    """A's macro loads less B's at A's f0 on each node of port 1, and what they make in 1/Q and in centre."""
    path = setup.workdir / f"{tag}_loads_b.txt"
    frequency, columns = complex_columns([path], 2 + len(setup.load_taps_b))
    if abs(frequency / ledger["frequency"] - 1.0) > 1e-6:
        raise LedgerError(f"{path.name} is at {frequency / 1e6:.3f} MHz, not at A's f0 {ledger['frequency'] / 1e6:.3f} MHz")
    omega = 2.0 * np.pi * frequency
    volts = dict(zip(("p", "n"), columns[:2]))
    conductance = {label: ledger["terms"][label]["macro loads"] for label in ("p", "n")}
    capacitance = {label: ledger["load_capacitance"][label] for label in ("p", "n")}
    for (_, label), current in zip(setup.load_taps_b, columns[2:]):
        power = current * np.conj(volts[label]) / abs(volts[label]) ** 2
        conductance[label] -= power.real
        capacitance[label] -= power.imag / omega
    node = ledger["capacitance"]
    return dict(conductance=conductance, capacitance=capacitance,
                inverse_q=0.5 * sum(conductance[label] / (omega * node[label]) for label in ("p", "n")),
                centre=-0.25 * sum(capacitance[label] / node[label] for label in ("p", "n")))


def kick_decay(path):
    """Common-mode ringing after the kick, late over early, and its decay time constant, per port."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 8 or not np.all(np.isfinite(data)):
        raise LedgerError(f"{path.name} holds {data.shape[1]} columns, not 8 finite ones")
    time_s = data[:, 0] - KICK_AT_S
    results = {}
    for port, (first, second) in (("1", (1, 3)), ("2", (5, 7))):
        common = 0.5 * (data[:, first] + data[:, second])

        # Ringing is the peak-to-peak in each window after the straight line through it is taken off.
        def ringing(window):
            inside = (time_s >= window[0]) & (time_s <= window[1])
            residual = common[inside] - np.polyval(np.polyfit(time_s[inside], common[inside], 1), time_s[inside])
            return residual.max() - residual.min()

        early, late = ringing(KICK_EARLY_S), ringing(KICK_LATE_S)

        # Fit the settling error where it falls from a half to a twentieth of its largest value.
        error = np.abs(common - np.interp(KICK_SETTLED_S, time_s, common))
        after = np.nonzero((time_s > 0.0) & (time_s < KICK_SETTLED_S))[0]
        start = after[np.argmax(error[after])]
        fit = [index for index in after if index >= start and 0.05 < error[index] / error[start] < 0.5]
        tau = -1.0 / np.polyfit(time_s[fit], np.log(error[fit]), 1)[0] if len(fit) > 2 else float("nan")
        results[port] = dict(ratio=late / early if early > 0 else float("inf"), early=early, late=late,
                             excursion=np.interp(KICK_SETTLED_S, time_s, common) - common[0], tau=tau)
    return results


def seed_results(setup, seed, log):
    """Every ledger figure of one seed, one entry per temperature."""
    points = operating_points(log, setup, seed)
    results = []
    for index, temperature in enumerate(setup.temperatures):
        tag = f"s{seed}_t{index}"
        codes = {}
        for pair in code_points(setup.codes[index]):
            point = point_tag(tag, pair)
            centre, inverse_q = resonance(setup.workdir / f"{point}_a.txt")
            ledger = ledger_terms(setup, point, points[point][1])
            codes[pair] = dict(f0=centre, inverse_q=inverse_q, ledger=ledger, loads=load_difference(setup, point, ledger))
        trimmed = point_tag(tag, setup.codes[index])
        levels, devices = points[trimmed]
        centre, inverse_q, ledger = (codes[setup.codes[index]][key] for key in ("f0", "inverse_q", "ledger"))
        centre_b, _ = resonance(setup.workdir / f"{trimmed}_b.txt")
        gyrators = {side: {key: (sum(devices[name]["gm"] for name, _ in group),
                                 sum(abs(devices[name]["ids"]) for name, _ in group))
                           for key, group in setup.gyrators[side].items()} for side in "ab"}
        results.append(dict(seed=seed, temperature=temperature, f0=centre, f0_b=centre_b, inverse_q=inverse_q,
                            ledger=ledger, codes=codes, levels=levels, gyrators=gyrators,
                            kick=kick_decay(setup.workdir / f"{tag}_kick.txt")))
    return results


def spread(values):
    values = np.asarray(values, dtype=float)
    return values.mean(), values.std(ddof=1) if len(values) > 1 else 0.0


def print_ledger(samples, setup, heading):
    """The ledger of one temperature: each term per node and its share of 1/Q, over the seeds."""
    nets = setup.nodes["a"]
    print(heading, flush=True)
    print("  conductance per node at f0 in uS, mean (sigma) over the seeds; share of 1/Q, mean (sigma), "
          "and the term's part of the variance of 1/Q", flush=True)
    print("  (the gyrator terms at p and n are those of the transconductor from port 2, at p2 and n2 of the one "
          "from port 1)", flush=True)
    print(f"  {'term':34s}" + "".join(f"{label + ' (' + nets[label] + ')':>20s}" for label in NODE_LABELS)
          + f"{'share of 1/Q':>22s}{'var':>7s}", flush=True)
    totals = [sample["ledger"]["inverse_q"] for sample in samples]
    variance = np.var(totals, ddof=1) if len(totals) > 1 else 0.0
    for name, _ in TERMS:
        values = [[sample["ledger"]["terms"][label][name] for sample in samples] for label in NODE_LABELS]
        shares = [sample["ledger"]["shares"][name] for sample in samples]
        if name == "other" and not any(np.any(np.asarray(column) != 0.0) for column in values):
            continue
        if name == "macro loads":
            values = [column if label in ("p", "n") else None for label, column in zip(NODE_LABELS, values)]
        cells = ""
        for column in values:
            if column is None:
                cells += f"{'':>20s}"
                continue
            mean, sigma = spread(column)
            cells += f"{mean * 1e6:+11.2f} ({sigma * 1e6:5.2f})"
        mean, sigma = spread(shares)
        part = np.cov(shares, totals)[0, 1] / variance if variance > 0 else float("nan")
        print(f"  {name:34s}{cells}{mean:+13.4f} ({sigma:.4f}){part:+7.2f}", flush=True)
    sums = ""
    for label in NODE_LABELS:
        mean, sigma = spread([sum(sample["ledger"]["terms"][label].values()) for sample in samples])
        sums += f"{mean * 1e6:+11.2f} ({sigma * 1e6:5.2f})"
    print(f"  {'sum, the node loss':34s}{sums}", flush=True)
    nodes = ""
    for label in NODE_LABELS:
        mean, sigma = spread([2 * np.pi * sample["ledger"]["frequency"] * sample["ledger"]["capacitance"][label] for sample in samples])
        nodes += f"{mean * 1e6:+11.1f} ({sigma * 1e6:5.1f})"
    print(f"  {'2 pi f0 Cnode':34s}{nodes}", flush=True)
    others = sorted({name for sample in samples for name in sample["ledger"]["others"]})
    if others:
        print(f"  other elements on the nodes: {' '.join(others)}", flush=True)
    ledger_mean, ledger_sigma = spread(totals)
    width_mean, width_sigma = spread([sample["inverse_q"] for sample in samples])
    closure = max(abs(sample["ledger"]["closure"]) for sample in samples)
    f0_mean, f0_sigma = spread([sample["f0"] for sample in samples])
    print(f"  net 1/Q: {ledger_mean:+.4f} (sigma {ledger_sigma:.4f}) from the ledger, {width_mean:+.4f} "
          f"(sigma {width_sigma:.4f}) from the -3 dB width of the port impedance; f0 {f0_mean / 1e6:.2f} MHz "
          f"(sigma {f0_sigma / 1e6:.2f}); the probed currents account for the drive's power within {closure * 100:.2f} %",
          flush=True)


def window_edges(f0, k):
    return STABILITY_EDGE * NOMINAL_F0 / f0, UNDER_COUPLED_R * k


def print_codes(samples, setup, index):
    """1/Q at the top Q code and the trimmed codes, with its drain and Q pair terms, the A/B load
    difference and the window; returns the figures of the top points for the window sum."""
    trimmed = setup.codes[index]
    pairs = top_points(trimmed) + ([trimmed] if trimmed[1] != TOP_Q_CODE else [])
    print(f"  1/Q at Q code {TOP_Q_CODE} and at the trimmed codes, mean (sigma) over the seeds; terms as shares of 1/Q",
          flush=True)
    print(f"  {'centre/Q code':34s}" + "".join(f"{f'{f}/{q}' + (' trimmed' if (f, q) == trimmed else ''):>20s}"
                                             for f, q in pairs), flush=True)

    def row(label, cell):
        print(f"  {label:34s}" + "".join(f"{cell([sample['codes'][pair] for sample in samples]):>20s}"
                                         for pair in pairs), flush=True)

    def mean_sigma(values, scale=1.0, digits=4, sign="+"):
        mean, sigma = spread(values)
        return f"{mean * scale:{sign}.{digits}f} ({sigma * scale:.{digits}f})"

    row("f0 (MHz)", lambda points: mean_sigma([point["f0"] for point in points], 1e-6, 2, ""))
    row("1/Q, -3 dB width", lambda points: mean_sigma([point["inverse_q"] for point in points]))
    row("1/Q, lowest to highest", lambda points: "{:+.4f} to {:+.4f}".format(
        min(point["inverse_q"] for point in points), max(point["inverse_q"] for point in points)))
    row("1/Q, sum of the ledger", lambda points: mean_sigma([point["ledger"]["inverse_q"] for point in points]))
    for name in DRAIN_TERMS:
        row(name, lambda points, name=name: mean_sigma([point["ledger"]["shares"][name] for point in points]))
    row("drain terms together", lambda points: mean_sigma(
        [sum(point["ledger"]["shares"][name] for name in DRAIN_TERMS) for point in points]))
    for name in Q_PAIR_TERMS:
        row(name, lambda points, name=name: mean_sigma([point["ledger"]["shares"][name] for point in points]))
    row("Q pairs together", lambda points: mean_sigma(
        [sum(point["ledger"]["shares"][name] for name in Q_PAIR_TERMS) for point in points]))
    for label in ("p", "n"):
        row(f"A/B loads at {label}, G (uS)", lambda points, label=label: mean_sigma(
            [point["loads"]["conductance"][label] for point in points], 1e6, 2))
        row(f"A/B loads at {label}, C (fF)", lambda points, label=label: mean_sigma(
            [point["loads"]["capacitance"][label] for point in points], 1e15, 2))
    row("A/B loads in 1/Q", lambda points: mean_sigma([point["loads"]["inverse_q"] for point in points]))
    row("A/B loads in centre (%)", lambda points: mean_sigma([point["loads"]["centre"] for point in points], 100.0, 3))
    row("k = C12 / Cnode", lambda points: mean_sigma([point["ledger"]["k"] for point in points], sign=""))

    # Window of each top point
    tops = []
    for pair in top_points(trimmed):
        points = [sample["codes"][pair] for sample in samples]
        values = [point["inverse_q"] for point in points]
        mean, sigma = spread(values)
        low, high = window_edges(spread([point["f0"] for point in points])[0],
                                 spread([point["ledger"]["k"] for point in points])[0])
        tops.append(dict(code_f=pair[0], code_q=pair[1], f0=spread([point["f0"] for point in points])[0],
                         mean=mean, sigma=sigma, lowest=min(values), highest=max(values), low=low, high=high,
                         loads=max((point["loads"]["inverse_q"] for point in points), key=abs),
                         under=int(sum(value < low for value in values)), over=int(sum(value > high for value in values))))
    print(f"  window at Q code {TOP_Q_CODE}: from {STABILITY_EDGE} f0/f (stability) to {UNDER_COUPLED_R} k "
          f"(r = 1/(kQ) = {UNDER_COUPLED_R}), with f and k the means at each centre code", flush=True)
    for top in tops:
        place = (top["mean"] - top["low"]) / (top["high"] - top["low"])
        print(f"    centre code {top['code_f']:2d}: {top['low']:.4f} to {top['high']:.4f}, mean {top['mean']:+.4f} "
              f"lies {place:.2f} of the way up ({top['mean'] - top['low']:+.4f} over the low edge, "
              f"{top['high'] - top['mean']:+.4f} under the high edge); {top['under']} seeds under it, "
              f"{top['over']} over it", flush=True)
    print_sum(tops, "  window sum at this point, tracking over its centre codes")
    return tops


def print_sum(tops, heading):
    """Five sigma, the spread of the mean and the A/B loads against the narrowest window."""
    widest = max(tops, key=lambda top: top["sigma"])
    highest, lowest = max(tops, key=lambda top: top["mean"]), min(tops, key=lambda top: top["mean"])
    loads = max(tops, key=lambda top: abs(top["loads"]))
    low, high = max(top["low"] for top in tops), min(top["high"] for top in tops)
    total = SIGMA_COUNT * widest["sigma"] + highest["mean"] - lowest["mean"] + abs(loads["loads"])
    width = high - low

    def where(top):
        return f"{top.get('point', '') + ', ' if top.get('point') else ''}centre code {top['code_f']}"

    verdict = f"fits with {width - total:.4f} to spare" if total <= width else f"over by {total - width:.4f}"
    print(f"{heading}: {SIGMA_COUNT} sigma {SIGMA_COUNT * widest['sigma']:.4f} ({where(widest)}) + tracking "
          f"{highest['mean'] - lowest['mean']:.4f} ({where(lowest)} to {where(highest)}) + A/B loads "
          f"{abs(loads['loads']):.4f} ({where(loads)}) = {total:.4f} against a window of {width:.4f} "
          f"({low:.4f} to {high:.4f}): {verdict}", flush=True)


def print_change(first, second, setup):
    """Each term's change between two temperatures at their trimmed codes, seed by seed."""
    (code_f, code_q), (last_f, last_q) = setup.codes[0], setup.codes[-1]
    print(f"change from {first[0]['temperature']:g} C at codes {code_f}/{code_q} to {second[0]['temperature']:g} C "
          f"at codes {last_f}/{last_q}, mean (sigma) over the seeds, per node in uS and in the share of 1/Q", flush=True)
    for name, _ in TERMS:
        changes = [[b["ledger"]["terms"][label][name] - a["ledger"]["terms"][label][name] for a, b in zip(first, second)]
                   for label in NODE_LABELS]
        if name == "other" and not any(np.any(np.asarray(column) != 0.0) for column in changes):
            continue
        cells = "".join(f"{spread(column)[0] * 1e6:+11.2f} ({spread(column)[1] * 1e6:5.2f})"
                        for label, column in zip(NODE_LABELS, changes)
                        if name != "macro loads" or label in ("p", "n"))
        if name == "macro loads":
            cells += " " * 40
        mean, sigma = spread([b["ledger"]["shares"][name] - a["ledger"]["shares"][name] for a, b in zip(first, second)])
        print(f"  {name:34s}{cells}{mean:+13.4f} ({sigma:.4f})", flush=True)
    for label, key in (("net 1/Q from the ledger", lambda sample: sample["ledger"]["inverse_q"]),
                       ("net 1/Q from the -3 dB width", lambda sample: sample["inverse_q"])):
        mean, sigma = spread([key(b) - key(a) for a, b in zip(first, second)])
        print(f"  {label:34s}{mean:+.4f} (sigma {sigma:.4f})", flush=True)


def print_extras(samples, setup):
    """Bias, A/B difference, node levels and the common-mode kick at one temperature."""
    print("  bias into the core from the DACs: " + ", ".join(
        "{} {:.2f} uA (sigma {:.2f})".format(port, *(value * 1e6 for value in spread(
            [sample["levels"][f"bias_{port}"] for sample in samples]))) for port in setup.bias_probes), flush=True)

    # A/B difference and its part from the gyrator gm
    differences, predicted, parts = [], [], {"NMOS": [], "PMOS": []}
    current_ratio = []
    for sample in samples:
        f_a, f_b = sample["f0"], sample["f0_b"]
        differences.append((f_a - f_b) / (0.5 * (f_a + f_b)) * 100.0)
        a, b = sample["gyrators"]["a"], sample["gyrators"]["b"]
        total, by_type = 0.0, {"NMOS": 0.0, "PMOS": 0.0}
        for stage in "12":
            stage_a = a[(stage, "NMOS")][0] + a[(stage, "PMOS")][0]
            stage_b = b[(stage, "NMOS")][0] + b[(stage, "PMOS")][0]
            average = 0.5 * (stage_a + stage_b)
            total += 50.0 * np.log(stage_a / stage_b)
            for device in by_type:
                by_type[device] += 50.0 * (a[(stage, device)][0] - b[(stage, device)][0]) / average
        predicted.append(total)
        for device in by_type:
            parts[device].append(by_type[device])
        current_a = sum(value[1] for value in a.values())
        current_b = sum(value[1] for value in b.values())
        current_ratio.append((current_a / current_b - 1.0) * 100.0)
    mean, sigma = spread(differences)
    print(f"  A/B centre difference (fA - fB)/f from the impedance peaks: mean {mean:+.3f} %, sigma {sigma:.3f} %, "
          f"largest {max(differences, key=abs):+.3f} %", flush=True)
    print("    per seed: " + " ".join(f"{sample['seed']}:{value:+.3f}" for sample, value in zip(samples, differences)),
          flush=True)
    for label, values in (("half the gyrator gm difference", predicted), ("of it the NMOS", parts["NMOS"]),
                          ("of it the PMOS", parts["PMOS"]), ("gyrator current A over B - 1", current_ratio)):
        mean, sigma = spread(values)
        correlation = np.corrcoef(values, differences)[0, 1] if len(values) > 2 else float("nan")
        print(f"    {label:32s} mean {mean:+.3f} %, sigma {sigma:.3f} %, correlation with the difference {correlation:+.2f}",
              flush=True)
    residual = np.asarray(differences) - np.asarray(predicted)
    mean, sigma = spread(residual)
    print(f"    {'rest (node capacitance, gates)':32s} mean {mean:+.3f} %, sigma {sigma:.3f} %", flush=True)

    # Node levels
    half_supply = setup.vdd / 2.0
    for port, (first, second) in (("1", ("p", "n")), ("2", ("p2", "n2"))):
        means = [0.5 * (sample["levels"][f"dc_a_{first}"] + sample["levels"][f"dc_a_{second}"]) for sample in samples]
        for label, sign in ((first, 1.0), (second, -1.0)):
            offsets = [sign * 0.5 * (sample["levels"][f"dc_a_{first}"] - sample["levels"][f"dc_a_{second}"])
                       for sample in samples]
            mean, sigma = spread(offsets)
            print(f"  node {label:2s} DC offset from its port's mean: sigma {sigma * 1e3:.1f} mV, largest "
                  f"{max(offsets, key=abs) * 1e3:+.1f} mV (levels {min(sample['levels'][f'dc_a_{label}'] for sample in samples):.3f} "
                  f"to {max(sample['levels'][f'dc_a_{label}'] for sample in samples):.3f} V)", flush=True)
        print(f"  port {port} mean from vdd/2: {(min(means) - half_supply) * 1e3:+.1f} to "
              f"{(max(means) - half_supply) * 1e3:+.1f} mV", flush=True)

        # Offset against 1/Q, to tell whether a DC hold would narrow the spread
        offsets = [sample["levels"][f"dc_a_{first}"] - sample["levels"][f"dc_a_{second}"] for sample in samples]
        if len(samples) > 2:
            correlation = np.corrcoef(offsets, [sample["inverse_q"] for sample in samples])[0, 1]
            print(f"  port {port} offset against 1/Q: correlation {correlation:+.2f}, share of the variance "
                  f"{correlation ** 2:.2f}", flush=True)
        print(f"    port {port} offset per seed: " + " ".join(
            f"{sample['seed']}:{offset * 1e3:+.2f}" for sample, offset in zip(samples, offsets)) + " mV", flush=True)

    # Common-mode kick
    print(f"  common-mode step of {KICK_A * 1e6:g} uA into each node of port 1: ringing of each port's common mode "
          f"{KICK_LATE_S[0] * 1e9:g} to {KICK_LATE_S[1] * 1e9:g} ns over {KICK_EARLY_S[0] * 1e9:g} to "
          f"{KICK_EARLY_S[1] * 1e9:g} ns after the step (a straight line taken off in each window), and the time "
          f"constant of its settling:", flush=True)
    for sample in samples:
        kick = sample["kick"]
        print(f"    seed {sample['seed']:3d}: " + ", ".join(
            f"port {port} step {kick[port]['excursion'] * 1e3:+.2f} mV late/early {kick[port]['ratio']:.4f} "
            f"tau {kick[port]['tau'] * 1e9:.2f} ns" for port in "12"), flush=True)
    worst = max(max(sample["kick"]["1"]["ratio"], sample["kick"]["2"]["ratio"]) for sample in samples)
    print(f"    largest late/early {worst:.4f}", flush=True)


def ledger_main(options):
    """Ledger mode: one ngspice run per seed, up to --jobs at a time."""
    started = time.monotonic()
    workdir = Path(options.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    setup = LedgerSetup(options, workdir)
    process, passives, _, _ = LEDGER_CORNERS[options.corner]
    seeds = list(range(options.first_seed, options.first_seed + options.seeds))
    built = revision()
    print(f"loss ledger of resonator A in {options.extracted}, core ports {' '.join(setup.ports)}, revision {built}",
          flush=True)
    print(f"corner {options.corner} ({setup.vdd:g} V, mismatch sections mos_{process}_mismatch "
          f"res_{passives}_mismatch cap_{passives}_mismatch), trimmed codes "
          + ", ".join(f"{f}/{q} at {t:g} C" for t, (f, q) in zip(setup.temperatures, setup.codes))
          + f", seeds {seeds[0]} to {seeds[-1]}", flush=True)
    print("nodes of A: " + ", ".join(f"{label} = {net}" for label, net in setup.nodes["a"].items())
          + f"; {len(setup.taps)} element terminals on them", flush=True)
    print(f"the core runs from the macro's own bias, DACs and loads ({MACRO.name}), with resonator B's ports "
          f"held at AC ground; {len(setup.load_taps)} load pins on A's ports", flush=True)
    if setup.port2_current:
        print(f"{setup.port2_current * 1e6:g} uA DC driven into p2 of A and out of n2", flush=True)

    results, timings = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = {pool.submit(run_seed, setup, seed): seed for seed in seeds}
        for future in concurrent.futures.as_completed(futures):
            if future.exception():
                for pending in futures:
                    pending.cancel()
            seed = futures[future]
            log, seconds = future.result()
            timings.append(seconds)
            results[seed] = seed_results(setup, seed, log)
            print(f"seed {seed:3d} done in {seconds:.0f} s: " + "; ".join(
                f"{sample['temperature']:g} C f0 {sample['f0'] / 1e6:.2f} MHz 1/Q {sample['inverse_q']:+.4f} "
                f"(ledger {sample['ledger']['inverse_q']:+.4f}) self over cross NMOS at p "
                f"{sample['ledger']['terms']['p']['self over cross NMOS'] * 1e6:+.2f} uS, 1/Q at Q code {TOP_Q_CODE} "
                + " ".join(f"{pair[0]}:{sample['codes'][pair]['inverse_q']:+.4f}" for pair in top_points(codes))
                for sample, codes in zip(results[seed], setup.codes)), flush=True)

    summary = []
    for index, temperature in enumerate(setup.temperatures):
        samples = [results[seed][index] for seed in seeds]
        code_f, code_q = setup.codes[index]
        print_ledger(samples, setup, f"loss ledger at {options.corner}, {setup.vdd:g} V, {temperature:g} C, "
                                     f"centre code {code_f}, Q code {code_q}, {len(seeds)} seeds "
                                     f"(resonator A, extracted core)")
        print_extras(samples, setup)
        tops = print_codes(samples, setup, index)
        summary.append(dict(corner=options.corner, vdd=setup.vdd, temperature=temperature, codes=[code_f, code_q],
                            seeds=seeds, revision=built, core=str(Path(options.extracted).resolve()), tops=tops))
    if len(setup.temperatures) > 1:
        print_change([results[seed][0] for seed in seeds], [results[seed][-1] for seed in seeds], setup)
    if setup.port2_current:
        print("no window file: this run drives a DC current into port 2", flush=True)
    else:
        (workdir / WINDOW_FILE).write_text(json.dumps(summary, indent=1) + "\n")
        print(f"window figures written to {workdir / WINDOW_FILE}", flush=True)
    print(f"ledger done: {len(seeds)} ngspice runs of {min(timings):.0f} to {max(timings):.0f} s, "
          f"{time.monotonic() - started:.0f} s in all on {options.jobs} jobs", flush=True)
    return 0


def window_main(paths):
    """The window sum at the top Q code over the points of several ledger runs."""
    points = []
    for path in paths:
        try:
            points += json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise LedgerError(f"cannot read {path}: {error}")
    if not points:
        raise LedgerError("no ledger points in " + " ".join(map(str, paths)))
    revisions = sorted({point["revision"] for point in points})
    if len(revisions) != 1 or revisions[0] == "unknown" or revisions[0].endswith("-dirty"):
        raise LedgerError(f"the points come from revisions {', '.join(revisions)}, not from one committed revision")
    print(f"window sum at Q code {TOP_Q_CODE} over {len(points)} ledger points of revision {revisions[0]} "
          f"(resonator A, extracted core)", flush=True)
    print(f"  {'point':28s}{'codes':>8s}{'f0 (MHz)':>10s}{'mean':>9s}{'sigma':>8s}{'lowest':>9s}{'highest':>9s}"
          f"{'low edge':>10s}{'high edge':>10s}{'place':>7s}{'A/B loads':>11s}", flush=True)
    tops = []
    for point in points:
        label = f"{point['corner']} {point['vdd']:g} V {point['temperature']:g} C"
        for top in point["tops"]:
            place = (top["mean"] - top["low"]) / (top["high"] - top["low"])
            print(f"  {label:28s}{str(top['code_f']) + '/' + str(top['code_q']):>8s}{top['f0'] / 1e6:10.2f}"
                  f"{top['mean']:+9.4f}{top['sigma']:8.4f}{top['lowest']:+9.4f}{top['highest']:+9.4f}"
                  f"{top['low']:10.4f}{top['high']:10.4f}{place:7.2f}{top['loads']:+11.4f}", flush=True)
            tops.append(dict(top, point=label))
    print_sum(tops, "window sum over every point and centre code")
    return 0


if __name__ == "__main__":
    sys.exit(main())

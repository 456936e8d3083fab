"""Active inductor block bench"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
UNIT_A = 0.5e-6
BASE_UNITS = 63
Q_BASE_UNITS = 4
Q_FIXED_A = 15e-6
Q_OUTPUT_SHARE = 0.5
INPUT_BIAS_A = 10e-6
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
iref_q vdd ibq dc {ibq}
xai p n ibf ibq vdd 0 {cell}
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
iref_fa vdd ibfa dc {ibf}
iref_fb vdd ibfb dc {ibf}
iref_qa vdd ibqa dc {ibq}
iref_qb vdd ibqb dc {ibq}
xcore p n pb nb ibfa ibfb ibqa ibqb vdd 0 core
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
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--workdir", required=True)
    parser.add_argument("--extracted", help="extracted core netlist, for the same figures on resonator A of the drawn core")
    options = parser.parse_args()
    workdir = Path(options.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(options.header).resolve(), Path(options.netlist).resolve()
    c12_w = coupling_width()

    def deck(code_f, code_q, extra, control):
        ibf, ibq = currents(code_f, code_q)
        return DECK.format(header=header, netlist=netlist, cell="ai", ibf=ibf, ibq=ibq, ibin=INPUT_BIAS_A,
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
                  bias=dict(ibf=ibf, ibq=ibq, ibin=INPUT_BIAS_A, ibuf=BUFFER_BIAS_A))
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
        return CORE_DECK.format(header=header, core=core, netlist=netlist, ibf=ibf, ibq=ibq, ibin=INPUT_BIAS_A,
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


if __name__ == "__main__":
    sys.exit(main())

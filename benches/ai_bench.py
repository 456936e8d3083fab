"""Active inductor block bench"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

UNIT_A = 0.5e-6
BASE_UNITS = 52
Q_BASE_UNITS = 4
Q_FIXED_A = 15e-6
Q_OUTPUT_SHARE = 0.5
CODES_F = (0, 32, 63)
CODES_Q = (0, 31)
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)", re.M)

DECK = """* ai block bench
.include {header}
.include {netlist}
vsup vdd 0 dc {{vdd}}
iref_f vdd ibf dc {ibf}
iref_q vdd ibq dc {ibq}
xai p n ibf ibq vdd 0 ai
{drive}
.control
{control}
.endc
.end
"""

# Drive one port differentially through large capacitors and hold the other port at AC ground.
NODE_DRIVE = """vacp sp 0 dc 0 ac 0.5
vsensep sp sp1 dc 0
cbigp sp1 {near_p} 1
vacn sn 0 dc 0 ac -0.5
vsensen sn sn1 dc 0
cbign sn1 {near_n} 1
choldp {far_p} 0 1
choldn {far_n} 0 1
"""

# The source pulls current out of p, so a resonance with positive loss shows a negative real part.
IMPEDANCE_DRIVE = "iac p n dc 0 ac 1\n"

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

NODE_CONTROL = """op
ac lin 1 400meg 400meg
let y = i(vsensep) / v({near_p})
let c_node = imag(y) / (2 * pi * 400e6)
let g_node = real(y)
echo "c_node = $&c_node"
echo "g_node = $&g_node"
"""


def currents(code_f, code_q):
    """Nominal DAC outputs: the Q DAC reference is the centre current plus the bias's fixed part."""
    ibf = UNIT_A * (BASE_UNITS + code_f)
    return ibf, (ibf + Q_FIXED_A) * (Q_BASE_UNITS + code_q) / 32.0 * Q_OUTPUT_SHARE


def run(deck, path):
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True)
    figures = {name: float(value) for name, value in FIGURE.findall(done.stdout)}
    if done.returncode != 0 or "rror" in done.stderr:
        raise RuntimeError(f"ngspice failed on {path}: {done.stderr.strip()[:400]}")
    return figures


def main():
    parser = argparse.ArgumentParser(description="Resonance, Q and node capacitance of one ai cell.")
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--workdir", required=True)
    options = parser.parse_args()
    workdir = Path(options.workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(options.header).resolve(), Path(options.netlist).resolve()

    # resonance and Q of the floating inductor with its own node capacitance
    for code_f in CODES_F:
        for code_q in (CODES_Q if code_f != 32 else (0, 16, 31)):
            ibf, ibq = currents(code_f, code_q)
            deck = DECK.format(header=header, netlist=netlist, ibf=ibf, ibq=ibq,
                               drive=IMPEDANCE_DRIVE, control=IMPEDANCE_CONTROL)
            figures = run(deck, workdir / f"impedance_{code_f}_{code_q}.sp")
            if "f_peak" not in figures or "q" not in figures:
                print(f"centre code {code_f}, Q code {code_q}: no resonance found", flush=True)
                return 1
            print(f"centre code {code_f:2d}, Q code {code_q:2d}: ibf={ibf * 1e6:.1f} uA ibq={ibq * 1e6:.1f} uA "
                  f"f0={figures['f_peak'] / 1e6:.1f} MHz Q={figures['q']:.1f}"
                  f"{'' if figures.get('r_peak', 0.0) < 0.0 else ' (negative loss, grows)'}", flush=True)

    # node capacitance and loss at code 32, one port at a time
    ibf, ibq = currents(32, 16)
    for port, near, far in (("1", ("p", "n"), ("xai.p2", "xai.n2")), ("2", ("xai.p2", "xai.n2"), ("p", "n"))):
        names = dict(near_p=near[0], near_n=near[1], far_p=far[0], far_n=far[1])
        deck = DECK.format(header=header, netlist=netlist, ibf=ibf, ibq=ibq,
                           drive=NODE_DRIVE.format(**names), control=NODE_CONTROL.format(**names))
        figures = run(deck, workdir / f"node_port{port}.sp")
        if "c_node" not in figures:
            print(f"port {port}: no node admittance", flush=True)
            return 1
        print(f"port {port} node at centre code 32, Q code 16: Cnode={figures['c_node'] * 1e15:.0f} fF "
              f"G={figures['g_node'] * 1e6:.1f} uS", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""q_track loop margins"""

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cm_loop import BenchError, ERROR_PATTERN, crossover, loop_gain, read_run  # noqa: E402
from q_track_bench import CORNERS, MODELS, ROOT  # noqa: E402

# Loops by name: the amplifier output net and the devices that drive it
LOOPS = {"source": ("vpg", ("xn2", "xn4")), "q": ("vt", ("xp2", "xp4"))}
POINTS_PER_DECADE = 20
START_HZ, STOP_HZ = 1.0, 1e9
CORNER_POINTS = {"tt": (1.2, 27.0), "ss": (1.08, 0.0), "ff": (1.32, 0.0)}

DECK = """* q_track loop break, {loop} loop, {corner}, centre code {centre}
.lib {models}/cornerMOSlv.lib mos_{process}
.lib {models}/cornerRES.lib res_{passives}
.lib {models}/cornerCAP.lib cap_{passives}
.temp {temp}
.include {cells}
.include {broken}
.include {root}/spice/dac_f.spice
.include {root}/spice/dac_q.spice
vsup vdd 0 dc {vdd}
xbias ibf ibqx ibuf ibufd vdd 0 bias
vbq ibqx 0 dc {half}
vbu ibuf 0 dc {half}
vbd ibufd 0 dc {half}
xdacf ibf {fcodes} outf outq outgm outgmd vdd 0 dac_f
vof outf 0 dc {half}
vog outgm 0 dc {half}
vod outgmd 0 dc {half}
xq outq iq vdd 0 q_track_break
xdacq iq {qcodes} oqa oqb vdd 0 dac_q
voq oqa 0 dc 0.45
voqb oqb 0 dc 0.45
.nodeset v(xbias.ngate)=0.5 v(xbias.pgate)={pgate} v(xbias.degeneration)=0.1 v(xbias.cascode_gate)=0.65
+ v(xbias.cascode_source)=0.3 v(xbias.shift)=0.1 v(xbias.startup)=0 v(xq.vt)=0.4 v(xq.vpg)={pgate}
.option method=gear reltol=1e-4
.control
set num_threads=1
op
echo "levels: a=$&v(xq.a) va=$&v(xq.va) b=$&v(xq.b) vb=$&v(xq.vb) iq=$&i(vsupq)"
ac dec {per_decade} {start:g} {stop:g}
wrdata {voltage_file} v(xq.{net}) v(xq.{net}_driver) v.xq.vloop_break#branch
alter @v.xq.vloop_break[acmag] = 0
alter @i.xq.iloop_break[acmag] = 1
ac dec {per_decade} {start:g} {stop:g}
wrdata {current_file} v(xq.{net}) v(xq.{net}_driver) v.xq.vloop_break#branch
.endc
.end
"""


def broken_copy(netlist, loop):
    """q_track with the named amplifier output split into a driver and a load side."""
    net, drivers = LOOPS[loop]
    text, inside = [], False
    for line in Path(netlist).read_text().lower().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "q_track"]:
            inside = True
            text.append(line.replace("q_track", "q_track_break", 1))
            continue
        if not inside:
            continue
        if words and words[0] == ".ends":
            text += [f"vloop_break {net} {net}_driver dc 0 ac 1", f"iloop_break 0 {net} dc 0 ac 0", ".ends"]
            break
        if words and words[0] in drivers:
            if words[1] != net:
                raise BenchError(f"{words[0]} does not drain into {net}")
            words[1] = f"{net}_driver"
            line = " ".join(words)
        text.append(line)
    if not inside:
        raise BenchError(f"no q_track in {netlist}")
    return "\n".join(text) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Phase margin of the two loops of q_track, each broken at its amplifier output")
    parser.add_argument("--cells", default=str(ROOT / "build" / "cells.spice"))
    parser.add_argument("--q-track", default=str(ROOT / "build" / "q_track.spice"))
    parser.add_argument("--workdir", default=str(ROOT / "build" / "q_track_loop"))
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--centres", default="0,63")
    options = parser.parse_args()
    workdir = Path(options.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    points = round(POINTS_PER_DECADE * math.log10(STOP_HZ / START_HZ)) + 1
    worst = {}
    for corner in options.corners.split(","):
        vdd, temp = CORNER_POINTS[corner]
        process, passives = CORNERS[corner]
        for centre in (int(code) for code in options.centres.split(",")):
            for loop in LOOPS:
                tag = f"{loop}_{corner}_{centre}"
                broken = workdir / f"{tag}_cells.spice"
                broken.write_text(broken_copy(options.q_track, loop))
                voltage_file, current_file = workdir / f"{tag}_voltage.txt", workdir / f"{tag}_current.txt"
                for path in (voltage_file, current_file):
                    path.unlink(missing_ok=True)
                fcodes = " ".join("vdd" if centre >> bit & 1 else "0" for bit in range(6))
                deck = DECK.format(loop=loop, corner=corner, centre=centre, models=MODELS, process=process,
                                   passives=passives, temp=temp, cells=Path(options.cells).resolve(), broken=broken,
                                   root=ROOT, vdd=vdd, half=vdd / 2, fcodes=fcodes, qcodes="vdd vdd vdd vdd vdd",
                                   pgate=vdd - 0.55, net=LOOPS[loop][0], per_decade=POINTS_PER_DECADE,
                                   start=START_HZ, stop=STOP_HZ, voltage_file=voltage_file, current_file=current_file)
                deck = deck.replace("xdacq iq ", "vsupq iq iqd dc 0\nxdacq iqd ")
                path = workdir / f"{tag}.sp"
                path.write_text(deck)
                done = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir, capture_output=True, text=True)
                log = done.stdout + done.stderr
                path.with_suffix(".log").write_text(log)
                faults = [line for line in log.splitlines() if ERROR_PATTERN.search(line)]
                if done.returncode or faults:
                    print(f"{tag}: ngspice failed: {(faults or [f'exit {done.returncode}'])[0].strip()}", flush=True)
                    return 1
                levels = next((line for line in log.splitlines() if line.startswith("levels:")), "levels: none")
                frequency, gain = loop_gain(read_run(voltage_file, points), read_run(current_file, points))
                crossings = crossover(frequency, gain)
                margin = min(m for _, m in crossings)
                worst[loop] = min(worst.get(loop, 180.0), margin)
                print(f"{corner} {vdd:g} V {temp:g} C centre code {centre:2d}, {loop} loop: dc gain "
                      f"{20 * math.log10(abs(gain[0])):.1f} dB, " + ", ".join(
                          f"unity at {hz / 1e6:.4g} MHz with {m:.1f} deg" for hz, m in crossings) + f"; {levels}",
                      flush=True)
    for loop, margin in worst.items():
        print(f"{loop} loop: least phase margin {margin:.1f} deg")
    return 0


if __name__ == "__main__":
    sys.exit(main())

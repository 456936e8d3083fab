"""q_track block bench"""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
CORNERS = {"tt": ("tt", "typ"), "ss": ("ss", "wcs"), "ff": ("ff", "bcs")}
TEMPS = (0.0, 70.0)
SUPPLIES = (1.08, 1.2, 1.32)
CENTRES = (0, 63)
LINE = re.compile(r"^point (\S+) (\S+) (\d+) iq=(\S+) ic=(\S+) gmq=(\S+) gds=(\S+) sec=(\S+) va=(\S+) vb=(\S+) a=(\S+) b=(\S+) isup=(\S+)\s*$", re.M)

DECK = """* q_track block bench, {corner}, seed {seed}
{header}
.include {cells}
.include {block}
.include {root}/spice/dac_f.spice
.include {root}/spice/dac_q.spice
vsup vdd 0 dc 1.2
xbias ibf ibqx ibuf ibufd vdd 0 bias
vbq ibqx 0 dc 0.6
vbu ibuf 0 dc 0.6
vbd ibufd 0 dc 0.6
xdacf ibf f0 f1 f2 f3 f4 f5 outf outq outgm outgmd vdd 0 dac_f
vof outf 0 dc 0.6
vog outgm 0 dc 0.6
vod outgmd 0 dc 0.6
{codes}
vsq vdd vddq dc 0
xq outq iq vddq 0 q_track_bench
viq iq iqd dc 0
xdacq iqd q0 q1 q2 q3 q4 oqa oqb vdd 0 dac_q
voq oqa 0 dc 0.45
voqb oqb 0 dc 0.45
* probe: seven gyrator fingers on the replica's gate line, drain at vdd/2
xprobe pd outq 0 0 sg13_lv_nmos w=2.31u l=0.5u ng=7 as=0.4488p ad=0.4488p ps=5.36u pd=5.36u
vprobe pd 0 dc 0.6
.nodeset v(xbias.ngate)=0.5 v(xbias.pgate)=0.65 v(xbias.degeneration)=0.1 v(xbias.cascode_gate)=0.65
+ v(xbias.cascode_source)=0.3 v(xbias.shift)=0.1 v(xbias.startup)=0 v(xq.vt)=0.4 v(xq.vpg)=0.7
.option method=gear reltol=1e-4
.control
set num_threads=1
{control}
.endc
.end
"""


def header(corner, seed):
    process, passives = CORNERS[corner]
    if seed is None:
        return (f".lib {MODELS}/cornerMOSlv.lib mos_{process}\n.lib {MODELS}/cornerRES.lib res_{passives}\n"
                f".lib {MODELS}/cornerCAP.lib cap_{passives}")
    return (f".lib {MODELS}/cornerMOSlv.lib mos_{process}_mismatch\n.lib {MODELS}/cornerRES.lib res_{passives}_mismatch\n"
            f".lib {MODELS}/cornerCAP.lib cap_{passives}_mismatch\n.option seed={seed}")


def control(temps, supplies, centres):
    lines = ["alter vq0 dc = 1.2", "alter vq1 dc = 1.2", "alter vq2 dc = 1.2", "alter vq3 dc = 1.2", "alter vq4 dc = 1.2"]
    for temp in temps:
        for vdd in supplies:
            for centre in centres:
                lines.append(f"option temp={temp}")
                lines.append(f"alter vsup dc = {vdd}")
                for pin in ("q0", "q1", "q2", "q3", "q4"):
                    lines.append(f"alter v{pin} dc = {vdd}")
                for bit in range(6):
                    lines.append(f"alter vf{bit} dc = {vdd if centre >> bit & 1 else 0}")
                for source in ("vbq", "vbu", "vbd", "vof", "vog", "vod", "vprobe"):
                    lines.append(f"alter {source} dc = {vdd / 2}")
                lines += ["op",
                          "let gmq = (@n.xq.xmqa.nsg13_lv_nmos[gm] + @n.xq.xmqb.nsg13_lv_nmos[gm]) / 2",
                          "let gds = @n.xprobe.nsg13_lv_nmos[gds]",
                          "let sec = (@n.xq.xmra.nsg13_lv_nmos[ids] - @n.xq.xmrb.nsg13_lv_nmos[ids]) / (v(xq.a) - v(xq.b))",
                          "let ic = @n.xq.xmm.nsg13_lv_nmos[ids]",
                          f"echo \"point {temp:g} {vdd:g} {centre} iq=$&i(viq) ic=$&ic gmq=$&gmq gds=$&gds sec=$&sec "
                          f"va=$&v(xq.va) vb=$&v(xq.vb) a=$&v(xq.a) b=$&v(xq.b) isup=$&i(vsq)\""]
    return "\n".join(lines)


def block_copy(netlist, quiet, path):
    """q_track as q_track_bench, with the kit's mismatch switched off (mm_ok=0) on the named devices."""
    lines, inside = [], False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "q_track"]:
            inside = True
            line = line.replace("q_track", "q_track_bench", 1)
        elif inside and words and words[0] == ".ends":
            lines.append(line)
            break
        elif inside and words and words[0].lower() in quiet and "sg13_lv_" in line:
            line += " mm_ok=0"
        if inside:
            lines.append(line)
    if not inside:
        raise RuntimeError(f"no q_track in {netlist}")
    path.write_text("\n".join(lines) + "\n")


def deck_text(corner, seed, cells, block, codes, control):
    return DECK.format(corner=corner, seed=seed, header=header(corner, seed), cells=cells, root=ROOT, codes=codes,
                       block=block, control=control)


def run(corner, seed, workdir, cells, block, temps, supplies, centres):
    codes = "\n".join([f"vf{bit} f{bit} 0 dc 0" for bit in range(6)] + [f"vq{bit} q{bit} 0 dc 1.2" for bit in range(5)])
    path = workdir / f"qtrack_{corner}_{seed}.sp"
    path.write_text(deck_text(corner, seed, cells, block, codes, control(temps, supplies, centres)))
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=workdir)
    log = done.stdout + done.stderr
    path.with_suffix(".log").write_text(log)
    points = LINE.findall(log)
    if done.returncode or len(points) != len(temps) * len(supplies) * len(centres):
        raise RuntimeError(f"{path.name}: ngspice exit {done.returncode}, {len(points)} points")
    return [dict(temp=float(p[0]), vdd=float(p[1]), centre=int(p[2]), iq=float(p[3]), ic=float(p[4]), gmq=float(p[5]),
                 gds=float(p[6]), sec=float(p[7]), va=float(p[8]), vb=float(p[9]), a=float(p[10]), b=float(p[11]),
                 isup=float(p[12]))
            for p in points]


# Supply ramp of 10 us, then the output averaged over the last 10 us of 150 us against an operating point
RAMP_CONTROL = """option temp={temp}
tran 20n 150u
meas tran iq_ramp avg i(viq) from=140u to=150u
op
echo "iq_op = $&i(viq)"
"""


def ramp(corner, temp, vdd, centre, workdir, cells, block):
    levels = [vdd if centre >> bit & 1 else 0 for bit in range(6)]
    codes = "\n".join([f"vf{bit} f{bit} 0 dc {level} pwl(0 0 10u {level})" for bit, level in enumerate(levels)]
                      + [f"vq{bit} q{bit} 0 dc {vdd} pwl(0 0 10u {vdd})" for bit in range(5)])
    text = deck_text(corner, None, cells, block, codes, RAMP_CONTROL.format(temp=temp))
    text = text.replace("vsup vdd 0 dc 1.2", f"vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})")
    text = re.sub(r"^(v(?:bq|bu|bd|of|og|od|probe) \S+ 0) dc 0.6$", rf"\1 dc {vdd / 2} pwl(0 0 10u {vdd / 2})", text, flags=re.M)
    # no nodesets: the ramp alone must start the bias and both loops
    text = re.sub(r"^\.nodeset.*\n(\+.*\n)*", "", text, flags=re.M)
    path = workdir / f"ramp_{corner}_{centre}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=workdir)
    log = done.stdout + done.stderr
    path.with_suffix(".log").write_text(log)
    values = dict(re.findall(r"^(iq_ramp|iq_op)\s*=\s*(\S+)", log, re.M))
    if done.returncode or len(values) != 2:
        raise RuntimeError(f"{path.name}: ngspice exit {done.returncode}, figures {sorted(values)}")
    return float(values["iq_ramp"]), float(values["iq_op"])


def main():
    parser = argparse.ArgumentParser(description="q_track from the real bias, dac_f and dac_q at Q code 31; the ratio "
                                     "is the Q replica's gm over the gds of seven gyrator fingers at vdd/2 on its gate line")
    parser.add_argument("--cells", default=str(ROOT / "build" / "cells.spice"))
    parser.add_argument("--q-track", default=str(ROOT / "build" / "q_track.spice"))
    parser.add_argument("--workdir", default=str(ROOT / "build" / "q_track_bench"))
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--seeds", type=int, default=0, help="seeded mismatch samples (0: nominal models)")
    parser.add_argument("--quiet", default="", help="q_track devices without mismatch (mm_ok=0), comma-separated, "
                        "to find which ones set the spread")
    parser.add_argument("--ramp", action="store_true", help="start from a supply ramp at each corner, codes 0 and 63")
    parser.add_argument("--centres", default=",".join(map(str, CENTRES)), help="centre codes, comma-separated")
    parser.add_argument("--temps", default=",".join(f"{t:g}" for t in TEMPS), help="temperatures in C, comma-separated")
    parser.add_argument("--supplies", default=",".join(f"{v:g}" for v in SUPPLIES), help="supplies in V, comma-separated")
    parser.add_argument("--jobs", type=int, default=3)
    options = parser.parse_args()
    workdir = Path(options.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    cells = Path(options.cells).resolve()
    block = workdir / "q_track_bench.spice"
    block_copy(options.q_track, {name.strip().lower() for name in options.quiet.split(",") if name.strip()}, block)
    corners = options.corners.split(",")
    centres = [int(code) for code in options.centres.split(",")]
    temps = [float(temp) for temp in options.temps.split(",")]
    supplies = [float(vdd) for vdd in options.supplies.split(",")]

    # start-up
    if options.ramp:
        starts = {"tt": (27.0, 1.2), "ss": (0.0, 1.08), "ff": (0.0, 1.32)}
        with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
            jobs = {(corner, centre): pool.submit(ramp, corner, *starts[corner], centre, workdir, cells, block)
                    for corner in corners for centre in centres}
        for (corner, centre), job in jobs.items():
            after, operating = job.result()
            temp, vdd = starts[corner]
            print(f"{corner} {vdd:g} V {temp:g} C centre code {centre:2d}: output {after * 1e6:.2f} uA after the ramp, "
                  f"{operating * 1e6:.2f} uA at the operating point, ratio {after / operating:.4f}", flush=True)
        return 0

    seeds = list(range(1, options.seeds + 1)) or [None]
    with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
        jobs = {(corner, seed): pool.submit(run, corner, seed, workdir, cells, block, temps, supplies, centres)
                for corner in corners for seed in seeds}
    results = {key: job.result() for key, job in jobs.items()}
    print(f"{'corner':6s} {'seed':>4s} {'T':>4s} {'vdd':>5s} {'code':>4s} {'ic uA':>7s} {'iq uA':>7s} {'iq/ic':>6s} "
          f"{'gmQ uS':>7s} {'gds uS':>7s} {'gmQ/gds':>8s} {'secant/gds':>10s} {'a-va mV':>8s} {'b-vb mV':>8s} {'supply uA':>9s}")
    for (corner, seed), points in results.items():
        for p in points:
            print(f"{corner:6s} {str(seed):>4s} {p['temp']:4.0f} {p['vdd']:5.2f} {p['centre']:4d} {p['ic'] * 1e6:7.2f} "
                  f"{p['iq'] * 1e6:7.2f} {p['iq'] / p['ic']:6.3f} {p['gmq'] * 1e6:7.2f} {p['gds'] * 1e6:7.2f} "
                  f"{p['gmq'] / p['gds']:8.3f} {p['sec'] / p['gds']:10.3f} {(p['a'] - p['va']) * 1e3:8.2f} "
                  f"{(p['b'] - p['vb']) * 1e3:8.2f} {-p['isup'] * 1e6:9.2f}")
    if options.seeds:
        print("held ratio gmQ/gds over the seeds: mean, sigma over the mean, lowest and highest over the mean")
        for corner in corners:
            for index, p in enumerate(results[(corner, seeds[0])]):
                ratios = np.array([results[(corner, seed)][index]["gmq"] / results[(corner, seed)][index]["gds"]
                                   for seed in seeds])
                print(f"  {corner} {p['temp']:4.0f} C {p['vdd']:5.2f} V code {p['centre']:2d}: mean {ratios.mean():.3f} "
                      f"sigma {ratios.std(ddof=1) / ratios.mean() * 100:.1f} % range {ratios.min() / ratios.mean():.3f} "
                      f"to {ratios.max() / ratios.mean():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

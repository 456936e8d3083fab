"""Corner crossings run"""

import argparse
import datetime
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

PROJECT_ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.M | re.I)
AI_LINE = re.compile(r"^centre code\s+(\d+), Q code\s+(\d+):.*? f0=([-+0-9.eE]+) MHz (1/Q|Q)=([-+0-9.eE]+)(.*)$", re.M)
AI_LEVELS = re.compile(r"^node DC levels[^:]*: (.*)$", re.M)
TRIM_LINE = re.compile(r"^measurement \d+: (.*)$", re.M)
TRIM_GAIN_REFUSAL = re.compile(r"trimmed peak gain .* is outside")
PARALLEL = 2


@dataclass
class Crossing:
    name: str
    process: str
    passives: str
    vdd: float
    temp: float


CROSSINGS = (
    Crossing("ss_cold", "ss", "wcs", 1.08, 0.0),
    Crossing("ff_hot_low", "ff", "bcs", 1.08, 70.0),
    Crossing("ss_bcs", "ss", "bcs", 1.2, 27.0),
    Crossing("ff_wcs", "ff", "wcs", 1.2, 27.0),
)
BENCHES = ("startup", "ai", "cm_loop", "trim")


def write_header(crossing, models, path):
    """Write the model header in the form that signoff gives its runs."""
    lines = [f"* {crossing.name}: {crossing.process}, {crossing.passives} passives, {crossing.vdd:g} V, {crossing.temp:g} C",
             f".lib {models}/cornerMOSlv.lib mos_{crossing.process}",
             f".lib {models}/cornerMOShv.lib mos_{crossing.process}",
             f".lib {models}/cornerRES.lib res_{crossing.passives}",
             f".lib {models}/cornerCAP.lib cap_{crossing.passives}",
             f".lib {models}/cornerHBT.lib hbt_{crossing.passives}",
             f".lib {models}/cornerDIO.lib dio_{crossing.process}",
             f".include {models}/sg13g2_bondpad.lib",
             ".option seed=1",
             f".temp {crossing.temp:g}",
             f".param vdd={crossing.vdd:g}"]
    path.write_text("\n".join(lines) + "\n")


def write_init(kit, folder):
    """Write the ngspice start-up file with one thread and the kit's compiled models."""
    folder.mkdir(parents=True, exist_ok=True)
    osdi = kit / "libs.tech" / "ngspice" / "osdi"
    models = [osdi / name for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    for model in models:
        if not model.is_file():
            raise SystemExit(f"crossings: no compiled model {model}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {model}" for model in models]
    lines.append(f"setcs sourcepath = ( $sourcepath '{PROJECT_ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def startup_deck(header, netlist, path):
    """Copy the start-up deck with the header and cells in front and its includes made absolute."""
    source = (PROJECT_ROOT / "benches" / "startup.sp").read_text().splitlines()
    body = [re.sub(r"^\.include\s+(spice/\S+)", lambda match: f".include {PROJECT_ROOT / match.group(1)}", line)
            for line in source[1:]]
    path.write_text("\n".join([source[0], f".include {header}", f".include {netlist}", *body]) + "\n")


def command(bench, header, netlist, workdir, crossing):
    python = sys.executable
    if bench == "startup":
        deck = workdir / "startup.sp"
        startup_deck(header, netlist, deck)
        return ["ngspice", "-b", str(deck)]
    if bench == "ai":
        return [python, str(PROJECT_ROOT / "benches" / "ai_bench.py"), "--header", str(header),
                "--netlist", str(netlist), "--workdir", str(workdir)]
    if bench == "cm_loop":
        return [python, str(PROJECT_ROOT / "benches" / "cm_loop.py"), "--header", str(header),
                "--netlist", str(netlist), "--workdir", str(workdir)]
    return [python, "-m", "trim", "--header", str(header), "--netlist", str(netlist),
            "--workdir", str(workdir), "--vdd", f"{crossing.vdd:g}"]


def judge(bench, output):
    """Return the figures as text and the verdict: pass, fail, printed, or None where the bench gave no figure."""
    figures = {name: float(value) for name, value in FIGURE.findall(output)}
    if bench == "startup":
        if "iref_ratio" not in figures:
            return "no iref_ratio", None
        ratio = figures["iref_ratio"]
        return f"iref_ratio {ratio:.4f}", "pass" if 0.95 <= ratio <= 1.05 else "fail"
    if bench == "cm_loop":
        if "cm_phase_margin_deg" not in figures or "cm_crossover_mhz" not in figures:
            return "no margin or crossover", None
        margin, crossover = figures["cm_phase_margin_deg"], figures["cm_crossover_mhz"]
        text = (f"margin {margin:.1f} deg, crossover {crossover:.3f} MHz, "
                f"gain at 1 Hz {figures.get('cm_loop_gain_db', float('nan')):.1f} dB")
        return text, "pass" if margin >= 60.0 and crossover <= 1.0 else "fail"
    if bench == "trim":
        if not {"fc_mhz", "bw_mhz", "pass"} <= figures.keys():
            return "no trimmed figures", None
        text = (f"fc {figures['fc_mhz']:.2f} MHz ({figures.get('fc_err_pct', float('nan')):.2f} %), "
                f"bw {figures['bw_mhz']:.2f} MHz, codes {figures.get('code_f', -1):.0f}/{figures.get('code_q', -1):.0f}, "
                f"{figures.get('measurements', -1):.0f} measurements")
        return text, "pass" if figures["pass"] == 1 else "fail"

    # ai bench: printed, not judged
    rows = {}
    for code_f, code_q, f0, kind, value, rest in AI_LINE.findall(output):
        loss = float(value) if kind == "1/Q" else 1.0 / float(value) if float(value) else float("inf")
        rows[int(code_f), int(code_q)] = (float(f0), loss, rest)
    if not rows:
        return "no resonance lines", None
    centres = "/".join(f"{rows[code, 0][0]:.1f}" if (code, 0) in rows else "-" for code in (0, 32, 63))
    losses = "/".join(f"{rows[32, code][1]:.3f}" if (32, code) in rows else "-" for code in (0, 16, 31))
    text = f"f0 {centres} MHz at codes 0/32/63, 1/Q {losses} at code 32 and Q codes 0/16/31"
    growing = [f"{code_f}/{code_q}" for (code_f, code_q), (_, loss, rest) in rows.items() if "grows" in rest or loss < 0]
    if growing:
        text += f", negative loss at {', '.join(growing)}"
    levels = AI_LEVELS.search(output)
    if levels:
        text += f", nodes {levels.group(1).strip()}"
    return text, "printed"


def run(job):
    crossing, bench, header, netlist, folder, environment = job
    workdir = folder / bench
    workdir.mkdir(parents=True, exist_ok=True)
    log = folder / f"{bench}.log"
    try:
        arguments = command(bench, header, netlist, workdir, crossing)
        done = subprocess.run(arguments, cwd=PROJECT_ROOT, env=environment, capture_output=True, text=True)
    except OSError as error:
        log.write_text(f"could not start: {error}\n")
        return crossing.name, bench, f"could not start: {error}", None
    log.write_text(f"$ {' '.join(arguments)}\n{done.stdout}{done.stderr}exit {done.returncode}\n")
    text, verdict = judge(bench, done.stdout)

    # a deck bench's errors show only in its output
    faults = [line for line in (done.stdout + done.stderr).splitlines() if re.search(r"\berror\b", line, re.I)]
    if done.returncode != 0 or (bench == "startup" and faults):
        reason = (done.stderr.strip().splitlines() or faults or [f"exit {done.returncode}"])[-1].strip()

        # the trim ends non-zero when its trimmed gain leaves the window, which is a miss, not a broken run
        if bench == "trim" and TRIM_GAIN_REFUSAL.search(reason):
            last = TRIM_LINE.findall(done.stdout)
            text = f"refused: {reason.removeprefix('trim failed: ')}" + (f", last {last[-1]}" if last else "")
            return crossing.name, bench, text, "fail"
        return crossing.name, bench, f"did not run: {reason[:160]}", None
    return crossing.name, bench, text, verdict


def main():
    parser = argparse.ArgumentParser(description="Run each block's shortest bench at the corner crossings.")
    parser.add_argument("--kit", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2"))
    parser.add_argument("--netlist", default=str(PROJECT_ROOT / "build" / "cells.spice"),
                        help="cells with the schematic core, for the block benches")
    parser.add_argument("--trim-netlist", help="cells for the trim, for example with the extracted core first")
    parser.add_argument("--output", default=str(PROJECT_ROOT / "build" / "crossings"))
    options = parser.parse_args()
    kit = Path(options.kit).resolve()
    models = kit / "libs.tech" / "ngspice" / "models"
    netlist = Path(options.netlist).resolve()
    trim_netlist = Path(options.trim_netlist or options.netlist).resolve()
    output = Path(options.output).resolve()
    if not models.is_dir():
        print(f"crossings: no model folder {models}", file=sys.stderr)
        return 1
    for path in (netlist, trim_netlist):
        if not path.is_file():
            print(f"crossings: no netlist {path}; run make netlists", file=sys.stderr)
            return 1

    # write the headers and the start-up file
    write_init(kit, output / "init")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(output / "init"))
    for name in [name for name in os.environ if name.startswith("SIGNOFF_")]:
        del environment[name]
    jobs = []
    for crossing in CROSSINGS:
        folder = output / crossing.name
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        write_header(crossing, models, header)
        jobs += [(crossing, bench, header, trim_netlist if bench == "trim" else netlist, folder, environment)
                 for bench in BENCHES]

    # run the trims first, since they take longest
    jobs.sort(key=lambda job: job[1] != "trim")
    revision = subprocess.run(["git", "-C", str(PROJECT_ROOT), "describe", "--always", "--dirty"],
                              capture_output=True, text=True).stdout.strip() or "unknown"
    opening = f"{datetime.date.today()}, revision {revision}, netlist {netlist}, trim netlist {trim_netlist}"
    print(f"{opening}: {len(jobs)} runs on {PARALLEL} processes, logs in {output}", flush=True)
    results = {}
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        for future in as_completed([pool.submit(run, job) for job in jobs]):
            name, bench, text, verdict = future.result()
            results[name, bench] = (text, verdict)
            print(f"{name:11} {bench:8} {verdict or 'error':8} {text}", flush=True)

    # summary in a fixed order
    lines = []
    for crossing in CROSSINGS:
        for bench in BENCHES:
            text, verdict = results[crossing.name, bench]
            lines.append(f"{crossing.name:11} {bench:8} {verdict or 'error':8} {text}")
    (output / "summary.txt").write_text(opening + "\n" + "\n".join(lines) + "\n")
    print("summary:\n" + "\n".join(lines), flush=True)
    broken = sum(verdict is None for _, verdict in results.values())
    missed = sum(verdict == "fail" for _, verdict in results.values())
    print(f"{missed} runs missed a limit, {broken} could not run", flush=True)
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())

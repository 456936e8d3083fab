"""Slow loop margins of the core"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

PROJECT_ROOT = Path(__file__).resolve().parent.parent
SPICE = PROJECT_ROOT / "spice"

AMPLIFIER_CELL = "cm_amp"
AMPLIFIER_OUTPUT = "out"
BROKEN_SUFFIX = "_loop_break"

# Loops by name: the cell that holds the amplifier, the amplifier, the core's instance of that cell,
# and the levels printed with the operating point
LOOPS = {
    "cm": ("ai", "xa1", "xa", {"p": "xdut.pa", "n": "xdut.na", "sense1": "xdut.xcore.xa.sense1",
                               "vref": "xdut.xcore.vref"}),
    "master_n": ("ai_bias", "xan", "xbias", {"drain": "xdut.ibf_core", "vgn": "xdut.xcore.vgn",
                                             "vref": "xdut.xcore.vref"}),
    "master_p": ("ai_bias", "xap", "xbias", {"drain": "xdut.xcore.xbias.dp", "vgp": "xdut.xcore.vgp",
                                             "vref": "xdut.xcore.vref"}),
}

# Centre code 32 (f5) and Q code 16 (q4)
CODE_PINS = "0 0 0 0 0 high 0 0 0 0 high"

POINTS_PER_DECADE = 20
START_HZ = 1.0
STOP_HZ = 1e9
ERROR_PATTERN = re.compile(
    r"error|fatal|abort|interrupted|cannot|can't|could not|unable|no such|not found|unknown"
    r"|undefined|not available|illegal|timestep too small|transient op started|failed",
    re.IGNORECASE)


class BenchError(Exception):
    """A loop run that cannot give a figure."""


def logical_lines(path, seen=None):
    """Yield the lines of a SPICE file with its includes expanded and continuations joined."""
    path = Path(path).resolve()
    seen = set() if seen is None else seen
    if path in seen:
        raise BenchError(f"{path} includes itself")
    if not path.is_file():
        raise BenchError(f"{path} does not exist")
    seen.add(path)

    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())

    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".include":
            target = line.split(None, 1)[1].strip().strip("\"'")
            target = Path(target) if Path(target).is_absolute() else path.parent / target
            yield from logical_lines(target, seen)
        else:
            yield line


def subcircuits(lines):
    """Collect each .subckt as its port list and body lines, keyed by lower-case name."""
    found = {}
    current = None
    for line in lines:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise BenchError(f"nested .subckt {words[1]} inside {current}")
            current = words[1].lower()
            if current in found:
                raise BenchError(f"subcircuit {current} is defined twice")
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line)
    return found


def instance(body, name):
    """Return the index and words of the instance called name, which must appear exactly once."""
    hits = [index for index, line in enumerate(body) if line.split()[0].lower() == name]
    if len(hits) != 1:
        raise BenchError(f"instance {name} found {len(hits)} times, not once")
    return hits[0], body[hits[0]].split()


def nodes_of(body):
    return {word.lower() for line in body for word in line.split()[1:] if "=" not in word}


def renamed(cells, cell, instance_name, new_master):
    """Copy a subcircuit with one instance pointed at another master."""
    if cell not in cells:
        raise BenchError(f"no subcircuit {cell} to copy")
    ports, body = cells[cell]
    index, words = instance(body, instance_name)
    masters = [position for position, word in enumerate(words) if "=" not in word]
    words[masters[-1]] = new_master
    body = list(body)
    body[index] = " ".join(words)
    return ports, body


def broken_cells(netlist, loop):
    """Write the copies of the amplifier's cell, the core and the macro with the break at the amplifier output."""
    cell_name, amplifier, core_instance, _ = LOOPS[loop]
    cells = subcircuits(logical_lines(netlist))
    for cell in ("core", "biequad_trim"):
        if cell in cells:
            raise BenchError(f"the netlist defines {cell} itself, so its copy from {SPICE} would not be the one simulated")
    for cell in (cell_name, AMPLIFIER_CELL):
        if cell not in cells:
            raise BenchError(f"no subcircuit {cell} in {netlist}")

    # find the amplifier output node
    ports, body = cells[cell_name]
    index, words = instance(body, amplifier)
    amplifier_ports = cells[AMPLIFIER_CELL][0]
    connections = [word for word in words[1:] if "=" not in word][:-1]
    if words[len(connections) + 1].lower() != AMPLIFIER_CELL or len(connections) != len(amplifier_ports):
        raise BenchError(f"{amplifier} in {cell_name} is not a {AMPLIFIER_CELL} with {len(amplifier_ports)} ports")
    position = amplifier_ports.index(AMPLIFIER_OUTPUT)
    output = connections[position].lower()
    driver = output + "_driver"
    if driver in nodes_of(body):
        raise BenchError(f"node {driver} already exists in {cell_name}")
    others = [line.split()[0] for number, line in enumerate(body)
              if number != index and output in [word.lower() for word in line.split()[1:]]]
    if not others:
        raise BenchError(f"{amplifier} output {output} drives nothing in {cell_name}")

    # insert the series voltage and shunt current injectors
    words[1 + position] = driver
    body = list(body)
    body[index] = " ".join(words)
    body += [f"vloop_break {output} {driver} dc 0 ac 1",
             f"iloop_break 0 {output} dc 0 ac 0"]
    text = [f".subckt {cell_name}{BROKEN_SUFFIX} {' '.join(ports)}", *body, ".ends", ""]

    # point the core's instance and the core of the macro at the copies
    spice = subcircuits(list(logical_lines(SPICE / "core.spice")) + list(logical_lines(SPICE / "biequad_trim.spice")))
    for cell, child, master in (("core", core_instance, cell_name), ("biequad_trim", "xcore", "core")):
        cell_ports, cell_body = renamed(spice, cell, child, master + BROKEN_SUFFIX)
        text += [f".subckt {cell}{BROKEN_SUFFIX} {' '.join(cell_ports)}", *cell_body, ".ends", ""]
    # an output that is a port of the cell is a net of the core, named there
    output_node = f"xdut.xcore.{core_instance}.{output}"
    if output in [port.lower() for port in ports]:
        core_ports, core_body = spice["core"]
        _, core_words = instance(core_body, core_instance)
        output_node = f"xdut.xcore.{core_words[1 + [port.lower() for port in ports].index(output)].lower()}"
    return output, output_node, others, "\n".join(text)


DECK = """* loop break at a cm_amp output
.include {header}
.include {netlist}
.include {spice}/dac_f.spice
.include {spice}/dac_q.spice
.include {cells}

vsup vdd 0 dc {{vdd}}
vhigh high 0 dc {{vdd}}

* Input quiet behind 100 ohm, outputs loaded
rsp inp 0 50
rsn inn 0 50
xdut vdd 0 inp inn outp outn {codes} biequad_trim{suffix}
cloadp outp 0 200f
cloadn outn 0 200f

* Start at the running state of the bias and the masters' loops, as the AC fixture does
.nodeset v(xdut.xbias.ngate)=0.5 v(xdut.xbias.pgate)={{vdd-0.55}} v(xdut.xbias.degeneration)=0.1
+ v(xdut.xbias.cascode_gate)=0.65 v(xdut.xbias.cascode_source)=0.3 v(xdut.xbias.shift)=0.1 v(xdut.xbias.startup)=0
+ v(xdut.xcore.vgn)=0.55 v(xdut.xcore.vgp)={{vdd-0.6}} v(xdut.ibf_core)={{vdd/2}}

.control
set num_threads=1
save {levels} v({output_node}) v({path}.{output}_driver) v.{path}.vloop_break#branch
op
{level_lets}
echo "levels: {level_echo}"
ac dec {per_decade} {start:g} {stop:g}
wrdata {voltage_file} v({output_node}) v({path}.{output}_driver) v.{path}.vloop_break#branch
alter @v.{path}.vloop_break[acmag] = 0
alter @i.{path}.iloop_break[acmag] = 1
ac dec {per_decade} {start:g} {stop:g}
wrdata {current_file} v({output_node}) v({path}.{output}_driver) v.{path}.vloop_break#branch
.endc
.end
"""


def read_run(path, points):
    """Read one injection run as frequency, load-side and driver-side voltages, and source current."""
    if not path.is_file():
        raise BenchError(f"ngspice wrote no {path.name}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape != (points, 9) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name} holds {data.shape} values, not {points} rows of 9")
    if not np.allclose(data[:, 0], data[:, 3]) or not np.allclose(data[:, 0], data[:, 6]):
        raise BenchError(f"{path.name} mixes frequency columns")
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5], data[:, 7] + 1j * data[:, 8]


def loop_gain(voltage_run, current_run):
    """Combine the two injections into the loop gain T, positive at low frequency for negative feedback.

    The series source lifts the load side over the driver side, and the shunt source drives 1 A
    into the load side. Middlebrook's general result joins the two ratios.
    """
    frequency, load_v, driver_v, _ = voltage_run
    frequency_i, load_i, driver_i, branch = current_run
    if not np.allclose(frequency, frequency_i):
        raise BenchError("the two injection runs swept different frequencies")

    # check that each run carried its own injection alone
    if not np.allclose(load_v - driver_v, 1.0, rtol=0.0, atol=1e-6):
        raise BenchError("the voltage run does not carry 1 V across the break")
    if not np.allclose(load_i - driver_i, 0.0, rtol=0.0, atol=1e-6 * np.max(np.abs(load_i))):
        raise BenchError("the current run still carries a voltage across the break")

    voltage_ratio = -driver_v / load_v
    driver_current = -branch
    current_ratio = -driver_current / (driver_current + 1.0)
    return frequency, (voltage_ratio * current_ratio - 1.0) / (voltage_ratio + current_ratio + 2.0)


def crossover(frequency, gain):
    """Return the frequency and phase margin of every fall through unity gain."""
    magnitude = np.abs(gain)
    if not magnitude[0] > 1.0:
        raise BenchError(f"loop gain is {magnitude[0]:.3g} at {frequency[0]:g} Hz, so no crossover")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90.0:
        raise BenchError(f"loop phase is {phase[0]:.0f} deg at {frequency[0]:g} Hz: the loop is positive there")
    phase -= 360.0 * round(phase[0] / 360.0)

    # every fall through unity, by log interpolation
    crossings = []
    for index in np.flatnonzero((magnitude[:-1] >= 1.0) & (magnitude[1:] < 1.0)):
        share = math.log(magnitude[index]) / math.log(magnitude[index] / magnitude[index + 1])
        log_f = math.log10(frequency[index]) + share * math.log10(frequency[index + 1] / frequency[index])
        crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
        crossings.append((10.0 ** log_f, 180.0 + crossing_phase))
    if not crossings:
        raise BenchError(f"loop gain stays above 1 up to {frequency[-1]:g} Hz")
    return crossings


def main():
    parser = argparse.ArgumentParser(description="Phase margin of a slow loop of the core, broken at its amplifier output.")
    parser.add_argument("--loop", choices=sorted(LOOPS), default="cm",
                        help="cm: common mode of resonator A port 1; master_n, master_p: the gyrator masters' drain loops")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args()

    try:
        for name in ("header", "netlist", "workdir"):
            if not getattr(options, name):
                raise BenchError(f"no {name}: give --{name} or run under signoff")
        header = Path(options.header).resolve()
        netlist = Path(options.netlist).resolve()
        workdir = Path(options.workdir).resolve()
        if not header.is_file():
            raise BenchError(f"header {header} does not exist")
        workdir.mkdir(parents=True, exist_ok=True)

        # write the broken copies and the deck
        cell_name, amplifier, core_instance, levels_of = LOOPS[options.loop]
        instance_path = f"xdut.xcore.{core_instance}"
        output, output_node, loads, cells_text = broken_cells(netlist, options.loop)
        print(f"breaking {amplifier} output {output} of {cell_name} {core_instance}, which drives {', '.join(loads)}", flush=True)
        cells = workdir / "cm_loop_cells.spice"
        cells.write_text(cells_text)
        voltage_file, current_file = workdir / "cm_loop_voltage.txt", workdir / "cm_loop_current.txt"
        for path in (voltage_file, current_file):
            if path.exists():
                path.unlink()
        probes = {**levels_of, output: output_node}
        levels = " ".join(f"v({node})" for node in levels_of.values())
        level_lets = "\n".join(f"let level_{name} = v({node})" for name, node in probes.items())
        level_echo = " ".join(f"{name}=$&level_{name}" for name in probes)
        deck = workdir / "cm_loop.sp"
        deck.write_text(DECK.format(header=header, netlist=netlist, spice=SPICE, cells=cells, codes=CODE_PINS,
                                    suffix=BROKEN_SUFFIX, levels=levels, path=instance_path, output=output, output_node=output_node,
                                    level_lets=level_lets, level_echo=level_echo, per_decade=POINTS_PER_DECADE,
                                    start=START_HZ, stop=STOP_HZ, voltage_file=voltage_file,
                                    current_file=current_file))

        # run both injections in one ngspice process
        print(f"running {deck}", flush=True)
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, capture_output=True, text=True)
        (workdir / "cm_loop.log").write_text(done.stdout + done.stderr)
        faults = [line for line in (done.stdout + done.stderr).splitlines() if ERROR_PATTERN.search(line)]
        if done.returncode != 0 or faults:
            raise BenchError(f"ngspice failed on {deck.name}: {(faults or [f'exit {done.returncode}'])[0].strip()}")
        for line in done.stdout.splitlines():
            if line.startswith("levels:"):
                print(line, flush=True)

        # combine the injections
        points = round(POINTS_PER_DECADE * math.log10(STOP_HZ / START_HZ)) + 1
        frequency, gain = loop_gain(read_run(voltage_file, points), read_run(current_file, points))
        crossings = crossover(frequency, gain)
    except BenchError as error:
        print(f"loop bench failed: {error}", file=sys.stderr, flush=True)
        return 1

    print(f"loop gain at {frequency[0]:g} Hz: {abs(gain[0]):.3g}", flush=True)
    for crossing_hz, margin in crossings:
        print(f"unity loop gain at {crossing_hz / 1e6:.4g} MHz, phase margin {margin:.1f} deg", flush=True)
    worst = min(margin for _, margin in crossings)
    print(f"loop_gain_db = {20.0 * math.log10(abs(gain[0])):.2f}")
    print(f"crossover_mhz = {max(hz for hz, _ in crossings) / 1e6:.4f}")
    print(f"phase_margin_deg = {worst:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ==============================================================================
# ngspice.py: run ngspice decks from the Python benches
# ==============================================================================

import os
import re
import resource
import subprocess
from pathlib import Path

import numpy

# ------------------------------------------------------------------------------
# Settings shared by every transient
# ------------------------------------------------------------------------------
# One maximum step for the osc bench, the model fit and the loop, because
# trapezoidal integration slows the tank by a fixed share at a given step.
MAX_STEP = 6.25e-12

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

# Log lines that void a run. Failed measures are left to the caller, because
# searches expect some. ngspice only warns of an ignored instance line or an
# unknown control command, so both are listed here.
PROBLEMS = re.compile(r"(?im)^.*(?:\berror\b|timestep too small|simulation\(s\) aborted|"
                      r"could not find a valid modelname|unable to open|"
                      r"instance line, ignored|no such command available).*$")

# The runner's own line, written after ngspice exits.
CPU_LINE = "CPU time of ngspice (seconds)"


class SimulationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Deck assembly
# ------------------------------------------------------------------------------
def header_lines():
    """Models and cells as signoff hands them to a command bench."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set; run the bench through signoff")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise SimulationError(f"{path} does not exist")
    return [f'.include "{header}"', f'.include "{netlist}"']


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(name, body, folder=None, minutes=60):
    """Run one deck body (no title, models or .end) in folder and return its log.

    The log ends with the runner's line of ngspice's CPU seconds.
    """
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", "."))
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text("\n".join([f"* {name}", *header_lines(), body, ".end", ""]))

    # Take the CPU time from the kernel, because ngspice 45 as installed clocks
    # its analysis and elapsed times by the wall. The difference counts this
    # child alone as long as no other thread of the bench runs a subprocess.
    start = child_seconds()
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck} ran past {minutes} minutes") from error
    text = done.stdout + done.stderr + f"\n{CPU_LINE} = {child_seconds() - start:.3f}\n"
    log.write_text(text)

    problems = [line for line in PROBLEMS.findall(text) if "measure" not in line.lower()]
    if done.returncode != 0 or problems:
        raise SimulationError(f"{deck}: exit {done.returncode}: {problems[:3]}")
    return text


# ------------------------------------------------------------------------------
# Figures in a log
# ------------------------------------------------------------------------------
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
FIGURE = re.compile(r"(?m)^[ \t]*([A-Za-z_]\w*)[ \t]*=[ \t]*(\S+)")


def measures(text):
    """The values that meas and print lines put in a log, by name.

    A failed measure ("name = failed") is left out. A value that starts like a
    number but is not a plain one (1.5n, 3.2GHz, nan) raises, since a figure
    read wrong would pass unseen.
    """
    found = {}
    for name, value in FIGURE.findall(text):
        if NUMBER.fullmatch(value):
            found[name.lower()] = float(value)
        elif value.lower() == "failed":
            continue
        elif value[0] in "+-.0123456789" or value.lower() in ("nan", "inf"):
            raise SimulationError(f"{name} = {value} is not a plain number")
    return found


# ------------------------------------------------------------------------------
# Run times
# ------------------------------------------------------------------------------
# Circuit counters restart at each circuit load (first load, reset, source).
# Process figures run from ngspice's start. A figure counts only when printed
# after the last analysis that it covers.
CIRCUIT_FIGURES = {
    "analysis":  ("Total analysis time (seconds)", float),
    "points":    ("Accepted timepoints",           int),
}
PROCESS_FIGURES = {
    "cpu":       (CPU_LINE,                        float),
    "total_cpu": ("Total CPU time (seconds)",      float),
    "elapsed":   ("Total elapsed time (seconds)",  float),
}
CIRCUIT  = re.compile(r"(?m)^Circuit: ")
ANALYSIS = re.compile(r"(?m)^No\. of Data Rows : ")


def last_figure(text, label, kind):
    """Last value printed under label in text, or None."""
    found = None
    for match in re.finditer(rf"(?m)^[ \t]*{re.escape(label)}[ \t]*=[ \t]*(\S*)", text):
        try:
            found = kind(match[1])
        except ValueError as error:
            raise SimulationError(f"unreadable line: {match[0].strip()}") from error
        after = text[match.end():]
    if found is None or ANALYSIS.search(after):
        return None
    return found


def timing(text):
    """Run-time figures of a log by name, None where not printed in full.

    cpu is the runner's line and total_cpu the rusage line of ngspice builds
    that print one. analysis, elapsed and points are ngspice's, and this build
    clocks analysis and elapsed by the wall. analysis and points are summed
    over the circuits loaded in the run.
    """
    figures = {name: last_figure(text, label, kind) for name, (label, kind) in PROCESS_FIGURES.items()}

    cuts = [match.start() for match in CIRCUIT.finditer(text)][1:]
    bounds = [0, *cuts, len(text)]
    pieces = [text[start:end] for start, end in zip(bounds, bounds[1:])]
    for name, (label, kind) in CIRCUIT_FIGURES.items():
        values = [last_figure(piece, label, kind) for piece in pieces
                  if label in piece or ANALYSIS.search(piece)]
        figures[name] = sum(values) if values and None not in values else None
    return figures


def cpu_seconds(text):
    """CPU seconds and accepted time points of a run.

    The CPU time is the runner's line or ngspice's "Total CPU time". ngspice's
    analysis time is not taken, since this build clocks it by the wall. A log
    without "Accepted timepoints" after its last analysis raises, because a
    transient run with uic reads like an operating point in the log. Print
    `rusage all` at the end of the control block (0 points for .op and .dc).
    """
    figures = timing(text)
    seconds = figures["cpu"] if figures["cpu"] is not None else figures["total_cpu"]
    if seconds is None:
        raise SimulationError("the log holds no CPU time; run the deck through ngspice.run")
    if figures["points"] is None:
        raise SimulationError("the log holds no accepted time points after its last analysis; print rusage all")
    return seconds, figures["points"]


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------
def read_wrdata(path, names):
    """Columns of an ngspice wrdata file with one vector a pair, as arrays by name."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    rows = [line for line in path.read_text().splitlines() if line.strip() and not line.lstrip().startswith("#")]
    if not rows:
        raise SimulationError(f"{path} holds no data")
    try:
        data = numpy.loadtxt(rows, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path} is not a plain wrdata table: {error}") from error
    if data.shape[1] != 2 * len(names):
        raise SimulationError(f"{path} has {data.shape[1]} columns, not {2 * len(names)}")
    if not numpy.all(numpy.isfinite(data)):
        raise SimulationError(f"{path} holds values that are not finite")
    waves = {"time": data[:, 0]}
    for index, name in enumerate(names):
        waves[name] = data[:, 2 * index + 1]
    return waves


def read_point(path):
    """Node voltages at time 0 of an ASCII raw file written after a transient, by node name.

    Only the first point is read, which is the transient's operating point.
    Branch currents are left out."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        names = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise SimulationError(f"{path} is not an ASCII raw file: {error}") from None

    # Variables, one a line: index, name, type
    variables = [line.split() for line in lines[names:names + count]]
    if len(variables) != count or any(len(words) != 3 for words in variables):
        raise SimulationError(f"{path} does not list its {count} variables")
    if variables[0][1:] != ["time", "time"]:
        raise SimulationError(f"{path} is not a transient's raw file")

    # First point: its index and time, then one value a line, then a blank line
    first = lines[values:values + count]
    if lines[values + count:values + count + 1] not in ([], [""]):
        raise SimulationError(f"{path} holds more than {count} values a point")
    try:
        index, time = first[0].split()
        data = numpy.array([float(time), *(float(line) for line in first[1:])])
    except (IndexError, ValueError) as error:
        raise SimulationError(f"{path} holds an unreadable first point: {error}") from None
    if index != "0" or len(data) != count or not numpy.all(numpy.isfinite(data)):
        raise SimulationError(f"{path} holds no whole first point of {count} finite values")
    if data[0] != 0.0:
        raise SimulationError(f"{path} starts at {data[0]:g} s, not at the operating point")

    voltages = {}
    for (_, name, kind), value in zip(variables, data):
        if kind == "voltage":
            if not (name.startswith("v(") and name.endswith(")")):
                raise SimulationError(f"{path} names a voltage {name}")
            voltages[name[2:-1]] = float(value)
    if not voltages:
        raise SimulationError(f"{path} holds no node voltage")
    return voltages


# ------------------------------------------------------------------------------
# Runs outside signoff
# ------------------------------------------------------------------------------
def typical(folder, cells):
    """Set the environment of a command bench for tt_27C_1v80 in folder, with the given cell files."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text(f'.lib "{KIT}" tt\n.option seed=1\n.temp 27\n.param vdd=1.8\n')
    netlist.write_text("\n".join(Path(cell).read_text() for cell in cells))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    os.environ.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_VDD="1.8",
                      SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt_27C_1v80", SPICE_USERINIT_DIR=str(folder))

# ==============================================================================
# ngspice.py: run ngspice decks from the Python benches
# ==============================================================================

import os
import re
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
    return [f'.include "{header}"', f'.include "{netlist}"']


def run(name, body, folder=None, minutes=60):
    """Run one deck body (no title, models or .end) in folder and return its log."""
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", "."))
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text("\n".join([f"* {name}", *header_lines(), body, ".end", ""]))

    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck} ran past {minutes} minutes") from error
    log.write_text(done.stdout + done.stderr)

    text = done.stdout + done.stderr
    problems = re.findall(r"(?im)^.*(?:\berror\b|timestep too small|simulation\(s\) aborted|"
                          r"could not find a valid modelname|unable to open).*$", text)
    problems = [line for line in problems if "measure" not in line.lower()]
    if done.returncode != 0 or problems:
        raise SimulationError(f"{deck}: exit {done.returncode}: {problems[:3]}")
    return text


def measures(text):
    """The values that meas and print lines put in a log, by name."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\b", text):
        found[name.lower()] = float(value)
    return found


def cpu_seconds(text):
    """CPU time and accepted time points of a run, from rusage output."""
    seconds = re.search(r"Total analysis time \(seconds\) = +([0-9.]+)", text)
    points = re.search(r"Accepted timepoints = +([0-9]+)", text)
    if not seconds or not points:
        raise SimulationError("the log holds no rusage figures")
    return float(seconds[1]), int(points[1])


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------
def read_wrdata(path, names):
    """Columns of an ngspice wrdata file with one vector a pair, as arrays by name."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise SimulationError(f"{path} has {data.shape[1]} columns, not {2 * len(names)}")
    waves = {"time": data[:, 0]}
    for index, name in enumerate(names):
        waves[name] = data[:, 2 * index + 1]
    return waves

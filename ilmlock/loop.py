# ==============================================================================
# loop.py: loop bench, settling run and transistor step run
# ==============================================================================

import multiprocessing
import os
import re
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from ilmlock import logic, measure, model, ngspice, osc

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------
ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "top/ilmlock.spice"

REF_PERIOD  = 10e-9
REF_EDGE    = 100e-12    # reference edges through 50 ohm
FIRST_EDGE  = 5e-9
PHASE_LOAD  = "150f"
LINE_WIRE   = "20f"      # logic buffers to the banks, as in the oscillator bench
TARGET_HZ   = 3.2e9
KICK        = 2e-3       # amperes into the tank for 50 ps, which starts it without moving the bias

# Device bypass of the transient run, left off. In a pair of step runs at
# tt_27C_1v80 it saved 13% of the CPU and made the same decisions, but ran
# the DCO 46 ppm fast from the first nanosecond, over twice the start row's
# 20 ppm. The operating point is solved without bypass in a run of its own,
# since with bypass it lands in a low-current state of the bias (0.8 mA of
# supply against 10 mA at ss_125C_1v71), and the transient starts from its
# node voltages as .ic with bypass set in the deck. An option given in the
# control block after a stop never reaches the paused transient. ngspice
# holds .ic only in a transient's operating point, so the operating point
# run is a transient cut at POINT_STOP.
BYPASS     = False
POINT_STOP = 1e-12
POINT_FILE = "point.raw"

# Nodes left out of the transient's .ic follow from the nodes held. .ic
# cannot name the nodes that ngspice makes inside the kit's devices
# (instance#body), and KLU cannot hold a node that no conductance touches: a
# charge capacitor's own node (instance_int1), and reset_n, which only its
# source and a bridge input see. The deck's other sources set theirs.
INTERNAL = re.compile(r"#[a-z]+$|_int\d+$")
SOURCED  = ("vdd", "vdl", "refsource", "reset_n")

# With use_preset = 1 the logic takes the restart on the reference edge two
# cycles after the reset release edge, and the first feedback edge in step
# follows one cycle later. Reset rises at 20 ns, when the kicked tank and the
# dividers have run for over 10 ns at every corner.
RESET_EDGE   = 1         # reset_n rises half a cycle after this reference edge
RESTART_EDGE = RESET_EDGE + 2
STEP_EDGE    = RESTART_EDGE + 1

# Transistor step run, in edges counted from the first edge in step. The
# first edge in step is placed START_OFFSET from the detector's balance
# point, on the side away from the step, so that the decisions before the
# step do not hang on the detector's threshold. An edge at the threshold
# moves by 4.7 ps with the latch's decision.
START_OFFSET = 15e-12
STEP_INDEX   = 3
STEP_SIZE    = 100e-12
STEP_CYCLES  = 10
POWER_EDGES  = 4         # power over the last reference cycles of the run
RESTART_SPAN = 1e-9      # first feedback edge after the restart, either side of its reference edge
SAMPLE       = model.SAMPLE_DELAY / REF_PERIOD   # decisions and bank lines read 3 ns after an edge

# Reference moves inside the transistor run. div16 free-runs from time 0, and
# after the restart fb falls on the 8th clk edge and rises on the 16th, so
# its first rise is predicted from that fall, 8 clk periods and the fall to
# rise skew of the last free-running fb period before the restart.
FREE_SPAN   = 9e-9       # last free-running fb rise sought from this long before the restart edge
FALL_AFTER  = 3.5e-9     # fb fall of the restart sought from this long after the restart edge
HALF_CLOCKS = 8
MOVE_BEFORE = 3e-9       # each move made this long before the edge it moves, while the reference is low

# The local fit's window is the fitted table's own error in LSB and this
# margin either side of the table's code. In the clean-clone run the
# transistors ran about 320 ppm, 8 LSB, under the table at tt_27C_1v80, an
# error that the fit's table check against the oscillator method cannot see.
LOCAL_MARGIN = 12

# Settling run and whole loop
PHASE_ERROR = 300e-12
WINDOW      = 64
FULL_CYCLES = 300

TRIM_MID = [1, 0, 0, 0, 0]
PHASES   = ["0", "90", "180", "270"]

SC_HD = osc.SC_HD


class LoopError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Preset codes
# ------------------------------------------------------------------------------
# fine_cal codes, the same as the logic's
FG_HIGH      = 12
MID_FINE     = 64
FINE_LOW     = 8
FINE_HIGH    = 119
FINE_PROBES  = (40, 88)
SEARCH_MOVES = 8


@dataclass
class Preset:
    coarse: int
    fine: int
    fg: int
    hz: float
    error_ppm: float
    coarse_step_hz: float
    fine_step_hz: float


def fine_gain(frequency, band):
    """fine_cal: the fg whose span is nearest the larger coarse step to a neighbour plus 5 MHz on band."""
    try:
        fg, _ = model.band_gain(frequency, band)
    except model.ModelError as error:
        raise LoopError(f"no fg fits band {band}: {error}") from None
    return fg


def search_band(frequency, fg, start, target):
    """Band whose mid fine code is nearest target, stepping by the measured coarse step.

    The step is taken from the two bands tried last, so it follows the bank's
    growth across the range. A move onto a band already tried ends the
    search, and the nearest band tried is kept."""
    tried = {}

    def at(coarse):
        if coarse not in tried:
            tried[coarse] = frequency(coarse, MID_FINE, fg)
        return tried[coarse]

    coarse = start
    other = coarse + 1 if coarse < osc.COARSE_CODES - 1 else coarse - 1
    previous = other
    at(other)
    for _ in range(SEARCH_MOVES):
        step = (at(min(coarse, previous)) - at(max(coarse, previous))) / abs(coarse - previous)
        if step <= 0:
            raise LoopError(f"the frequency does not fall from band {min(coarse, previous)} "
                            f"to {max(coarse, previous)} at fg {fg}")
        move = int(round((at(coarse) - target) / step))
        following = int(numpy.clip(coarse + move, 0, osc.COARSE_CODES - 1))
        if following == coarse or following in tried:
            break
        previous, coarse = coarse, following
        at(coarse)
    best = min(tried, key=lambda code: abs(tried[code] - target))
    return best, step


def fine_code(frequency, coarse, fg, target):
    """Fine code for target on a band by interpolation, and the fine step in Hz a code."""
    low, high = FINE_PROBES
    upper, lower = frequency(coarse, low, fg), frequency(coarse, high, fg)
    slope = (upper - lower) / (high - low)
    if slope <= 0:
        raise LoopError(f"the fine bank does not lower the frequency on band {coarse} at fg {fg}")
    return low + (upper - target) / slope, slope


def presets(frequency, fg=None, target=TARGET_HZ, start=16):
    """Coarse, fine and fg codes for target from a frequency function.

    frequency(coarse, fine, fg) gives the DCO frequency in Hz. The band is
    searched, fg is set by the fine_cal rule there unless given, the search is
    repeated at that fg (fhi carries the trim, so fg moves every band), and
    the neighbouring band is taken when it puts the fine code nearer
    mid-range."""
    coarse, _ = search_band(frequency, fg if fg is not None else FG_HIGH, start, target)
    if fg is None:
        fg = fine_gain(frequency, coarse)
        coarse, _ = search_band(frequency, fg, coarse, target)

    fine, slope = fine_code(frequency, coarse, fg, target)
    candidates = {coarse: (fine, slope)}
    for other in (coarse - 1, coarse + 1):
        if 0 <= other < osc.COARSE_CODES:
            candidates[other] = fine_code(frequency, other, fg, target)
    coarse = min(candidates, key=lambda code: abs(candidates[code][0] - MID_FINE))
    fine, slope = candidates[coarse]

    fine = int(round(fine))
    if not FINE_LOW <= fine <= FINE_HIGH:
        raise LoopError(f"the preset fine code {fine} on band {coarse} at fg {fg} lies outside "
                        f"{FINE_LOW} to {FINE_HIGH}")
    hz = frequency(coarse, fine, fg)
    other = coarse + 1 if coarse < osc.COARSE_CODES - 1 else coarse - 1
    step = abs(frequency(coarse, MID_FINE, fg) - frequency(other, MID_FINE, fg))
    return Preset(coarse, fine, fg, hz, (hz / target - 1) * 1e6, step, slope)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def reference_edges(cycles, shift=0.0, step=0.0):
    """Reference rising edges, moved shift late from STEP_EDGE on and step more from STEP_EDGE + STEP_INDEX on."""
    edges = FIRST_EDGE + REF_PERIOD * numpy.arange(cycles + 1)
    edges[STEP_EDGE:] += shift
    edges[STEP_EDGE + STEP_INDEX:] += step
    return edges


def reference_pulse(vdd, delay):
    """Pulse values of the reference source whose first edge is centred at delay."""
    return (f"0 {vdd:g} {delay - REF_EDGE / 2:.6e} {REF_EDGE:g} {REF_EDGE:g} "
            f"{REF_PERIOD / 2 - REF_EDGE:g} {REF_PERIOD:g}")


def reference_source(vdd):
    """Reference pin through 50 ohm, a pulse source that the run's control block moves."""
    return "\n".join([f"vref refsource 0 pulse({reference_pulse(vdd, FIRST_EDGE)})", "rref refsource ref 50"])


def reference_moves(vdd, target, step, step_edge=STEP_EDGE + STEP_INDEX):
    """Control lines that move the reference inside the run, and the time of the first move.

    The reference moves from STEP_EDGE on so that the first feedback edge
    after the restart lands target after it, and step more from step_edge
    on. Each move is made while the reference is low in both its old and
    its new timing, so the pin sees no jump."""
    restart = FIRST_EDGE + RESTART_EDGE * REF_PERIOD
    level = f"{vdd / 2:g}"
    pulse = reference_pulse(vdd, 0.0).split()
    moved = " ".join([*pulse[:2], "$&delay", *pulse[3:]])
    lines = ["* first edge in step predicted from the restart's fb fall",
             f"meas tran restart_ref when v(ref)={level} rise=1 from={restart - RESTART_SPAN:.6e}",
             f"meas tran free_rise when v(xtop.fb)={level} rise=1 from={restart - FREE_SPAN:.6e}",
             f"let free_from = free_rise - {0.6 * REF_PERIOD:.6e}",
             f"meas tran free_fall when v(xtop.fb)={level} fall=1 from=$&free_from",
             f"meas tran free_clk when v(ti)={level} rise=1 from=$&free_fall",
             f"meas tran free_clk_last when v(ti)={level} rise={HALF_CLOCKS + 1} from=$&free_fall",
             "let skew = free_rise - free_fall - (free_clk_last - free_clk)",
             f"meas tran restart_fall when v(xtop.fb)={level} fall=1 from={restart + FALL_AFTER:.6e}",
             f"let clk_from = restart_fall - {(HALF_CLOCKS + 1.6) * REF_PERIOD / 16:.6e}",
             f"meas tran restart_clk when v(ti)={level} rise=1 from=$&clk_from",
             f"meas tran restart_clk_last when v(ti)={level} rise={HALF_CLOCKS + 1} from=$&clk_from",
             "let predicted = restart_fall + restart_clk_last - restart_clk + skew",
             f"let shift = predicted - ({target:.6e}) - restart_ref - {REF_PERIOD:g}",
             f"let delay = {FIRST_EDGE - REF_EDGE / 2:.6e} + shift",
             "print skew predicted shift",
             "delete all",
             f"alter @vref[pulse] = [ {moved} ]"]
    if step:
        lines += [f"stop when time > {FIRST_EDGE + step_edge * REF_PERIOD - MOVE_BEFORE:.6e}",
                  "resume",
                  f"let delay = delay + ({step:.6e})",
                  "delete all",
                  f"alter @vref[pulse] = [ {moved} ]"]
    return lines, restart + REF_PERIOD - MOVE_BEFORE


COARSE = [f"c{bit}" for bit in range(4, -1, -1)]
UNARY  = [f"fu{index}" for index in range(30, -1, -1)]
BINARY = ["fl1", "fl0"]
GAIN   = [f"fg{bit}" for bit in range(3, -1, -1)]
GEAR   = [f"gear{bit}" for bit in range(3, -1, -1)]
STATE  = [f"s{bit}" for bit in range(7, -1, -1)]

# Vectors written by the step run and by the whole loop
STEP_SIGNALS = ["ref", "refo", "fb", "ti", "early", "supply", *GEAR, *UNARY, *BINARY]
FULL_SIGNALS = ["ref", "refo", "fb", "ti", "supply", *GEAR]
PROBES = {"fb": "v(xtop.fb)", "supply": "i(vdd)"}


def deck(coarse, fine, fg, vdd, stop, hold_gear, signals, target, step=0.0, bypass=None, solver="klu"):
    """Whole transistor loop with the logic through d_cosim, started from preset codes.

    Returns the body of the operating point run, which writes POINT_FILE,
    and a function that gives the transient run's body from that point's
    node voltages. The reference is moved inside the transient so that the
    first edge in step has the error target, and step more STEP_INDEX
    cycles later. solver is klu or sparse."""
    bypass = BYPASS if bypass is None else bypass
    if solver not in ("klu", "sparse"):
        raise LoopError(f"no solver {solver!r}")
    reset = FIRST_EDGE + RESET_EDGE * REF_PERIOD + REF_PERIOD / 2

    lines = [f'.include "{TOP}"', f'.include "{SC_HD}"',
             "* supplies, analog blocks on vdd, the logic boundary cells on vdl",
             "vdd vdd 0 {vdd}", "vdl vdl 0 {vdd}",
             reference_source(vdd), ""]

    # Logic outputs through kit buffers
    driven = {"coarse": COARSE, "fine_unary": UNARY, "fine_binary": BINARY, "fine_gain": GAIN,
              "fast": ["fast"], "arm": ["arm"], "sleep": ["sleep"]}
    outputs = {field: [f"logic_{line}" for line in names] for field, names in driven.items()}
    outputs.update(gear=GEAR, locked="locked", failure="failure")
    lines.append("* logic outputs through kit buffers")
    for names in driven.values():
        for line in names:
            lines += [f"xbuf_{line} logic_{line} 0 0 vdl vdl {line} sky130_fd_sc_hd__buf_2",
                      f"cw_{line} {line} 0 {LINE_WIRE}"]
    for line in [*GEAR, "locked", "failure"]:
        lines.append(f"cw_{line} {line} 0 5f")

    # Analog outputs through kit inverters
    lines.append("* analog outputs through kit inverters")
    for source, name in [("refo", "ref_n"), ("early", "early_n"), ("ti", "ti_n"), ("tq", "tq_n"),
                         *[(line, f"{line}_n") for line in STATE]]:
        lines += [f"xinv_{name} {source} 0 0 vdl vdl {name} sky130_fd_sc_hd__inv_1",
                  f"cw_{name} {name} 0 5f"]

    # The preset start skips band search, so coarse_floor is tied low.
    level = {0: "0", 1: "vdl"}
    inputs = {"ref_n": "ref_n", "early_n": "early_n", "reset_n": "reset_n",
              "state_n": [f"{line}_n" for line in STATE], "ti_n": "ti_n", "tq_n": "tq_n",
              "preset_coarse": [level[b] for b in bits(coarse, 5)],
              "preset_fine": [level[b] for b in bits(fine, 7)],
              "preset_gain": [level[b] for b in bits(fg, 4)],
              "use_preset": "vdl", "hold_gear": level[int(hold_gear)],
              "coarse_floor": ["0"] * 5}
    lines.append(f"vreset reset_n 0 pwl(0 0 {reset:.6e} 0 {reset + REF_EDGE:.6e} {{vdd}})")
    lines.append(logic.cosim_lines(inputs, outputs, name="logic", supply=vdd))

    # Trims at mid code and the idle spacing detector, tied by a kit tie cell
    lines.append("xtie 0 0 vdl vdl tie_hi tie_lo sky130_fd_sc_hd__conb_1")
    trims = []
    for _ in PHASES:
        for _ in ("tr", "tf"):
            trims += [f"tie_{'hi' if b else 'lo'}" for b in TRIM_MID]

    # Whole transistor loop
    ports = ["vdd", "0", "ref", "p0", "p90", "p180", "p270", *COARSE, *UNARY, *BINARY, *GAIN, "fast",
             "sleep", "arm", *trims, "tie_lo", "tie_lo", "tie_lo", "tie_lo", "tie_lo",
             "early", "refo", *STATE, "ti", "tq", "dec"]
    lines.append("xtop " + " ".join(ports) + " ilmlock")
    lines += [f"cload{phase} p{phase} 0 {PHASE_LOAD}" for phase in PHASES]
    lines.append("cw_dec dec 0 5f")

    # Start the varactor wells near flo, which is vdd, by nodesets, since a
    # first Newton step far off overflows the varactor model's cosh. Initial
    # conditions there held the slow corner's tank still for 43 ns after the
    # operating point, and at typical left the DCO 440 ppm fast, because the
    # bias settles from an operating point solved with the wells forced.
    wells = " ".join(f"v(xtop.xdco.{node})={vdd:g}" for node in varactor_nodes())
    vectors = " ".join(PROBES.get(name, f"v({name})") for name in signals)
    # In the operating point the bridges hold every logic output at 0 V over
    # its .ic, and the .ic holds the buffered lines that the blocks see. Start
    # those low, as the logic drives them within the first nanosecond, but
    # start fg at its preset and fast high, as the logic holds them from
    # reset: fhi follows an fg step only through its filter's bypass, in 0.1
    # to 0.2 us.
    held = {**dict(zip(GAIN, bits(fg, 4))), "fast": 1}
    low = " ".join(f"v({node})={held.get(line, 0) * vdd:g}"
                   for names in driven.values() for line in names for node in (f"logic_{line}", line))
    moves, first_move = reference_moves(vdd, target, step)
    options = "method=trap" + (" klu" if solver == "klu" else "") + " noopiter trtol=30 chgtol=1e-13"
    lines.append(f"ikick xtop.outn xtop.outp pwl(0 0 20p {KICK:g} 70p {KICK:g} 90p 0)")

    # Operating point without bypass, written with every node voltage
    point = "\n".join([*lines,
                       f".ic {low}",
                       f".nodeset {wells}",
                       f".options {options} bypass=0",
                       ".control",
                       "set num_threads=1",
                       f"tran 1p {POINT_STOP:g}",
                       "set filetype=ascii",
                       f"write {POINT_FILE}",
                       "rusage everything",
                       ".endc"])

    # Transient from the operating point's node voltages
    def transient(voltages):
        held = {node: value for node, value in voltages.items()
                if not INTERNAL.search(node) and node not in SOURCED}
        if not held:
            raise LoopError("the operating point holds no node voltage")
        return "\n".join([*lines,
                          *(f".ic v({node})={value:.15g}" for node, value in held.items()),
                          f".options {options} bypass={int(bypass)}",
                          ".control",
                          "set num_threads=1",
                          f"save {vectors}",
                          f"stop when time > {first_move:.6e}",
                          f"tran 1p {stop:.6e} 0 {ngspice.MAX_STEP:.4e}",
                          *moves,
                          "resume",
                          f"wrdata loop.dat {vectors}",
                          "rusage everything",
                          ".endc"])

    return point, transient


def varactor_nodes(netlist=None):
    """Varactor terminals inside dco that are not tied to a rail, from the cell netlist."""
    path = Path(netlist or os.environ.get("SIGNOFF_NETLIST", ""))
    if not path.is_file():
        raise LoopError(f"the cell netlist {path} does not exist")
    nodes, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "dco"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and len(words) > 4 and words[4].startswith("sky130_fd_pr__cap_var"):
            nodes += [node for node in words[1:3] if node not in ("vss", "vdd", "0") and node not in nodes]
    if not nodes:
        raise LoopError(f"no varactor found in dco in {path}")
    return nodes


def simulate(name, folder, codes, vdd, stop, hold_gear, signals, target, step=0.0, minutes=40):
    """Run the operating point, then the transient from it, and both once more with
    the sparse solver if KLU stops on the varactor's cosh.

    At ss_125C_1v71 KLU meets the overflow on the first step after a corner
    of the reference source, where the sparse solver passes. Returns the
    waves, the CPU seconds of every run and the transient's time points."""
    folder = Path(folder)
    seconds = 0.0
    for solver in ("klu", "sparse"):
        point, transient = deck(*codes, vdd, stop, hold_gear, signals, target, step, solver=solver)
        (folder / POINT_FILE).unlink(missing_ok=True)
        began = ngspice.child_seconds()
        try:
            ngspice.run(f"{name}_point", point, folder, minutes=minutes)
            point_seconds = ngspice.child_seconds() - began
            text = ngspice.run(name, transient(ngspice.read_point(folder / POINT_FILE)), folder, minutes=minutes)
        except ngspice.SimulationError as error:
            seconds += ngspice.child_seconds() - began
            if "cosh" not in str(error) or solver == "sparse":
                raise
            print(f"* {name} run: KLU stopped on the varactor's cosh, run again with the sparse solver")
            continue
        run_seconds, points = ngspice.cpu_seconds(text)
        seconds += point_seconds + run_seconds
        print(f"* {name} run: operating point {point_seconds:.1f} CPU s, transient {run_seconds:.1f} CPU s "
              f"and {points} time points")
        break
    waves = ngspice.read_wrdata(folder / "loop.dat", signals)
    return waves, seconds, points


# ------------------------------------------------------------------------------
# Figures of the transistor runs
# ------------------------------------------------------------------------------
def gear_series(waves, vdd, times):
    """Gear index at each of the given times, from the logic's status lines."""
    gear = numpy.zeros(len(times), dtype=int)
    for bit in range(4):
        gear += measure.levels_at(waves["time"], waves[f"gear{bit}"], times, vdd) << bit
    return gear


def in_step(waves, vdd, first=STEP_EDGE):
    """Reference edges from first on, each paired with its feedback edge."""
    ref = measure.crossings(waves["time"], waves["ref"], vdd / 2)
    fb = measure.crossings(waves["time"], waves["fb"], vdd / 2)
    if len(ref) <= first:
        raise LoopError(f"the run holds {len(ref)} reference edges, fewer than {first + 1}")
    paired_ref, paired_fb = measure.pair_edges(ref[first:], fb)
    if paired_ref[0] != ref[first]:
        raise LoopError("the first reference edge in step has no feedback edge")
    return ref, fb, paired_ref, paired_fb


def first_error(waves, vdd):
    """Edge error of the first edge in step, the restart's error before the move, and the restart count.

    The restart error is the first feedback edge after the restart less one
    reference period after the restart's reference edge, as the reference
    stood before it was moved. The count is in clk cycles from refo."""
    ref = measure.crossings(waves["time"], waves["ref"], vdd / 2)
    fb = measure.crossings(waves["time"], waves["fb"], vdd / 2)
    if len(ref) <= STEP_EDGE or len(fb) == 0:
        raise LoopError(f"the run holds {len(ref)} reference edges and {len(fb)} feedback edges")
    first = fb[numpy.argmin(numpy.abs(fb - ref[STEP_EDGE]))]
    if abs(first - ref[STEP_EDGE]) > RESTART_SPAN:
        raise LoopError(f"no feedback edge lies within {RESTART_SPAN * 1e9:g} ns of the first reference edge in step")
    refo = measure.crossings(waves["time"], waves["refo"], vdd / 2)
    ti = measure.crossings(waves["time"], waves["ti"], vdd / 2)
    restart = refo[numpy.argmin(numpy.abs(refo - ref[RESTART_EDGE]))]
    return (float(first - ref[STEP_EDGE]), float(first - ref[RESTART_EDGE] - REF_PERIOD),
            measure.edges_inside(ti, restart, first))


# ------------------------------------------------------------------------------
# Pre-step drift
# ------------------------------------------------------------------------------
def pre_step(series_ps, before):
    """A finite edge error series and its first before values, which must span an even number of cycles."""
    series = numpy.asarray(series_ps, dtype=float)
    if series.ndim != 1 or not numpy.all(numpy.isfinite(series)):
        raise LoopError("an edge error series must be a finite one-dimensional series")
    if before < 3 or (before - 1) % 2 or before > len(series):
        raise LoopError(f"{before} pre-step values of a series of {len(series)} do not span "
                        "an even number of cycles")
    return series, series[:before]


def drift_line(series_ps, before):
    """Level and slope a cycle of the straight line through the first before values of a series.

    The slope is the mean change a cycle from the first to the last of
    them, and the level their mean less that slope over whole cycles only,
    so a decision pattern of two cycles adds nothing to either, where a
    least-squares line would tilt with its phase."""
    _, values = pre_step(series_ps, before)
    cycles = before - 1
    slope = (values[-1] - values[0]) / cycles
    level = numpy.mean(values[:cycles] - slope * numpy.arange(cycles))
    return float(level), float(slope)


def drift_removed(series_ps, before):
    """A series less the straight line through its first before values, extended over the rest."""
    series, _ = pre_step(series_ps, before)
    level, slope = drift_line(series, before)
    return series - level - slope * numpy.arange(len(series))


def start_frequency_ppm(series_ps, fine, before=STEP_INDEX, period=REF_PERIOD):
    """Mean feedback frequency over the pre-step cycles on the start code, in ppm from the reference, and their count.

    series_ps holds edge errors from the first edge in step, fine the bank's
    fine code read after each edge, and a cycle runs on the code read after
    its first edge. The count ends at the first cycle on another code, since
    in the acquisition gear each decision moves the bank by Kp, 16 LSB, one
    cycle after its edge, and the cycles after that carry the loop's own
    correction. A positive figure is a feedback frequency above the
    reference."""
    series = numpy.asarray(series_ps, dtype=float)
    codes = numpy.asarray(fine)
    if series.ndim != 1 or codes.ndim != 1 or before < 2 or min(len(series), len(codes)) < before:
        raise LoopError(f"an edge error series and its fine codes need {before} pre-step values")
    if not numpy.all(numpy.isfinite(series[:before])):
        raise LoopError("the pre-step edge errors must be finite")
    count = 1
    while count < before - 1 and codes[count] == codes[0]:
        count += 1
    mean = period + (series[count] - series[0]) * 1e-12 / count
    if not numpy.isfinite(period) or period <= 0 or mean <= 0:
        raise LoopError(f"a mean feedback period of {mean} s against {period} s is not a period")
    return float((period / mean - 1) * 1e6), count


# ------------------------------------------------------------------------------
# Fitted table against the local runs
# ------------------------------------------------------------------------------
def band_frequencies(frequency, coarse, fg):
    """Every fine code's frequency on a band, which must be finite and positive."""
    values = numpy.array([frequency(coarse, code, fg) for code in range(osc.FINE_CODES)], dtype=float)
    if not numpy.all(numpy.isfinite(values)) or numpy.any(values <= 0):
        raise LoopError(f"band {coarse} at fg {fg} holds a frequency that is not positive and finite")
    return values


def nearest_code(frequency, coarse, fg, target=TARGET_HZ):
    """Integer fine code whose frequency on a band lies nearest target, from frequency(coarse, fine, fg)."""
    values = band_frequencies(frequency, coarse, fg)
    if not values.min() <= target <= values.max():
        raise LoopError(f"band {coarse} at fg {fg} spans {values.min() / 1e9:.6f} to {values.max() / 1e9:.6f} GHz, "
                        f"without {target / 1e9:.6f} GHz")
    return int(numpy.argmin(numpy.abs(values - target)))


def local_window(frequency, coarse, fg, error_hz, margin=LOCAL_MARGIN):
    """Half-width of the local fit's window in fine codes: the table's error in mean LSB of the band, and margin."""
    values = band_frequencies(frequency, coarse, fg)
    lsb = (values[0] - values[-1]) / (osc.FINE_CODES - 1)
    if lsb <= 0:
        raise LoopError(f"the fine bank does not lower the frequency on band {coarse} at fg {fg}")
    if not numpy.isfinite(error_hz) or error_hz < 0:
        raise LoopError(f"a table error of {error_hz} Hz is not an error")
    return int(numpy.ceil(error_hz / lsb)) + int(margin)


def local_readings(local_hz):
    """The two (code, Hz) readings of the local fit, lower code first."""
    readings = sorted((int(code), float(hz)) for code, hz in dict(local_hz).items())
    if len(readings) != 2 or readings[0][0] == readings[1][0]:
        raise LoopError(f"the local fit gives {len(readings)} readings, not two at two codes")
    if not all(numpy.isfinite(hz) and hz > 0 for _, hz in readings):
        raise LoopError("a local reading is not a positive finite frequency")
    return readings


def lsb_ratio(local_hz, frequency, coarse, fg):
    """The local runs' step over the table's between the same two fine codes on a band."""
    (low, low_hz), (high, high_hz) = local_readings(local_hz)
    table = frequency(coarse, low, fg) - frequency(coarse, high, fg)
    if not numpy.isfinite(table) or table <= 0:
        raise LoopError(f"the table's step from fine {low} to {high} is {table} Hz, not a fall")
    return float((low_hz - high_hz) / table)


def table_frequency_ppm(local_hz, frequency, coarse, fg):
    """Largest difference of the table's frequency from a local reading at the same code, in ppm of the reading."""
    return float(max(abs(frequency(coarse, code, fg) / hz - 1) * 1e6 for code, hz in local_readings(local_hz)))


def step_figures(waves, vdd, step):
    """Counts, decisions, fine code, correction and power of the transistor step run.

    The correction is taken on the edge error less its own pre-step drift.
    fb_period_s is the first feedback period in step, which the bank codes
    of the restart set, since the first decision reaches the bank after it."""
    ref, fb, paired_ref, paired_fb = in_step(waves, vdd)
    cycles = STEP_INDEX + STEP_CYCLES
    if len(paired_ref) < cycles:
        raise LoopError(f"{len(paired_ref)} edges in step, fewer than {cycles}")
    error = (paired_fb[:cycles] - paired_ref[:cycles]) * 1e12
    level = drift_removed(error, STEP_INDEX)

    # one feedback edge a reference edge, 16 clk cycles a feedback edge
    fb_counts = measure.feedback_counts(ref, fb, STEP_EDGE, cycles)
    ti = measure.crossings(waves["time"], waves["ti"], vdd / 2)
    clk_counts = measure.clock_counts(paired_fb[:cycles], ti)

    # decisions and applied fine code 3 ns after each edge
    samples = paired_ref[:cycles] + SAMPLE * REF_PERIOD
    decisions = measure.levels_at(waves["time"], waves["early"], samples, vdd)
    unary = numpy.array([measure.levels_at(waves["time"], waves[f"fu{index}"], samples, vdd) for index in range(31)])
    binary = numpy.array([measure.levels_at(waves["time"], waves[line], samples, vdd) for line in BINARY])
    fine = measure.fine_codes(unary, binary)

    # A later reference leaves fb early, so early decisions and a rising code must follow.
    after = level[STEP_INDEX:]
    sign = 1 if step > 0 else -1
    start, stop = paired_ref[cycles - POWER_EDGES - 1], paired_ref[cycles - 1]
    return {
        "error_ps": error,
        "level_ps": level,
        "after_ps": after,
        "fb_period_s": float(paired_fb[1] - paired_fb[0]),
        "decisions": decisions,
        "fine": fine,
        "gear": gear_series(waves, vdd, samples),
        "figures": {
            "fb_per_ref_min": int(fb_counts.min()),
            "fb_per_ref_max": int(fb_counts.max()),
            "clk_per_fb_min": int(clk_counts.min()),
            "clk_per_fb_max": int(clk_counts.max()),
            "step_decisions": measure.decision_run(decisions, STEP_INDEX, 1 if step > 0 else 0),
            "fine_move_lsb": int((fine[cycles - 1] - fine[STEP_INDEX]) * sign),
            "step_mean_ps": float(numpy.mean(error[:STEP_INDEX])),
            "correction_ps": measure.step_correction(after, step * 1e12),
            "power_mw": measure.power_mw(waves["time"], -waves["supply"], vdd, start, stop),
        },
    }


def full_figures(waves, vdd):
    """Lock figures of the whole loop over its last 64 reference cycles."""
    ref, fb, paired_ref, paired_fb = in_step(waves, vdd)
    error = (paired_fb - paired_ref) * 1e12
    last_ref, _ = measure.last_pairs(ref, fb, WINDOW)
    gear = gear_series(waves, vdd, paired_ref + SAMPLE * REF_PERIOD)
    tracking = len(gear) - (numpy.nonzero(gear != logic.TRACKING_GEAR)[0][-1] + 1) \
        if numpy.any(gear != logic.TRACKING_GEAR) else len(gear)
    return {
        "lock_error_ps": measure.lock_error_ps(ref, fb, WINDOW),
        "freq_error_ppm": measure.freq_error_ppm(ref, fb, WINDOW),
        "tracking_cycles": int(tracking),
        "gear_final": int(gear[-1]),
        "power_mw": measure.power_mw(waves["time"], -waves["supply"], vdd, last_ref[0], last_ref[-1]),
    }, error


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------
def lock_plot(settling_ps, transistor_ps, model_ps, path, corner):
    """Settling run's edge error beside the edge errors of transistors and model after the step."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    settling_ps = numpy.asarray(settling_ps, dtype=float)
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(9.0, 3.6))
    left.plot(numpy.arange(len(settling_ps)), settling_ps, ".-", markersize=2, linewidth=0.7)
    mean = numpy.mean(settling_ps[-WINDOW:])
    left.axhspan(mean - 10, mean + 10, color="tab:green", alpha=0.15, label="final mean ±10 ps")
    left.set(xlabel="Reference cycle", ylabel="t_fb - t_ref (ps)", title="Settling run, fitted DCO")
    left.legend(loc="upper right", fontsize=8)

    cycles = numpy.arange(len(transistor_ps))
    right.plot(cycles, transistor_ps, "o-", markersize=3, label="transistors")
    right.plot(cycles, model_ps, "s--", markersize=3, label="model")
    right.set(xlabel="Reference cycle after the step", ylabel="t_fb - t_ref (ps)",
              title="100 ps reference step, acquisition gear")
    right.legend(loc="lower right", fontsize=8)
    for axes in (left, right):
        axes.grid(alpha=0.3)
    figure.suptitle(f"Loop bench, {corner}", fontsize=10)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=150)
    pyplot.close(figure)


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def fit_and_preset(folder):
    # Import here, where the bench's test puts a stub model in its place.
    from ilmlock import model

    fit = model.fit(folder / "fit", divider=False)
    preset = presets(fit.frequency, fg=fit.fg)
    print(f"preset_coarse = {preset.coarse}")
    print(f"preset_fine = {preset.fine}")
    print(f"preset_fg = {preset.fg}")
    print(f"preset_error_ppm = {preset.error_ppm:.4g}")
    print(f"coarse_step_mhz = {preset.coarse_step_hz / 1e6:.4f}")
    print(f"fine_step_mhz = {preset.fine_step_hz / 1e6:.5f}")
    return model, fit, preset


def run_stop(last_edge):
    """Stop time of a transistor run whose last edge read is last_edge, moved at most RESTART_SPAN."""
    return FIRST_EDGE + last_edge * REF_PERIOD + RESTART_SPAN + STEP_SIZE + (SAMPLE + 0.1) * REF_PERIOD


def transistor_step(folder, codes, vdd, step, target=0.0):
    """The transistor run, one run from reset to ten cycles after the step.

    The reference is moved inside the run so that the first edge in step
    has the error target, and moved step more STEP_INDEX cycles later."""
    stop = run_stop(STEP_EDGE + STEP_INDEX + STEP_CYCLES - 1)
    waves, seconds, points = simulate("step", folder / "step", codes, vdd, stop, True, STEP_SIGNALS, target, step)
    found = step_figures(waves, vdd, step)
    _, restart, found["restart_count"] = first_error(waves, vdd)
    found["restart_error_ps"] = restart * 1e12
    found["cpu_s"] = seconds
    found["points"] = points
    return found


def chain(fit, folder, codes, window, vdd, step, target):
    """Local fit about the table's codes, then the transistor run from the local fit's start code.

    Runs in a worker process beside the settling run. The worker reaps its
    own ngspice runs, so their CPU seconds stay its own, and prints nothing,
    since the bench prints every figure. A local fit that fails leaves the
    run at the table's code and its failure in the result."""
    from ilmlock import model

    began, cpu = time.time(), time.process_time() + child_seconds()
    coarse, fine, fg = codes
    result = {"local": None, "start": fine}
    try:
        result["local"] = model.local_fit(fit, folder / "local", codes, window)
        result["start"] = nearest_code(result["local"].frequency, coarse, fg)
    except (model.ModelError, LoopError) as failure:
        result["local_failure"] = str(failure)
    result["local_wall_s"] = time.time() - began
    result["local_cpu_s"] = time.process_time() + child_seconds() - cpu

    result["found"] = transistor_step(folder / "transistor", (coarse, result["start"], fg), vdd, step, target)
    result["wall_s"] = time.time() - began
    result["cpu_s"] = time.process_time() + child_seconds() - cpu
    return result


def model_runs(model, fit, folder, codes, step, target):
    """Model edge errors in ps from the first edge in step, as fitted and with twice the fitted LSB.

    Each is None where its run failed, which the bench prints."""
    cycles = STEP_INDEX + STEP_CYCLES
    runs = {}
    for name, factor in (("fitted", 1.0), ("double", 2.0)):
        try:
            used = fit if factor == 1.0 else model.scaled_lsb(fit, codes, factor)
            series = numpy.asarray(model.step_response(used, folder / f"model_{name}", codes, target, step,
                                                       STEP_INDEX, STEP_CYCLES), dtype=float) * 1e12
            if series.shape != (cycles,):
                raise LoopError(f"the model's step response holds {series.shape} values, not {cycles}")
            runs[name] = series
        except (model.ModelError, LoopError) as failure:
            print(f"* no {name} model comparison: {failure}")
            print(f"loop: no {name} model comparison: {failure}", file=sys.stderr)
            runs[name] = None
    return runs


def print_series(name, values, form="{:.1f}", joiner=" "):
    print(f"* {name}: " + joiner.join(form.format(value) for value in values))


def bench():
    """Loop bench: the fit, then the local fit and transistor run beside the settling run and the model runs."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if not logic.LIBRARY.exists():
        raise LoopError(f"{logic.LIBRARY} is missing, so build the logic first (make logic)")
    began, began_cpu = time.time(), time.process_time() + child_seconds()

    # Fit, and the code where its table gives the reference
    model, fit, preset = fit_and_preset(folder)
    codes = (preset.coarse, nearest_code(fit.frequency, preset.coarse, preset.fg), preset.fg)
    window = local_window(fit.frequency, preset.coarse, preset.fg, fit.checks["table_error_hz"])
    fit_wall = time.time() - began
    print(f"table_fine = {codes[1]}")
    print(f"local_window_codes = {window}")
    print(f"fit_wall_s = {fit_wall:.1f}")

    # Both runs start their first edge in step START_OFFSET from the
    # balance point of the transistor detector, which both decks hold, on
    # the side away from the step. The fitted threshold gives that point
    # before the settling run ends, and the settled mean error met it
    # within 1 ps at every corner of the clean-clone run.
    step = STEP_SIZE if codes[1] < MID_FINE else -STEP_SIZE
    balance = -fit.threshold
    target = balance + numpy.copysign(START_OFFSET, step)
    print(f"balance_error_ps = {balance * 1e12:.4g}")
    print(f"first_target_ps = {target * 1e12:.4g}")

    # Local fit and transistor run in a worker, settling and model runs here
    with ProcessPoolExecutor(max_workers=1, mp_context=multiprocessing.get_context("fork")) as pool:
        chained = pool.submit(chain, fit, folder, codes, window, vdd, step, target)
        beside = time.time()
        settled = model.settle(fit, folder / "settle", preset.coarse, preset.fine, preset.fg, PHASE_ERROR)
        for name in ("lock_error_ps", "freq_error_ppm", "tracking_cycles"):
            print(f"{name} = {settled[name]:.6g}")
        print(f"settled_coarse = {int(settled['coarse'])}")
        print(f"settled_fine = {int(settled['fine'])}")
        print(f"settled_fg = {int(settled['fg'])}")
        locked = float(numpy.mean(numpy.asarray(settled["error_ps"], dtype=float)[-WINDOW:])) * 1e-12
        print(f"settled_error_ps = {locked * 1e12:.4g}")
        print(f"* settled mean error {(locked - balance) * 1e12:+.2f} ps from the fitted balance point")
        numpy.savetxt(folder / "settling_error_ps.txt", numpy.asarray(settled["error_ps"], dtype=float), fmt="%.4f")

        cpu = child_seconds()
        predicted = model_runs(model, fit, folder, codes, step, target)
        print(f"model_cpu_s = {child_seconds() - cpu:.1f}")
        print(f"beside_wall_s = {time.time() - beside:.1f}")
        done = chained.result()

    # Local fit, start code and the fitted table against the local runs
    found = done["found"]
    start = (codes[0], done["start"], codes[2])
    print(f"start_fine = {start[1]}")
    print(f"local_cpu_s = {done['local_cpu_s']:.1f}")
    print(f"local_wall_s = {done['local_wall_s']:.1f}")
    local = done["local"]
    if local is None:
        print(f"* no local fit, the transistor run starts at the table's code: {done['local_failure']}")
        print(f"loop: no local fit: {done['local_failure']}", file=sys.stderr)
    else:
        readings = local_readings(local.checks["local_hz"])
        print(f"local_lsb_mhz = {local.checks['local_lsb_hz'] / 1e6:.5f}")
        print(f"local_fine_tau_ns = {local.checks['local_fine_tau'] * 1e9:.4g}")
        print("* local readings: " + ", ".join(f"fine {code} {hz / 1e9:.6f} GHz" for code, hz in readings))
        print("* table at those codes: " + ", ".join(f"fine {code} {fit.frequency(codes[0], code, codes[2]) / 1e9:.6f} GHz"
                                                   for code, _ in readings))
        print(f"table_lsb_ratio = {lsb_ratio(local.checks['local_hz'], fit.frequency, codes[0], codes[2]):.4g}")
        print(f"table_frequency_ppm = "
              f"{table_frequency_ppm(local.checks['local_hz'], fit.frequency, codes[0], codes[2]):.4g}")
        if not readings[0][0] <= start[1] <= readings[1][0]:
            print(f"* the start code {start[1]} lies outside the local readings' codes")

    # Transistor run
    for name, value in found["figures"].items():
        print(f"{name} = {value:.6g}")
    print(f"restart_count = {found['restart_count']}")
    print(f"first_error_ps = {found['error_ps'][0]:.4g}")
    print(f"restart_error_ps = {found['restart_error_ps']:.4g}")
    print(f"fb_period_ps = {found['fb_period_s'] * 1e12:.4f}")
    print(f"loop_cpu_s = {found['cpu_s']:.1f}")
    print(f"loop_timepoints = {found['points']}")
    start_ppm, start_cycles = start_frequency_ppm(found["error_ps"], found["fine"])
    print(f"start_frequency_ppm = {abs(start_ppm):.4g}")
    print(f"* transistor start {start_ppm:+.2f} ppm from the reference over {start_cycles} cycles on fine {start[1]}")
    every_ppm, every_cycles = start_frequency_ppm(found["error_ps"], numpy.zeros(STEP_INDEX, dtype=int))
    print(f"* transistor mean {every_ppm:+.2f} ppm from the reference over all {every_cycles} pre-step cycles, "
          f"with the pre-step decisions' moves of the bank")
    print_series("transistor edge error from the first edge in step (ps)", found["error_ps"])
    print_series("transistor fine code", found["fine"], "{}")
    print_series("transistor decisions", found["decisions"], "{}", "")

    # Model as fitted, and with twice its LSB, against the transistors
    if predicted["fitted"] is not None:
        print_series("model edge error from the first edge in step (ps)", predicted["fitted"])
        model_after = drift_removed(predicted["fitted"], STEP_INDEX)[STEP_INDEX:]
        expected = measure.step_correction(model_after, step * 1e12)
        print(f"model_correction_ps = {expected:.4g}")
        print(f"model_error_pct = {measure.model_error_pct(found['after_ps'], model_after, step * 1e12):.4g}")
        print(f"correction_ratio = {measure.correction_ratio(found['figures']['correction_ps'], expected):.4g}")
        numpy.savetxt(folder / "step_response_ps.txt", numpy.column_stack([found["after_ps"], model_after]),
                      fmt="%.4f", header="transistors model, each less its pre-step line")
        lock_plot(settled["error_ps"], found["after_ps"], model_after, folder / "lock.png", corner)
    if predicted["double"] is not None:
        print_series("model with twice its LSB, edge error from the first edge in step (ps)", predicted["double"])
        double_after = drift_removed(predicted["double"], STEP_INDEX)[STEP_INDEX:]
        print(f"model_error_double_pct = {measure.model_error_pct(found['after_ps'], double_after, step * 1e12):.4g}")

    print(f"chain_wall_s = {fit_wall + done['wall_s']:.1f}")
    print(f"bench_wall_s = {time.time() - began:.1f}")
    print(f"bench_cpu_s = {time.process_time() + child_seconds() - began_cpu:.1f}")
    return 0


def full():
    """The whole transistor loop from preset codes with a phase error, until the tracking gear has held."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    if not logic.LIBRARY.exists():
        raise LoopError(f"{logic.LIBRARY} is missing, so build the logic first (make logic)")
    began = time.process_time() + child_seconds()
    _, _, preset = fit_and_preset(folder)
    codes = (preset.coarse, preset.fine, preset.fg)

    # Reference placed so that the first edge in step leads it by the phase error
    stop = run_stop(STEP_EDGE + FULL_CYCLES)
    waves, seconds, points = simulate("full", folder / "full", codes, vdd, stop, False, FULL_SIGNALS,
                                      -PHASE_ERROR, minutes=360)
    found, error = full_figures(waves, vdd)
    print(f"restart_count = {first_error(waves, vdd)[2]}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"first_error_ps = {error[0]:.4g}")
    print(f"loop_cpu_s = {seconds:.1f}")
    print(f"loop_timepoints = {points}")
    print(f"bench_cpu_s = {time.process_time() + child_seconds() - began:.1f}")

    from ilmlock import plots
    numpy.savetxt(folder / "phase_error_ps.txt", error, fmt="%.4f")
    plots.lock_transient(error, folder / "lock_full.png",
                         title="Lock transient, whole transistor loop, tt_27C_1v80")
    return 0


def replot(folder):
    """Redraws the loop bench's plot from the series of its last run in folder."""
    folder = Path(folder)
    try:
        settling = numpy.loadtxt(folder / "settling_error_ps.txt", ndmin=1)
        responses = numpy.loadtxt(folder / "step_response_ps.txt", ndmin=2)
    except (OSError, ValueError) as error:
        raise LoopError(f"no loop bench series to plot in {folder}: {error}") from None
    if responses.shape[1] != 2:
        raise LoopError(f"{folder / 'step_response_ps.txt'} does not hold two columns")
    lock_plot(settling, responses[:, 0], responses[:, 1], folder / "lock.png", "tt_27C_1v80")
    return 0


def main(arguments):
    if arguments[:1] == ["--plot"] and len(arguments) == 2:
        return replot(arguments[1])

    # make loop and make loop-full run at typical outside signoff, in the folder given.
    if arguments[:1] in (["--typical"], ["--full"]):
        if len(arguments) != 2:
            raise LoopError("usage: python3 -m ilmlock.loop --typical|--full FOLDER")
        ngspice.typical(Path(arguments[1]).resolve(), sorted((ROOT / "cells").glob("*.spice")))
    elif arguments:
        raise LoopError(f"unknown arguments {arguments}")
    return full() if arguments[:1] == ["--full"] else bench()


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (LoopError, logic.LogicError, measure.MeasureError, ngspice.SimulationError, osc.OscError,
            model.ModelError) as failure:
        print(f"loop: {failure}", file=sys.stderr)
        sys.exit(1)

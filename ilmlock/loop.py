# ==============================================================================
# loop.py: whole transistor loop from preset codes
# ==============================================================================

import os
import resource
import sys
import time
from pathlib import Path

import numpy

from ilmlock import logic, measure, ngspice, osc, plots

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------
ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "top/ilmlock.spice"

REF_PERIOD   = 10e-9
REF_EDGE     = 100e-12   # reference edges through 50 ohm
FIRST_EDGE   = 5e-9
RESET_EDGE   = 2         # reset_n rises half a cycle after this reference edge
PHASE_STEP   = 100e-12   # reference delayed from the first feedback edge on
CYCLES       = 100       # reference cycles simulated after the first edge
WINDOW       = 64        # cycles of the lock figures
PHASE_LOAD   = "150f"
TARGET_HZ    = 3.2e9
COARSE_GUESS = 15e6      # coarse step for the band search, Hz
KICK         = 0.1       # volts across the tank at the operating point

# The sequencer restarts div16 on the reference edge two cycles after reset
# and the first feedback edge in step follows one cycle later.
RESTART_EDGE = RESET_EDGE + 2
STEP_EDGE    = RESTART_EDGE + 1

TRIM_MID = [1, 0, 0, 0, 0]
PHASES   = ["0", "90", "180", "270"]


class LoopError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Preset codes
# ------------------------------------------------------------------------------
def presets(folder):
    """Coarse, fine and fg codes nearest the target, from DCO runs at this corner.

    The band is the one whose mid fine code is nearest the target, fg follows
    the fine_cal rule from the band's span and coarse step, and the fine code
    is interpolated between two codes of the band, then moved to the
    neighbouring band when that puts it nearer mid-range."""
    def measure_codes(tag, codes):
        segments = [(f"s{index}", osc.code_levels(*code), osc.FIRST if index == 0 else osc.LONG)
                    for index, code in enumerate(codes)]
        results, _ = osc.simulate(segments, folder, tag)
        return [results[f"s{index}"]["hz"] for index in range(len(codes))]

    coarse, tried = 16, {}
    for _ in range(4):
        if coarse not in tried:
            tried[coarse] = measure_codes(f"band{coarse}", [(coarse, 64, osc.CAL_FG)])[0]
        step = (tried[coarse] - TARGET_HZ) / COARSE_GUESS
        if abs(step) < 0.5 or round(step) == 0:
            break
        coarse = int(numpy.clip(coarse + round(step), 0, 31))
    else:
        raise LoopError(f"no band near {TARGET_HZ:g} Hz after {sorted(tried)}")

    neighbour = coarse + 1 if coarse < 31 else coarse - 1
    top, bottom = measure_codes("span", [(coarse, 0, osc.CAL_FG), (coarse, 127, osc.CAL_FG)])
    other = measure_codes("neighbour", [(neighbour, 64, osc.CAL_FG)])[0]
    coarse_step = abs(tried[coarse] - other)
    fg = osc.choose_fg(top - bottom, coarse_step)

    low_code, high_code = 40, 88
    high, low = measure_codes("fine", [(coarse, low_code, fg), (coarse, high_code, fg)])
    slope = (high - low) / (high_code - low_code)
    if slope <= 0:
        raise LoopError(f"the fine bank does not lower the frequency at coarse {coarse}")
    fine = low_code + (high - TARGET_HZ) / slope

    # A band step moves the fine code by the coarse step in LSB.
    shift = coarse_step / slope
    if fine < 64 - shift / 2 and coarse > 0:
        coarse, fine = coarse - 1, fine + shift
    elif fine > 64 + shift / 2 and coarse < 31:
        coarse, fine = coarse + 1, fine - shift
    return coarse, int(numpy.clip(round(fine), 0, 127)), fg, slope


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def reference_edges(cycles):
    """Rising edge times of the reference, stepped PHASE_STEP late from STEP_EDGE on."""
    edges = FIRST_EDGE + REF_PERIOD * numpy.arange(cycles + 1)
    edges[STEP_EDGE:] += PHASE_STEP
    return edges


def reference_source(edges, vdd):
    points = [(0.0, 0.0)]
    for rise in edges:
        fall = rise + REF_PERIOD / 2
        points += [(rise - REF_EDGE / 2, 0.0), (rise + REF_EDGE / 2, vdd),
                   (fall - REF_EDGE / 2, vdd), (fall + REF_EDGE / 2, 0.0)]
    body = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    return f"vref refsource 0 pwl({body})\nrref refsource ref 50"


def deck(coarse, fine, fg, vdd, cycles):
    edges = reference_edges(cycles)
    stop = edges[-1] + REF_PERIOD / 4
    reset = edges[RESET_EDGE] + REF_PERIOD / 2

    lines = [f'.include "{TOP}"', f'.include "{osc.SC_HD}"',
             "* Supplies: analog blocks on vdd, the logic boundary cells on vdl",
             "vdd vdd 0 {vdd}", "vdl vdl 0 {vdd}",
             reference_source(edges, vdd)]

    # Logic and its boundary
    driven = {"coarse": [f"c{b}" for b in range(4, -1, -1)],
              "fine_unary": [f"fu{b}" for b in range(6, -1, -1)],
              "fine_binary": [f"fl{b}" for b in range(3, -1, -1)],
              "fine_gain": [f"fg{b}" for b in range(3, -1, -1)],
              "arm": ["arm"], "sleep": ["sleep"]}
    outputs = {field: [f"logic_{line}" for line in lines_] for field, lines_ in driven.items()}
    outputs["gear"] = [f"gear{b}" for b in range(3, -1, -1)]
    for field, lines_ in driven.items():
        for line in lines_:
            lines.append(f"xbuf_{line} logic_{line} 0 0 vdl vdl {line} sky130_fd_sc_hd__buf_1")
            lines.append(f"cw_logic_{line} logic_{line} 0 5f")

    lines += ["xinv_ref refo 0 0 vdl vdl ref_n sky130_fd_sc_hd__inv_1",
              "xinv_early early 0 0 vdl vdl early_n sky130_fd_sc_hd__inv_1",
              "cw_ref_n ref_n 0 5f", "cw_early_n early_n 0 5f"]
    for name in ["s7", "s6", "s5", "s4", "s3", "s2", "s1", "s0", "ti", "tq", "dec"]:
        lines.append(f"xinv_{name} {name} 0 0 vdl vdl {name}_n sky130_fd_sc_hd__inv_1")
        lines.append(f"cw_{name}_n {name}_n 0 5f")

    level = {0: "0", 1: "vdl"}
    inputs = {"ref_n": "ref_n", "early_n": "early_n", "reset_n": "reset_n",
              "preset_coarse": [level[b] for b in bits(coarse, 5)],
              "preset_fine": [level[b] for b in bits(fine, 7)],
              "preset_gain": [level[b] for b in bits(fg, 4)]}
    lines.append(f"vreset reset_n 0 pwl(0 0 {reset:.6e} 0 {reset + REF_EDGE:.6e} {{vdd}})")
    lines.append(logic.cosim_lines(inputs, outputs, name="logic", supply=vdd))

    # Trims at mid code and the idle spacing detector, tied by kit tie cells
    lines.append("xtie 0 0 vdl vdl tie_hi tie_lo sky130_fd_sc_hd__conb_1")
    trims = []
    for phase in PHASES:
        for kind in ("tr", "tf"):
            trims += [f"tie_{'hi' if b else 'lo'}" for b in TRIM_MID]

    # Whole transistor loop
    ports = ["vdd", "0", "ref", "p0", "p90", "p180", "p270",
             *driven["coarse"], *driven["fine_unary"], *driven["fine_binary"], *driven["fine_gain"],
             "sleep", "arm", *trims, "tie_lo", "tie_lo", "tie_lo", "tie_lo", "tie_lo",
             "early", "refo", "s7", "s6", "s5", "s4", "s3", "s2", "s1", "s0", "ti", "tq", "dec"]
    lines.append("xtop " + " ".join(ports) + " ilmlock")
    for phase in PHASES:
        lines.append(f"cload{phase} p{phase} 0 {PHASE_LOAD}")

    # Tank kick and run
    # Start the varactor wells near flo, since a first Newton step far off
    # overflows the varactor model's cosh.
    wells = " ".join(f"v(xtop.xdco.m{group}{side})=0.02" for group in osc.FINE_LINES for side in "pn")
    lines += [f".ic v(xtop.outp)={{vdd/2 + {KICK / 2}}} v(xtop.outn)={{vdd/2 - {KICK / 2}}}",
              f".nodeset {wells}",
              ".options method=trap klu bypass=1 noopiter trtol=30 chgtol=1e-13",
              ".save v(ref) v(xtop.fb) i(vdd) v(gear3) v(gear2) v(gear1) v(gear0)",
              ".control",
              "set num_threads=1",
              f"tran 1p {stop:.6e} 0 {ngspice.MAX_STEP:.4e}",
              "wrdata loop.dat v(ref) v(xtop.fb) i(vdd) v(gear3) v(gear2) v(gear1) v(gear0)",
              "rusage everything",
              ".endc"]
    return "\n".join(lines), edges, stop


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
SIGNALS = ["ref", "fb", "supply", "gear3", "gear2", "gear1", "gear0"]


def gear_series(waves, vdd, times):
    """Gear index at each of the given times, from the logic's status lines."""
    index = numpy.clip(numpy.searchsorted(waves["time"], times), 0, len(waves["time"]) - 1)
    gear = numpy.zeros(len(times), dtype=int)
    for bit in range(4):
        gear += (waves[f"gear{bit}"][index] > vdd / 2).astype(int) << bit
    return gear


def figures(waves, vdd, edges):
    ref = measure.crossings(waves["time"], waves["ref"], vdd / 2)
    fb = measure.crossings(waves["time"], waves["fb"], vdd / 2)
    error = measure.phase_error_series(ref, fb)
    last_ref, _ = measure.last_pairs(ref, fb, WINDOW)

    gear = gear_series(waves, vdd, ref)
    tracking = 0
    for value in gear[::-1]:
        if value != logic.TRACKING_GEAR:
            break
        tracking += 1

    start, stop = last_ref[0], last_ref[-1]
    return {
        "lock_error_ps": measure.lock_error_ps(ref, fb, WINDOW),
        "freq_error_ppm": measure.freq_error_ppm(ref, fb, WINDOW),
        "power_mw": measure.power_mw(waves["time"], -waves["supply"], vdd, start, stop),
        "initial_error_ps": float(error[numpy.argmin(numpy.abs(measure.pair_edges(ref, fb)[0] - edges[STEP_EDGE]))]),
        "gear_final": int(gear[-1]),
        "tracking_cycles": tracking,
    }, error


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    if not logic.LIBRARY.exists():
        raise LoopError(f"{logic.LIBRARY} is missing: build the logic first (make logic)")

    began = time.process_time()
    coarse, fine, fg, slope = presets(folder / "presets")
    print(f"preset_coarse = {coarse}")
    print(f"preset_fine = {fine}")
    print(f"preset_fg = {fg}")
    print(f"fine_gain_mhz = {slope / 1e6:.4f}")

    body, edges, stop = deck(coarse, fine, fg, vdd, CYCLES)
    text = ngspice.run("loop", body, folder, minutes=110)
    seconds, points = ngspice.cpu_seconds(text)
    waves = ngspice.read_wrdata(folder / "loop.dat", SIGNALS)

    found, error = figures(waves, vdd, edges)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"loop_cpu_s = {seconds:.1f}")
    print(f"loop_timepoints = {points}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {time.process_time() - began + children.ru_utime + children.ru_stime:.1f}")

    plots.lock_transient(error, folder / "lock.png",
                         title=f"Lock transient, transistor loop, {os.environ.get('SIGNOFF_CORNER', '')}")
    numpy.savetxt(folder / "phase_error_ps.txt", error, fmt="%.4f")
    return 0


if __name__ == "__main__":
    try:
        # The whole loop takes longer than the bench's time limit in CI, so
        # make loop runs it here at typical without one.
        if sys.argv[1:] == ["--typical"]:
            ngspice.typical(ROOT / "build/loop/tt_27C_1v80", sorted((ROOT / "cells").glob("*.spice")))
        sys.exit(main())
    except (LoopError, logic.LogicError, measure.MeasureError, ngspice.SimulationError) as failure:
        print(f"loop: {failure}", file=sys.stderr)
        sys.exit(1)

# ==============================================================================
# osc.py: oscillator bench, bank code table and fine-gain choice
# ==============================================================================

import os
import sys
import time
from pathlib import Path

import numpy

from ilmlock import measure, ngspice

# ------------------------------------------------------------------------------
# Banks
# ------------------------------------------------------------------------------
COARSE_LINES = ["c4", "c3", "c2", "c1", "c0"]
FINE_GROUPS = {"fu6": 16, "fu5": 16, "fu4": 16, "fu3": 16, "fu2": 16, "fu1": 16, "fu0": 16,
               "fl3": 8, "fl2": 4, "fl1": 2, "fl0": 1}
FINE_LINES = list(FINE_GROUPS)
GAIN_LINES = ["fg3", "fg2", "fg1", "fg0"]
COARSE_CODES = 32
FINE_CODES = 128

# fine_cal settings
CAL_FG = 7
SPAN_TARGET = 1.3
BAND_TARGET = 3.2e9

# transient of one code, from its operating point
START = 6e-9
STOP = 16e-9
KICK = 0.1

# ckbuf outputs drive the divq clock inputs, estimated from its TSPC gates
CLOCK_LOAD = "15f"
# lines run about 200 um from the logic's buffers to the banks
LINE_WIRE = "20f"

SC_HD = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# bank nodes whose voltages bound the stress on bank devices
STRESS_NODES = [f"xdco.s{side}{bit}" for bit in range(5) for side in "pn"] + \
               [f"xdco.m{group}{side}" for group in FINE_LINES for side in "pn"]


class OscError(RuntimeError):
    pass


def fine_lines(code):
    """Fine lines for a 7-bit code: thermometer of the 3 MSBs, binary 4 LSBs."""
    if not isinstance(code, (int, numpy.integer)) or not 0 <= code < FINE_CODES:
        raise OscError(f"fine code {code!r} is not an integer in 0..127")
    upper = code >> 4
    lines = {f"fu{index}": int(index < upper) for index in range(7)}
    lines.update({f"fl{bit}": (code >> bit) & 1 for bit in range(4)})
    return lines


def coarse_lines(code):
    if not isinstance(code, (int, numpy.integer)) or not 0 <= code < COARSE_CODES:
        raise OscError(f"coarse code {code!r} is not an integer in 0..31")
    return {f"c{bit}": (code >> bit) & 1 for bit in range(5)}


def gain_lines(fg):
    if not isinstance(fg, (int, numpy.integer)) or not 0 <= fg < 16:
        raise OscError(f"fine-gain code {fg!r} is not an integer in 0..15")
    return {f"fg{bit}": (fg >> bit) & 1 for bit in range(4)}


def fine_units(code):
    """Varactor units at high capacitance for a fine code, from the group sizes."""
    lines = fine_lines(code)
    return sum(FINE_GROUPS[line] for line, value in lines.items() if value)


# ------------------------------------------------------------------------------
# Fine-gain law
# ------------------------------------------------------------------------------
# The bias sets fhi - flo = (1 + fg) x 2.1 uA x R, and the fine step grows
# with that difference, so the designed law is a span in proportion to 1 + fg.
def gain_law(fg):
    """Designed fine span at fg relative to the span at fg = 0."""
    fg = numpy.asarray(fg)
    if numpy.any((fg < 0) | (fg > 15)):
        raise OscError("fine-gain code outside 0..15")
    return 1.0 + fg


def choose_fg(span_hz, coarse_step_hz, fg_measured=CAL_FG, target=SPAN_TARGET):
    """fine_cal: the fg whose designed span is nearest target coarse steps."""
    for name, value in (("span", span_hz), ("coarse step", coarse_step_hz)):
        if not numpy.isfinite(value) or value <= 0:
            raise OscError(f"{name} must be a positive frequency, not {value}")
    wanted = target * coarse_step_hz / span_hz * gain_law(fg_measured)
    candidates = numpy.arange(16)
    return int(candidates[numpy.argmin(numpy.abs(gain_law(candidates) - wanted))])


# ------------------------------------------------------------------------------
# Code table from measured weights
# ------------------------------------------------------------------------------
# Capacitance adds, so weights are taken and summed in 1/f^2, not in f.
def build_table(base_hz, coarse_hz, fine_hz):
    """32 x 128 frequencies from the base code and each bit or group alone.

    base_hz is the frequency at coarse 0 and fine 0 of the band the fine
    weights were taken on, coarse_hz the frequency with each coarse bit alone
    (c4..c0, from coarse code 0), fine_hz a dict of the frequency with each
    fine group alone on that same base.
    """
    coarse_hz = numpy.asarray(coarse_hz, dtype=float)
    values = [base_hz, *coarse_hz, *[fine_hz.get(line, numpy.nan) for line in FINE_LINES]]
    if coarse_hz.shape != (5,) or set(fine_hz) != set(FINE_LINES):
        raise OscError("need five coarse frequencies and one for every fine group")
    if not numpy.all(numpy.isfinite(values)) or min(values) <= 0:
        raise OscError("every frequency must be positive and finite")

    base = base_hz ** -2.0
    coarse_weight = coarse_hz ** -2.0 - base
    fine_weight = {line: fine_hz[line] ** -2.0 - base for line in FINE_LINES}

    coarse_sum = numpy.array([sum(coarse_weight[4 - bit] for bit in range(5) if (code >> bit) & 1)
                              for code in range(COARSE_CODES)])
    fine_sum = numpy.array([sum(fine_weight[line] for line, value in fine_lines(code).items() if value)
                            for code in range(FINE_CODES)])
    return (base + coarse_sum[:, None] + fine_sum[None, :]) ** -0.5


def rebase(table_base_hz, band_base_hz, coarse_code_of_band, coarse_hz, fine_hz):
    """Fine weights taken on band coarse_code_of_band, moved onto coarse code 0.

    The fine group frequencies were measured from the base of another band,
    so their weights in 1/f^2 are taken there and added to code 0's base.
    """
    weights = {line: fine_hz[line] ** -2.0 - band_base_hz ** -2.0 for line in FINE_LINES}
    return {line: (table_base_hz ** -2.0 + weight) ** -0.5 for line, weight in weights.items()}


def band_nearest(table, target=BAND_TARGET):
    """Coarse code whose mid fine code is nearest the target frequency."""
    table = numpy.asarray(table)
    return int(numpy.argmin(numpy.abs(table[:, FINE_CODES // 2] - target)))


# ------------------------------------------------------------------------------
# Frequency of one run
# ------------------------------------------------------------------------------
def tank_frequency(time_s, outp, outn, start=START, stop=STOP):
    """Frequency from a straight-line fit of the differential rising zero crossings."""
    edges = measure.crossings(time_s, numpy.asarray(outp) - numpy.asarray(outn), 0.0)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 8:
        raise OscError(f"only {len(edges)} tank cycles between {start} and {stop} s")
    slope = numpy.polyfit(numpy.arange(len(edges)), edges, 1)[0]
    return 1.0 / slope


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def code_levels(coarse, fine, fg):
    """Line levels (0 or 1) for a coarse code, fine code and fine gain."""
    return {**coarse_lines(coarse), **fine_lines(fine), **gain_lines(fg)}


def group_levels(coarse, group, fg):
    """Line levels with one fine group alone at high capacitance."""
    if group not in FINE_GROUPS:
        raise OscError(f"no fine group {group!r}")
    levels = code_levels(coarse, 0, fg)
    levels[group] = 1
    return levels


def deck(runs, vdd):
    """Deck body for (name, levels) runs, each a transient from its operating point."""
    lines = [f'.include "{SC_HD}"', ".options method=trap", "vsupply vdd 0 {vdd}", ""]

    lines += ["* blocks",
              "xbias vdd 0 vbp vbpc vbn flo fhi fg3 fg2 fg1 fg0 bias",
              "xdco vdd 0 outp outn vbp vbpc flo fhi sleep " + " ".join(COARSE_LINES + FINE_LINES) + " dco",
              "xcoil outp outn 0 coil",
              "xckbuf vdd 0 outp outn ck ckb ckbuf",
              f"cdivp ck 0 {CLOCK_LOAD}",
              f"cdivn ckb 0 {CLOCK_LOAD}",
              "xsleep 0 0 vdd vdd sleep_high sleep sky130_fd_sc_hd__conb_1", ""]

    lines.append("* code lines through kit buffers")
    for line in COARSE_LINES + FINE_LINES + GAIN_LINES:
        lines += [f"v{line} in_{line} 0 dc 0",
                  f"x{line} in_{line} 0 0 vdd vdd {line} sky130_fd_sc_hd__buf_2",
                  f"cw_{line} {line} 0 {LINE_WIRE}"]

    # start the tank from a small differential step
    lines += ["", f".ic v(outp)={{vdd/2+{KICK}}} v(outn)={{vdd/2-{KICK}}}"]

    # Start the varactor nodes near flo, because a first Newton step far off
    # overflows the varactor model's cosh.
    lines += [".nodeset " + " ".join(f"v(xdco.m{group}{side})=0.1" for group in FINE_LINES for side in "pn"), ""]

    saved = " ".join(f"v({node})" for node in ["outp", "outn", *STRESS_NODES, *COARSE_LINES, "vdd"])
    lines += [".control", "set num_threads=1"]
    for name, levels in runs:
        lines += [f"alter v{line} = {value * vdd:g}" for line, value in sorted(levels.items())]
        lines += [f"tran 1p {STOP * 1e9:g}n 0 {ngspice.MAX_STEP * 1e12:g}p",
                  f"wrdata {name}.txt {saved}",
                  "destroy all"]
    lines += ["rusage all", ".endc"]
    return "\n".join(lines)


def simulate(runs, folder, tag):
    """Frequency and bank stress of each (name, levels) run, and CPU seconds."""
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    text = ngspice.run(tag, deck(runs, vdd), folder=folder, minutes=30)
    seconds, _ = ngspice.cpu_seconds(text)
    names = ["outp", "outn", *STRESS_NODES, *COARSE_LINES, "vdd"]
    results = {}
    for name, _ in runs:
        waves = ngspice.read_wrdata(Path(folder) / f"{name}.txt", names)
        window = waves["time"] >= START
        results[name] = {"hz": tank_frequency(waves["time"], waves["outp"], waves["outn"]),
                         "stress": bank_stress(waves, window),
                         "common_v": float(numpy.mean(waves["outp"][window] + waves["outn"][window]) / 2),
                         "swing_v": float(numpy.max(waves["outp"][window] - waves["outn"][window]))}
    return results, seconds


def bank_stress(waves, window):
    """Largest voltage across any terminal pair of a bank transistor or varactor."""
    worst = 0.0
    supply = waves["vdd"][window]
    for bit in range(5):
        gate = waves[f"c{bit}"][window]
        top, bottom = waves[f"xdco.sp{bit}"][window], waves[f"xdco.sn{bit}"][window]
        pairs = [top - bottom, top - gate, bottom - gate, top, bottom, supply - top, supply - bottom]
        worst = max(worst, *(float(numpy.max(numpy.abs(pair))) for pair in pairs))
    for group in FINE_LINES:
        for side in "pn":
            worst = max(worst, float(numpy.max(numpy.abs(waves[f"xdco.m{group}{side}"][window]))))
    return worst


def dco_frequency(coarse, fine, fg, folder=None):
    """DCO frequency in Hz at one code and the current corner (one short run)."""
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", "."))
    results, _ = simulate([("single", code_levels(coarse, fine, fg))], folder, "osc_single")
    return results["single"]["hz"]

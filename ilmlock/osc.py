# ==============================================================================
# osc.py: oscillator bench, bank code table and fine-gain choice
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy

from ilmlock import measure, ngspice
from ilmlock.banks import band_figures

# ------------------------------------------------------------------------------
# Banks
# ------------------------------------------------------------------------------
COARSE_LINES = ["c4", "c3", "c2", "c1", "c0"]
UNARY_GROUPS = 31
UNARY_UNITS = 4
FINE_GROUPS = {**{f"fu{index}": UNARY_UNITS for index in range(UNARY_GROUPS - 1, -1, -1)},
               "fl1": 2, "fl0": 1}
FINE_LINES = list(FINE_GROUPS)
GAIN_LINES = ["fg3", "fg2", "fg1", "fg0"]
COARSE_CODES = 32
FINE_CODES = 128

# fine_cal settings
FG_LOW = 4
FG_HIGH = 12
SPAN_MARGIN = 5e6
SPAN_GUESS = 1.3
BAND_TARGET = 3.2e9

# fine gain of runs that take no calibration, near the typical choice
CAL_FG = 6

# Segment runs, which the fine-order check and the model fit use, measure
# each segment over its last WINDOW. The first code starts the tank within
# FIRST and a fine-gain change settles within LONG.
START = 0.5e-9
FIRST = 25e-9
LONG = 20e-9
WINDOW = 3.5e-9
EDGE = 100e-12
KICK = 2e-3
MIN_SWING = 0.1

# ckbuf outputs drive the divq clock inputs, estimated from its TSPC gates
CLOCK_LOAD = "15f"
# lines run about 200 um from the logic's buffers to the banks
LINE_WIRE = "20f"

SC_HD = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# tail devices, with the node at each end
TAIL = {"tail": ("xdco.xtail", "vdd", "xdco.tmid"), "cascode": ("xdco.xcasc", "xdco.tmid", "xdco.ptop")}
PFET = "msky130_fd_pr__pfet_01v8"

# Bank device classes: the coarse series switches, their shunts to vss and
# ties to the tank, the fine varactors, the fine groups' PMOS passes and the
# line inverters of both banks.
STRESS_CLASSES = ["switch", "shunt", "tie", "varactor", "fine_switch", "inverter"]

SAVED_NODES = ["outp", "outn", *COARSE_LINES, "xdco.tmid", "xdco.ptop"]
SAVED = [*SAVED_NODES, "supply", "vdsat_tail", "vdsat_cascode"]


def mosfet_pairs(drain, gate, source, body):
    """Terminal pairs of a transistor that carry its rating: the gate's three and the channel."""
    return [(gate, drain), (gate, source), (gate, body), (drain, source)]


def bank_devices():
    """Terminal pairs of every bank device by class, as node names of the osc decks.

    A varactor's rating is across its gate oxide, from the gate on vdd to
    the well. Wells and bodies sit on reverse-biased junctions, which are
    left out.
    """
    devices = {kind: [] for kind in STRESS_CLASSES}
    for bit in range(5):
        line, bar = f"c{bit}", f"xdco.c{bit}b"
        plus, minus = f"xdco.sp{bit}", f"xdco.sn{bit}"
        devices["switch"] += mosfet_pairs(plus, line, minus, "0")
        devices["shunt"] += mosfet_pairs(plus, line, "0", "0") + mosfet_pairs(minus, line, "0", "0")
        devices["tie"] += mosfet_pairs("outp", bar, plus, "0") + mosfet_pairs("outn", bar, minus, "0")
        devices["inverter"] += mosfet_pairs(bar, line, "0", "0") + mosfet_pairs(bar, line, "vdd", "vdd")
    for group in FINE_LINES:
        bar, control = f"xdco.{group}b", f"xdco.k{group}"
        devices["varactor"] += [("vdd", f"xdco.m{group}{side}") for side in "pn"]
        devices["fine_switch"] += mosfet_pairs(control, bar, "fhi", "vdd") + mosfet_pairs(control, group, "flo", "vdd")
        devices["inverter"] += mosfet_pairs(bar, group, "0", "0") + mosfet_pairs(bar, group, "vdd", "vdd")
    return devices


STRESS_NODES = list(dict.fromkeys(node for pairs in bank_devices().values() for pair in pairs for node in pair
                                  if node not in ("0", "vdd", *SAVED_NODES)))
DIRECT_SAVED = [*SAVED_NODES, *STRESS_NODES, "supply", "vdsat_tail", "vdsat_cascode"]


class OscError(RuntimeError):
    pass


def fine_lines(code):
    """Fine lines for a 7-bit code: thermometer of the 5 MSBs, binary 2 LSBs."""
    if not isinstance(code, (int, numpy.integer)) or not 0 <= code < FINE_CODES:
        raise OscError(f"fine code {code!r} is not an integer in 0..127")
    upper = code >> 2
    lines = {f"fu{index}": int(index < upper) for index in range(UNARY_GROUPS)}
    lines.update({f"fl{bit}": (code >> bit) & 1 for bit in range(2)})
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


def well_start(prefix, vdd, levels=None, high_v=None, card=".ic", inner=".nodeset"):
    """Start of every varactor well (card) and its inner node (inner) at its operating point.

    A well sits at vdd (flo) with its line at 0 and at high_v (fhi) with its
    line at 1. Without levels every well is at vdd, the level of fine code 0.
    """
    for name in (card, inner):
        if name not in (".ic", ".nodeset"):
            raise OscError(f"a well start is .ic or .nodeset, not {name}")
    wells, inner_values = {}, {}
    for group in FINE_LINES:
        on = bool(levels and levels[group])
        if on and (high_v is None or not numpy.isfinite(high_v)):
            raise OscError(f"group {group} is on but no fhi level is given")
        for side in "pn":
            wells[f"{prefix}m{group}{side}"] = inner_values[f"{prefix}xv{group}{side}.p2"] = high_v if on else vdd

    def line(name, values):
        return name + " " + " ".join(f"v({node})={value:.6g}" for node, value in values.items())

    if card == inner:
        return line(card, {**wells, **inner_values})
    return line(card, wells) + "\n" + line(inner, inner_values)


def well_nodesets(prefix, vdd):
    """Nodeset of every well and its inner node at vdd, for operating-point decks."""
    return well_start(prefix, vdd, card=".nodeset", inner=".nodeset")


# ------------------------------------------------------------------------------
# Fine-gain rule
# ------------------------------------------------------------------------------
def span_law(fg, span_low_hz, span_high_hz):
    """Fine span at fg, linear through the spans measured at FG_LOW and FG_HIGH."""
    fg = numpy.asarray(fg)
    return span_low_hz + (fg - FG_LOW) * (span_high_hz - span_low_hz) / (FG_HIGH - FG_LOW)


def choose_fg(span_low_hz, span_high_hz, coarse_step_hz):
    """fine_cal: the fg whose span is nearest one coarse step plus SPAN_MARGIN."""
    for name, value in (("span at FG_LOW", span_low_hz), ("span at FG_HIGH", span_high_hz),
                        ("coarse step", coarse_step_hz)):
        if not numpy.isfinite(value) or value <= 0:
            raise OscError(f"{name} must be a positive frequency, not {value}")
    if span_high_hz <= span_low_hz:
        raise OscError(f"the span does not grow with fg ({span_low_hz:g} Hz at {FG_LOW}, "
                       f"{span_high_hz:g} Hz at {FG_HIGH})")
    spans = span_law(numpy.arange(16), span_low_hz, span_high_hz)
    return int(numpy.argmin(numpy.abs(spans - (coarse_step_hz + SPAN_MARGIN))))


def fine_cal(top_low, bottom_low, top_high, bottom_high, next_high, last=False, above_high=None):
    """fg, coarse step and both spans from the six fine_cal frequencies in Hz.

    top and bottom are the searched band at fine 0 and 127, low and high the fg
    codes FG_LOW and FG_HIGH, next_high the neighbour band at fine 0 and
    FG_HIGH: band b+1, or b-1 for the last band (last=True). above_high is
    band b-1 at fine 0 and FG_HIGH, or None where the logic skips it (band
    0, the last band, or above the divider's floor). The coarse step is the
    larger of the two, since a binary bank's step shrinks across a major
    carry.
    """
    step = (next_high - top_high) if last else (top_high - next_high)
    if above_high is not None:
        if last:
            raise OscError("the last band has one neighbour, so it takes no band above")
        step = max(step, above_high - top_high)
    span_low, span_high = top_low - bottom_low, top_high - bottom_high
    return choose_fg(span_low, span_high, step), step, span_low, span_high


# ------------------------------------------------------------------------------
# Band choice, preset and table check
# ------------------------------------------------------------------------------
def band_nearest(table, target=BAND_TARGET):
    """Coarse code whose mid fine code is nearest the target frequency."""
    table = numpy.asarray(table)
    return int(numpy.argmin(numpy.abs(table[:, FINE_CODES // 2] - target)))


def preset_code(table, target=BAND_TARGET):
    """Coarse and fine code nearest target, on the band that puts fine nearest mid-range."""
    table = numpy.asarray(table, dtype=float)
    if table.shape != (COARSE_CODES, FINE_CODES) or not numpy.all(numpy.isfinite(table)):
        raise OscError("the code table must be a finite 32 x 128 array")
    inside = (table.min(axis=1) <= target) & (table.max(axis=1) >= target)
    if not numpy.any(inside):
        raise OscError(f"no band reaches {target / 1e9:.4f} GHz")
    fine = numpy.argmin(numpy.abs(table - target), axis=1)
    distance = numpy.where(inside, numpy.abs(fine - (FINE_CODES - 1) / 2), numpy.inf)
    coarse = int(numpy.argmin(distance))
    return coarse, int(fine[coarse])


def table_error(table_row, direct_hz, checks):
    """Largest difference in Hz between a table row's group-edge steps and the direct runs.

    checks lists (low, high) code pairs, direct_hz maps each code to its
    frequency from a long steady run.
    """
    table_row = numpy.asarray(table_row, dtype=float)
    if table_row.shape != (FINE_CODES,):
        raise OscError("the table row must hold 128 frequencies")
    if not checks:
        raise OscError("no group-edge check to compare")
    errors = []
    for low, high in checks:
        if low not in direct_hz or high not in direct_hz:
            raise OscError(f"no direct run of codes {low} and {high}")
        errors.append((direct_hz[low] - direct_hz[high]) - (table_row[low] - table_row[high]))
    errors = numpy.asarray(errors)
    if not numpy.all(numpy.isfinite(errors)):
        raise OscError("a group-edge step is not finite")
    return float(numpy.max(numpy.abs(errors)))


def table_error_pct(table_row, direct_hz, checks):
    """Largest error of a table row's group-edge steps, in percent of the direct runs' step.

    Each direct step must fall in frequency, so a swapped pair of runs fails.
    """
    table_row = numpy.asarray(table_row, dtype=float)
    if table_row.shape != (FINE_CODES,) or not numpy.all(numpy.isfinite(table_row)):
        raise OscError("the table row must hold 128 finite frequencies")
    if not checks:
        raise OscError("no group-edge check to compare")
    errors = []
    for low, high in checks:
        if low not in direct_hz or high not in direct_hz:
            raise OscError(f"no direct run of codes {low} and {high}")
        step = direct_hz[low] - direct_hz[high]
        if not (numpy.isfinite(step) and step > 0):
            raise OscError(f"the direct step from code {low} to {high} is {step:g} Hz, not a fall in frequency")
        errors.append(abs((table_row[low] - table_row[high]) - step) / step)
    return float(100 * max(errors))


# ------------------------------------------------------------------------------
# Frequency and margins of one run
# ------------------------------------------------------------------------------
def rising_edges(time_s, wave):
    """Rising zero crossings, each a root of the cubic through two samples either side.

    A crossing next to either end of the record falls back to the straight
    line between its two samples.
    """
    time_s = numpy.asarray(time_s, dtype=float)
    wave = numpy.asarray(wave, dtype=float)
    edges = measure.crossings(time_s, wave, 0.0)
    index = numpy.nonzero((wave[:-1] <= 0) & (wave[1:] > 0))[0]
    inner = (index >= 1) & (index + 2 < len(wave))
    if len(index) != len(edges) or not numpy.any(inner):
        return edges
    chosen = index[inner]

    # Newton steps on the Lagrange cubic, from the straight-line crossing
    nodes = numpy.stack([time_s[chosen + shift] for shift in (-1, 0, 1, 2)]) - time_s[chosen]
    values = numpy.stack([wave[chosen + shift] for shift in (-1, 0, 1, 2)])
    guess = edges[inner] - time_s[chosen]
    for _ in range(4):
        value = numpy.zeros_like(guess)
        slope = numpy.zeros_like(guess)
        for j in range(4):
            others = [k for k in range(4) if k != j]
            scale = values[j] / numpy.prod([nodes[j] - nodes[k] for k in others], axis=0)
            factors = [guess - nodes[k] for k in others]
            value += scale * factors[0] * factors[1] * factors[2]
            slope += scale * (factors[1] * factors[2] + factors[0] * factors[2] + factors[0] * factors[1])
        guess = numpy.clip(guess - value / slope, 0.0, nodes[2])
    edges = edges.copy()
    edges[inner] = time_s[chosen] + guess
    return edges


def tank_frequency(time_s, outp, outn, start, stop, cubic=False):
    """Frequency from a straight-line fit of the differential rising zero crossings.

    cubic takes each crossing from a cubic through four samples, whose
    error at 50 samples a cycle scatters a 4 ns window's frequency about a
    third as much as the straight line between two.
    """
    swing = numpy.asarray(outp) - numpy.asarray(outn)
    inside = (numpy.asarray(time_s) >= start) & (numpy.asarray(time_s) <= stop)
    if not numpy.any(inside) or numpy.max(numpy.abs(swing[inside])) < MIN_SWING:
        raise OscError(f"the tank does not oscillate between {start} and {stop} s")
    edges = rising_edges(time_s, swing) if cubic else measure.crossings(time_s, swing, 0.0)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 8:
        raise OscError(f"only {len(edges)} tank cycles between {start} and {stop} s")
    slope = numpy.polyfit(numpy.arange(len(edges)), edges, 1)[0]
    return 1.0 / slope


def tail_margin(vdd, tmid, ptop, vdsat_tail, vdsat_cascode):
    """Least of vds minus |vdsat| over the tail and its cascode, in V."""
    values = [vdd - tmid - abs(vdsat_tail), tmid - ptop - abs(vdsat_cascode)]
    if not numpy.all(numpy.isfinite(values)):
        raise OscError("a tail voltage is not finite")
    return float(min(values))


def startup_margin(tank_loss, gm_sum, gds_sum):
    """Small-signal start-up margin: the pair's negative conductance over the loss.

    tank_loss is the real part of the tank's differential admittance at its
    resonance with the tail off, gm_sum and gds_sum the sums over the four
    pair devices with the tail on. A device loads its own side by gds - gm,
    and the two sides sit in series, so each adds (gds - gm)/4 to the
    differential admittance. The loss counts the pair's gds.
    """
    for name, value in (("gm", gm_sum), ("gds", gds_sum)):
        if not numpy.isfinite(value) or value <= 0:
            raise OscError(f"the pair's {name} sum must be positive, not {value}")
    if not numpy.isfinite(tank_loss) or tank_loss <= 0:
        raise OscError(f"the tank loss comes out at {tank_loss} S")
    return float((gm_sum / 4) / (tank_loss + gds_sum / 4))


def sweep_margin(admittance_re, gm_sum):
    """Start-up margin read from the oscillator's own admittance sweep with the tail on.

    admittance_re is the real part of the whole oscillator's differential
    admittance at the tank's resonance. Adding back the pair's gm/4 gives
    the loss that the pair's gm must overcome.
    """
    if not numpy.isfinite(gm_sum) or gm_sum <= 0:
        raise OscError(f"the pair's gm sum must be positive, not {gm_sum}")
    loss = admittance_re + gm_sum / 4
    if not numpy.isfinite(loss) or loss <= 0:
        raise OscError(f"the loss under the pair's gm comes out at {loss} S")
    return float((gm_sum / 4) / loss)


def resonance(frequency_hz, admittance):
    """Resonant frequency, real part and capacitance of a differential admittance sweep.

    Resonance is the rising zero crossing of the imaginary part. For a
    parallel tank dB/dw is twice the capacitance there.
    """
    frequency_hz = numpy.asarray(frequency_hz, dtype=float)
    admittance = numpy.asarray(admittance, dtype=complex)
    if frequency_hz.ndim != 1 or frequency_hz.shape != admittance.shape or len(frequency_hz) < 3:
        raise OscError("the sweep needs one admittance at each of three frequencies or more")
    susceptance = admittance.imag
    index = numpy.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if len(index) != 1:
        raise OscError(f"the sweep holds {len(index)} resonances, not one")
    i = index[0]
    share = -susceptance[i] / (susceptance[i + 1] - susceptance[i])
    f0 = frequency_hz[i] + share * (frequency_hz[i + 1] - frequency_hz[i])
    real = admittance.real[i] + share * (admittance.real[i + 1] - admittance.real[i])
    slope = (susceptance[i + 1] - susceptance[i]) / (2 * numpy.pi * (frequency_hz[i + 1] - frequency_hz[i]))
    return float(f0), float(real), float(slope / 2)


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


def blocks(vdd, asleep=False, tank=True, fast=True):
    """Bias, DCO, coil and clock buffer with their loads, supply through vsupply.

    asleep turns the tail off. Without tank the coil, the clock buffer and
    its loads are left out, for runs whose tank nodes a source holds. fast
    closes the bypass of fhi's filter, as the logic does whenever fg steps;
    an operating point is the same either way, and noise decks open it.
    """
    tie = "sleep sleep_low" if asleep else "sleep_high sleep"
    bypass = "fast fast_low" if fast else "fast_high fast"
    load = ["xcoil outp outn 0 coil",
            "xckbuf vdd 0 outp outn ck ckb ckbuf",
            f"cdivp ck 0 {CLOCK_LOAD}",
            f"cdivn ckb 0 {CLOCK_LOAD}"] if tank else []
    return [f'.include "{SC_HD}"', "vsupply vdd 0 {vdd}", "vlines vlogic 0 {vdd}", "",
            "* blocks",
            "xbias vdd 0 vbp vbpc vbn flo fhi fg3 fg2 fg1 fg0 fast bias",
            "xdco vdd 0 outp outn vbp vbpc flo fhi sleep " + " ".join(COARSE_LINES + FINE_LINES) + " dco",
            *load,
            f"xsleep 0 0 vlogic vlogic {tie} sky130_fd_sc_hd__conb_1",
            f"xfast 0 0 vlogic vlogic {bypass} sky130_fd_sc_hd__conb_1", ""]


def deck(segments, vdd, card=".ic", inner=".nodeset"):
    """Deck body for one transient through (name, levels, duration) segments."""
    # Skip the plain Newton operating point, whose first steps overflow the
    # varactor model's cosh, and start from gmin stepping.
    lines = [".options method=trap noopiter klu", *blocks(vdd)]

    # code lines step at segment boundaries with 100 ps edges
    # Drive each line through one kit inverter, since 42 two-stage buffers
    # took 60% of the run time.
    lines.append("* code lines through kit inverters")
    ends = numpy.cumsum([duration for _, _, duration in segments])
    for line in COARSE_LINES + FINE_LINES + GAIN_LINES:
        points = [(0.0, segments[0][1][line])]
        for boundary, (_, levels, _) in zip(ends[:-1], segments[1:]):
            points += [(boundary, points[-1][1]), (boundary + EDGE, levels[line])]
        wave = " ".join(f"{time * 1e9:.4f}n {(1 - value) * vdd:g}" for time, value in points)
        lines += [f"v{line} in_{line} 0 pwl({wave})",
                  f"x{line} in_{line} 0 0 vlogic vlogic {line} sky130_fd_sc_hd__inv_1",
                  f"cw_{line} {line} 0 {LINE_WIRE}"]

    # start the tank with a short differential current pulse
    lines += ["", f"ikick outn outp pwl(0 0 20p {KICK} 70p {KICK} 90p 0)",
              well_start("xdco.", vdd, card=card, inner=inner), ""]

    saved = " ".join(f"v({node})" for node in SAVED_NODES)
    vdsat = " ".join(f"@m.{device}.{PFET}[vdsat]" for device, _, _ in TAIL.values())
    lines += [".control", "set num_threads=1", f"save {saved} i(vsupply) {vdsat}",
              f"tran 1p {ends[-1] * 1e9:.4f}n 0 {ngspice.MAX_STEP * 1e12:g}p",
              f"wrdata waves.txt {saved} i(vsupply) {vdsat}",
              "rusage all", ".endc"]
    return "\n".join(lines)


def simulate(segments, folder, tag, windows=None):
    """Frequency, swing, supply current and tail at the end of each segment, and CPU seconds.

    windows maps a segment's name to the length of its window, WINDOW where
    not given.
    """
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    folder = Path(folder) / tag

    # Start every run from coarse and fine code 0, whose operating point the
    # varactor model reaches; from some other codes its cosh overflows. Keep
    # fg at the first segment's code, since fhi follows an fg step through
    # its filter's bypass with a time constant of 0.1 to 0.2 us.
    start_levels = {**code_levels(0, 0, FG_HIGH), **{line: segments[0][1][line] for line in GAIN_LINES}}
    text = run_started(tag, lambda card, inner: deck([("start", start_levels, START), *segments], vdd, card, inner), folder)
    seconds, _ = ngspice.cpu_seconds(text)
    waves = ngspice.read_wrdata(folder / "waves.txt", SAVED)

    results = {}
    stop = START
    for name, _, duration in segments:
        stop += duration
        start = stop - (windows or {}).get(name, WINDOW)
        window = (waves["time"] >= start) & (waves["time"] <= stop)
        results[name] = measure_window(waves, window, start, stop, vdd)
    return results, seconds


def measure_window(waves, window, start, stop, vdd):
    outp, outn = waves["outp"][window], waves["outn"][window]
    return {"hz": tank_frequency(waves["time"], waves["outp"], waves["outn"], start, stop),
            "common_v": float(numpy.mean(outp + outn) / 2),
            "swing_v": float(numpy.max(outp - outn)),
            "supply_a": float(-numpy.mean(waves["supply"][window])),
            "tail_v": tail_margin(vdd, numpy.mean(waves["xdco.tmid"][window]), numpy.mean(waves["xdco.ptop"][window]),
                                  numpy.mean(waves["vdsat_tail"][window]), numpy.mean(waves["vdsat_cascode"][window]))}


def bank_stress(waves, window, vdd):
    """Largest voltage in V across a rated terminal pair of each class of bank device over a window.

    waves maps node names to their samples, with vss ("0") and vdd fixed.
    """
    fixed = {"0": 0.0, "vdd": vdd}
    if not numpy.any(window):
        raise OscError("the stress window holds no samples")

    def level(node):
        if node in fixed:
            return fixed[node]
        if node not in waves:
            raise OscError(f"no wave of {node} for the bank stress")
        return numpy.asarray(waves[node], dtype=float)[window]

    worst = {}
    for kind, pairs in bank_devices().items():
        figures = [float(numpy.max(numpy.abs(level(first) - level(second)))) for first, second in pairs]
        if not numpy.all(numpy.isfinite(figures)):
            raise OscError(f"a {kind} voltage is not finite")
        worst[kind] = max(figures)
    return worst


# ------------------------------------------------------------------------------
# Group capacitance from driven runs
# ------------------------------------------------------------------------------
# A group's capacitance per side is the first harmonic of the charge through
# its tank-side MIM over the first harmonic of that tank node, both over
# whole cycles. Read from the current itself, an off run's fine bank moved
# by 0.4% with the transient's step control, and from the charge by under
# 0.01%. Capacitance adds, so a group's weight in 1/f^2 is the tank's
# constant times its on-minus-off capacitance, averaged over both sides.
# A coarse bit's weak tie runs beside its MIM and its current is left out.
# The anchors span coarse bits alone, so the tank constant takes up a share
# that it adds alike to every bit.
GROUP_MIMS = {**{f"c{bit}": [(f"xdco.xm{side}{bit}", f"out{side}") for side in "pn"] for bit in range(5)},
              **{group: [(f"xdco.xs{group}{side}", f"out{side}") for side in "pn"] for group in FINE_LINES}}
GROUPS = list(GROUP_MIMS)
HARMONICS = 3
GRID = 64


def harmonic(time_s, wave, hz, start, cycles, order=1):
    """Complex Fourier component of one order over whole cycles from start.

    The samples are interpolated onto GRID points a cycle of the order,
    because the transient's own steps are uneven.
    """
    time_s = numpy.asarray(time_s, dtype=float)
    wave = numpy.asarray(wave, dtype=float)
    if time_s.ndim != 1 or time_s.shape != wave.shape or len(time_s) < 2:
        raise OscError("time and wave must be equal one-dimensional arrays")
    if not numpy.all(numpy.isfinite(wave)) or not hz > 0 or cycles < 1 or order < 0:
        raise OscError("a harmonic needs a finite wave, a positive frequency and a whole cycle")
    stop = start + cycles / hz
    if start < time_s[0] or stop > time_s[-1] * (1 + 1e-9):
        raise OscError(f"the window {start:g} to {stop:g} s lies outside the run")
    points = int(GRID * cycles * max(order, 1))
    grid = start + numpy.arange(points) * (stop - start) / points
    values = numpy.interp(grid, time_s, wave)
    phasor = numpy.exp(-2j * numpy.pi * order * hz * (grid - start))
    return complex((1 if order == 0 else 2) * numpy.mean(values * phasor))


def whole_cycles(hz, start, stop):
    """Whole cycles of hz from start to stop."""
    cycles = int(numpy.floor((stop - start) * hz + 1e-6))
    if cycles < 4:
        raise OscError(f"only {cycles} cycles between {start:g} and {stop:g} s")
    return cycles


def capacitance(time_s, current, voltage, hz, start, cycles):
    """Capacitance of a branch from its charge and its node's voltage, first harmonics.

    The charge is the trapezoidal sum of the current, which undoes the
    alternating error that trapezoidal integration leaves on a capacitor's
    current wherever the time step changes. Its ramp over the window, which
    a settling well leaves, is taken out before the harmonic.
    """
    node = harmonic(time_s, voltage, hz, start, cycles)
    if abs(node) < MIN_SWING / 4:
        raise OscError(f"the driven node's first harmonic is only {abs(node):.3g} V")
    time_s = numpy.asarray(time_s, dtype=float)
    current = numpy.asarray(current, dtype=float)
    if current.shape != time_s.shape or not numpy.all(numpy.isfinite(current)):
        raise OscError("a branch current must be finite and match the time points")
    charge = numpy.concatenate([[0.0], numpy.cumsum(0.5 * (current[1:] + current[:-1]) * numpy.diff(time_s))])
    stop = start + cycles / hz
    first, last = numpy.interp([start, stop], time_s, charge)
    charge = charge - (last - first) * (time_s - start) / (stop - start)
    return float((harmonic(time_s, charge, hz, start, cycles) / node).real)


def group_capacitance(waves, hz, start, cycles):
    """Capacitance per side of every coarse bit and fine group in a driven run, mean of both sides."""
    return {group: float(numpy.mean([capacitance(waves["time"], waves[f"i:{device}"], waves[node], hz, start, cycles)
                                     for device, node in pairs]))
            for group, pairs in GROUP_MIMS.items()}


def group_steps(on_f, off_f, groups=None):
    """On-minus-off capacitance of each group, every one of which must add capacitance."""
    groups = list(groups or on_f)
    steps = {}
    for group in groups:
        if group not in on_f or group not in off_f:
            raise OscError(f"no capacitance of group {group} in both runs")
        step = on_f[group] - off_f[group]
        if not numpy.isfinite(step) or step <= 0:
            raise OscError(f"group {group} adds {step:g} F on; on and off are swapped or garbled")
        steps[group] = float(step)
    return steps


def code_capacitance(coarse_f, fine_f, coarse, fine):
    """Added capacitance of a coarse and fine code from the group steps."""
    return sum(coarse_f[line] for line, value in coarse_lines(coarse).items() if value) + \
        sum(fine_f[line] for line, value in fine_lines(fine).items() if value)


def anchored_table(coarse_f, fine_f, anchors):
    """32 x 128 frequencies from group steps and two direct runs.

    coarse_f and fine_f hold each group's on-minus-off capacitance, anchors
    two (coarse, fine, hz) direct runs of unequal capacitance. 1/f^2 is
    linear in the added capacitance, so the two runs give its offset and the
    tank constant. Returns the table, the offset and the constant.
    """
    if set(coarse_f) != set(COARSE_LINES) or set(fine_f) != set(FINE_LINES):
        raise OscError("need a capacitance step for every coarse bit and fine group")
    if not all(numpy.isfinite(value) and value > 0 for value in [*coarse_f.values(), *fine_f.values()]):
        raise OscError("every capacitance step must be positive and finite")
    if len(anchors) != 2 or not all(numpy.isfinite(hz) and hz > 0 for _, _, hz in anchors):
        raise OscError("need two anchors with positive frequencies")
    (coarse_a, fine_a, hz_a), (coarse_b, fine_b, hz_b) = anchors
    added_a = code_capacitance(coarse_f, fine_f, coarse_a, fine_a)
    added_b = code_capacitance(coarse_f, fine_f, coarse_b, fine_b)
    if added_a == added_b:
        raise OscError("the two anchors carry the same capacitance")
    constant = (hz_b ** -2.0 - hz_a ** -2.0) / (added_b - added_a)
    if constant <= 0:
        raise OscError("the anchor with more capacitance runs faster")
    offset = hz_a ** -2.0 - constant * added_a
    coarse_sum = numpy.array([code_capacitance(coarse_f, fine_f, code, 0) for code in range(COARSE_CODES)])
    fine_sum = numpy.array([code_capacitance(coarse_f, fine_f, 0, code) for code in range(FINE_CODES)])
    table = (offset + constant * (coarse_sum[:, None] + fine_sum[None, :])) ** -0.5
    return table, float(offset), float(constant)


def swing_shift(fine_f, stretched_f, offset, constant, coarse_added, fine_code, coarse_f, fine_steps):
    """Frequency shift of a code when the fine bank's capacitance moves from fine_f to stretched_f."""
    base = offset + constant * (coarse_added + sum(fine_steps[line] for line, value in fine_lines(fine_code).items() if value))
    moved = base + constant * sum(stretched_f[line] - fine_f[line] for line in FINE_LINES)
    return float(moved ** -0.5 - base ** -0.5)


# ------------------------------------------------------------------------------
# Fine scale from settled runs
# ------------------------------------------------------------------------------
# The driven runs hold the tank at one frequency and read capacitance alone.
# The on units also add loss, and the oscillator turns tank loss into
# frequency (a resistor of the fine bank's added conductance across the
# tank raised fine 0 by 2.5 MHz at ff, about the whole gap between the
# table's span and the settled runs'). So each fine gain's driven weights
# are scaled to a settled pair at fine 0 and 127 on the searched band.
def fine_scale(zero_hz, full_hz, fine_f, constant):
    """Settled over driven weight of the whole fine bank at one fg, both in 1/f^2.

    zero_hz and full_hz are settled direct runs of one band at fine 0 and
    127, fine_f the driven group steps at the same fg and constant the
    table's tank constant.
    """
    for name, value in (("fine 0", zero_hz), ("fine 127", full_hz)):
        if not isinstance(value, (int, float)) or not (numpy.isfinite(value) and value > 0):
            raise OscError(f"the {name} run must give a positive frequency, not {value}")
    if not full_hz < zero_hz:
        raise OscError(f"fine 127 ({full_hz:g} Hz) must run below fine 0 ({zero_hz:g} Hz)")
    if set(fine_f) != set(FINE_LINES) or not all(numpy.isfinite(value) and value > 0 for value in fine_f.values()):
        raise OscError("need a positive, finite capacitance step for every fine group")
    if not (numpy.isfinite(constant) and constant > 0):
        raise OscError(f"the tank constant must be positive and finite, not {constant}")
    return float((full_hz ** -2.0 - zero_hz ** -2.0) / (constant * sum(fine_f.values())))


def scale_at(scales, fg):
    """Scale at fg: as measured there, else linear in fg through FG_LOW and FG_HIGH."""
    if fg in scales:
        return scales[fg]
    if FG_LOW not in scales or FG_HIGH not in scales:
        raise OscError(f"no scale at fg {FG_LOW} and {FG_HIGH} to reach fg {fg}")
    return float(scales[FG_LOW] + (fg - FG_LOW) * (scales[FG_HIGH] - scales[FG_LOW]) / (FG_HIGH - FG_LOW))


def scaled_steps(fine_f, scale):
    """Fine group steps times one scale."""
    if not (numpy.isfinite(scale) and scale > 0):
        raise OscError(f"a fine scale must be positive and finite, not {scale}")
    return {line: scale * value for line, value in fine_f.items()}


# ------------------------------------------------------------------------------
# Settled and driven runs
# ------------------------------------------------------------------------------
# A direct run starts from its code's own operating point and is read over
# its last SETTLED_WINDOW. The change from the window before is its drift.
# The anchors fix the table's offset and tank constant from a gap of over
# 100 MHz, so ANCHOR_DRIFT moves the constant by under 0.2% and no step by
# a thousandth of an LSB. The group-edge check reads a step between two
# runs, whose slow drift is alike, so the step itself must hold within
# STEP_DRIFT from one window to the next.
#
# From the plain operating point the tank's common mode falls 0.1 to 0.16 V
# and the pair's source 0.1 to 0.18 V while the swing builds, which pulls
# the tail's middle node down for tens of nanoseconds and the wells through
# their MIMs. So only the top of the banks runs SETTLED_RUN from the plain
# start. Every later direct run holds the tank's common mode and the pair's
# source at an earlier run's window means in its operating point
# (START_NODES), the band's anchor those of the top and the rest those of
# the anchor. The anchor then runs ANCHOR_RUN, the checks CHECK_RUN with
# CHECK_WINDOW, and the bottom of the banks BOTTOM_RUN, which gives a range
# end and the tail margin. A mismatch sample's anchor runs SHORT_RUN from
# the plain start, since it gives the drive's swing, within 0.6% of a 16 ns
# run, and an offset that no step or ratio depends on. Crossings are read
# from cubics, since at ff a 4 ns window read from straight lines scatters
# the step by 15 kHz.
#
# The fine scale's runs at fine 127, and at fine 0 where the anchor lies on
# another band, run CHECK_RUN from the anchor's start like the checks. Their
# last window still moves 0.2 to 0.85 MHz from the one before as the start's
# transient dies, which leaves under 0.05 MHz at tt and ff. At ss a slow
# drift adds 0.26 MHz between 12 and 24 ns at fine 127 and fg 4, so the
# span there reads about 3% wide. PAIR_DRIFT stops only a run that has not
# started.
#
# A driven run holds the tank nodes on the anchor's first three harmonics
# and reads each group over its last DRIVEN_WINDOW. The wells take about
# 3 ns to settle from their operating point, so a window from 2 ns reads the
# fine bank 1 to 1.5% low at ff and one from 3 ns within 0.5% of a 12 ns
# run. The drive holds the tank nodes, so the coil and the clock buffer
# carry no group current and stay out. Its step is four times the direct runs',
# which scales every capacitance alike (the ratios of the group steps move
# by under 0.1% against a step of 12.5 ps), and the anchors take that out
# with the tank constant.
#
# The range ends alone, as the crossings run them, take ENDS_RUN from the
# plain start, since at ss_n40C_1v71 the top still moved 0.64 MHz between
# the last two windows of a 16 ns run.
START_NODES = ["outp", "outn", "xdco.ptop"]
SETTLED_RUN = 16e-9
ANCHOR_RUN = 14e-9
CHECK_RUN = 12e-9
CHECK_WINDOW = 4e-9
SHORT_RUN = 8e-9
BOTTOM_RUN = 8e-9
SETTLED_WINDOW = 4e-9
ENDS_RUN = 32e-9
ANCHOR_DRIFT = 0.2e6
STEP_DRIFT = 0.01e6
PAIR_DRIFT = 1e6
DRIVEN_RUN = 6e-9
DRIVEN_WINDOW = 3e-9
DRIVEN_STEP = 25e-12
STRETCH = 1.1


def fixed_lines(levels, vdd):
    """Code lines held at fixed levels through kit inverters."""
    lines = ["* code lines through kit inverters"]
    for line in COARSE_LINES + FINE_LINES + GAIN_LINES:
        lines += [f"v{line} in_{line} 0 {(1 - levels[line]) * vdd:g}",
                  f"x{line} in_{line} 0 0 vlogic vlogic {line} sky130_fd_sc_hd__inv_1",
                  f"cw_{line} {line} 0 {LINE_WIRE}"]
    return lines


def high_deck():
    """Operating point of one bias block at every fg code, for the fhi level."""
    lines = [".options klu", "vlogic vlogic 0 {vdd}"]
    for fg in range(16):
        ties = " ".join("vlogic" if gain_lines(fg)[line] else "0" for line in GAIN_LINES)
        lines += [f"xbias{fg} vlogic 0 vbp{fg} vbpc{fg} vbn{fg} flo{fg} fhi{fg} {ties} vlogic bias",
                  f"cw_fhi{fg} fhi{fg} 0 30f"]
    lines += [".control", "set num_threads=1", "op"]
    for fg in range(16):
        lines += [f"let fhi_{fg} = v(fhi{fg})", f"print fhi_{fg}"]
    lines += ["rusage all", ".endc"]
    return "\n".join(lines)


def high_levels(folder, tag="osc_fhi"):
    """fhi in V at every fg code from one operating point, and its CPU seconds."""
    text = ngspice.run(tag, high_deck(), folder=Path(folder) / tag, minutes=10)
    seconds, _ = ngspice.cpu_seconds(text)
    found = ngspice.measures(text)
    levels = [found.get(f"fhi_{fg}") for fg in range(16)]
    if any(level is None for level in levels):
        raise OscError(f"{tag}: the operating point printed no fhi for some fg codes")
    return levels, seconds


# Well starts of a transient, tried in turn. Under ngbehavior=hsa the first
# Newton step can overflow the varactor model's cosh although every well
# holds its operating point, and no one start passes at every code and
# mismatch sample: .ic on the wells with nodesets inside passes the bank's
# ends at ss, .ic on both fails there, and only nodesets on both pass the
# third mismatch sample's anchor at tt.
STARTS = ((".ic", ".nodeset"), (".ic", ".ic"), (".nodeset", ".nodeset"))


def run_started(tag, build, folder):
    """Run a deck built for each well start in STARTS until one passes its first steps.

    Only a stop on the varactor model's cosh moves on to the next start. The
    last try takes the last start with the sparse solver in place of KLU,
    which passed anchors of samples at tt and ss that every start failed
    under KLU.
    """
    decks = [build(*start) for start in STARTS]
    decks.append(decks[-1].replace(" noopiter klu", " noopiter", 1))
    for index, body in enumerate(decks):
        try:
            return ngspice.run(tag, body, folder=folder, minutes=30)
        except ngspice.SimulationError as error:
            if "cosh" not in str(error) or index == len(decks) - 1:
                raise


def direct_deck(levels, vdd, high_v, stop, extras=False, card=".ic", inner=".nodeset", start=None):
    """Self-oscillating run at fixed code levels, started from its operating point.

    start maps tank and tail nodes to the levels at which the operating
    point holds them, from an earlier run's last window.
    """
    lines = [".options method=trap noopiter klu", *blocks(vdd), *fixed_lines(levels, vdd), "",
             f"ikick outn outp pwl(0 0 20p {KICK} 70p {KICK} 90p 0)", well_start("xdco.", vdd, levels, high_v,
                                                                                 card, inner)]
    if start:
        lines.append(".ic " + " ".join(f"v({node})={start[node]:.6g}" for node in START_NODES))
    lines.append("")
    saved = " ".join(f"v({node})" for node in ([*SAVED_NODES, *STRESS_NODES] if extras else ["outp", "outn"]))
    if extras:
        saved += " i(vsupply) " + " ".join(f"@m.{device}.{PFET}[vdsat]" for device, _, _ in TAIL.values())
    lines += [".control", "set num_threads=1", f"save {saved}",
              f"tran 1p {stop * 1e9:.4f}n 0 {ngspice.MAX_STEP * 1e12:g}p",
              f"wrdata waves.txt {saved}", "rusage all", ".endc"]
    return "\n".join(lines)


def settled(folder, tag, levels, high_v, extras=False, run=SETTLED_RUN, window=SETTLED_WINDOW, start=None):
    """Frequency of a code over the last window of a run from its own operating point.

    Returns the frequency, its drift from the window before, the harmonics
    of both tank nodes and, with extras, the window's swing, supply, tail
    and stress figures and the start that it gives a later run. start is
    such a start from an earlier run.
    """
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    names = DIRECT_SAVED if extras else ["outp", "outn"]
    text = run_started(tag, lambda card, inner: direct_deck(levels, vdd, high_v, run, extras, card, inner, start),
                       Path(folder) / tag)
    seconds = ngspice.cpu_seconds(text)[0]
    waves = ngspice.read_wrdata(Path(folder) / tag / "waves.txt", names)
    first = run - window
    last = tank_frequency(waves["time"], waves["outp"], waves["outn"], first, run, cubic=True)
    before = tank_frequency(waves["time"], waves["outp"], waves["outn"], first - window, first, cubic=True)
    cycles = whole_cycles(last, first, run)
    result = {"hz": last, "before_hz": before, "drift_hz": last - before,
              "shape": {node: [harmonic(waves["time"], waves[node], last, first, cycles, order)
                               for order in range(HARMONICS + 1)] for node in ("outp", "outn")}}
    if extras:
        inside = (waves["time"] >= first) & (waves["time"] <= run)
        result.update(measure_window(waves, inside, first, run, vdd))
        result["stress"] = bank_stress(waves, inside, vdd)
        result["hz"] = last
        result["start"] = tank_start({node: harmonic(waves["time"], waves[node], last, first, cycles, 0).real
                                      for node in ("outp", "outn", *START_NODES[2:])})
    return result, seconds


def tank_start(means):
    """Start of a later direct run from one run's window means of the tank and tail nodes.

    Both tank nodes start at their common mode, so the operating point
    carries no differential voltage across the coil.
    """
    needed = ["outp", "outn", *START_NODES[2:]]
    if any(node not in means or not numpy.isfinite(means[node]) for node in needed):
        raise OscError(f"a tank start needs finite means of {', '.join(needed)}")
    common = 0.5 * (means["outp"] + means["outn"])
    return {"outp": common, "outn": common, **{node: float(means[node]) for node in START_NODES[2:]}}


def held(runs, limit, name):
    """The largest drift of some direct runs, which must stay under limit."""
    drift = max(abs(run["drift_hz"]) for run in runs)
    if not drift <= limit:
        raise OscError(f"{name} still drifts {drift / 1e6:.4f} MHz a window, over {limit / 1e6:.3f} MHz")
    return drift


def step_drift(low, high):
    """Change of the step between two direct runs from the window before to the last."""
    return (low["hz"] - high["hz"]) - (low["before_hz"] - high["before_hz"])


def drive_lines(shape, hz, scale):
    """Tank nodes held on their anchor's harmonics, the alternating part scaled."""
    lines = ["* tank drive"]
    for node, parts in shape.items():
        chain = [node] + [f"{node}_h{order}" for order in range(1, HARMONICS)] + ["0"]
        for order in range(1, HARMONICS + 1):
            amplitude = scale * abs(parts[order])
            phase = numpy.degrees(numpy.angle(parts[order])) + 90
            offset = parts[0].real if order == 1 else 0
            lines.append(f"vdrive{node}_{order} {chain[order - 1]} {chain[order]} "
                         f"sin({offset:.6g} {amplitude:.6g} {order * hz:.9g} 0 0 {phase:.6g})")
    return lines


def driven_deck(levels, vdd, high_v, shape, hz, scale, card=".ic", inner=".nodeset"):
    """Tank driven at the anchor's swing and frequency, with every group's MIM current saved."""
    lines = [".options method=trap noopiter klu", *blocks(vdd, tank=False), *fixed_lines(levels, vdd), "",
             *drive_lines(shape, hz, scale), well_start("xdco.", vdd, levels, high_v, card, inner), ""]
    saved = "v(outp) v(outn) " + " ".join(f"@c.{device}.c1[i]" for pairs in GROUP_MIMS.values()
                                             for device, _ in pairs)
    lines += [".control", "set num_threads=1", f"save {saved}",
              f"tran 1p {DRIVEN_RUN * 1e9:.4f}n 0 {DRIVEN_STEP * 1e12:g}p",
              f"wrdata waves.txt {saved}", "rusage all", ".endc"]
    return "\n".join(lines)


def driven(folder, tag, levels, high_v, shape, hz, scale=1.0):
    """Capacitance of every group in one driven run, and its CPU seconds."""
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    text = run_started(tag, lambda card, inner: driven_deck(levels, vdd, high_v, shape, hz, scale, card, inner), Path(folder) / tag)
    seconds = ngspice.cpu_seconds(text)[0]
    names = ["outp", "outn", *[f"i:{device}" for pairs in GROUP_MIMS.values() for device, _ in pairs]]
    waves = ngspice.read_wrdata(Path(folder) / tag / "waves.txt", names)
    start = DRIVEN_RUN - DRIVEN_WINDOW
    return group_capacitance(waves, hz, start, whole_cycles(hz, start, DRIVEN_RUN)), seconds


# ------------------------------------------------------------------------------
# Small-signal runs
# ------------------------------------------------------------------------------
PAIR = {"xpp": "msky130_fd_pr__pfet_01v8_lvt", "xpn": "msky130_fd_pr__pfet_01v8_lvt",
        "xnp": "msky130_fd_pr__nfet_01v8_lvt", "xnn": "msky130_fd_pr__nfet_01v8_lvt"}
AC_START = 2.4e9
AC_STOP = 4.0e9
AC_POINTS = 161


def ac_deck(cases, vdd, asleep):
    """Differential admittance sweep at each of some fixed code levels, in one run.

    Each later case alters the code lines that change, and each sweep takes
    its own operating point, from which the pair's gm and gds are printed.
    """
    lines = [".options noopiter klu", *blocks(vdd, asleep), *fixed_lines(cases[0], vdd),
             "", "iprobe outn outp dc 0 ac 1", well_nodesets("xdco.", vdd), ""]

    gm = " + ".join(f"@m.xdco.{device}.{model}[gm]" for device, model in PAIR.items())
    gds = " + ".join(f"@m.xdco.{device}.{model}[gds]" for device, model in PAIR.items())
    bank = [f"@c.xdco.xs{group}p.c1[capacitance]*(1-v(xdco.m{group}p)/v(outp))" for group in FINE_LINES]
    lines += [".control", "set num_threads=1"]
    for index, levels in enumerate(cases):
        if index:
            lines += [f"alter @v{line}[dc] = {(1 - levels[line]) * vdd:g}"
                      for line in COARSE_LINES + FINE_LINES + GAIN_LINES if levels[line] != cases[index - 1][line]]
        lines += [f"ac lin {AC_POINTS} {AC_START:g} {AC_STOP:g}",
                  f"let gm_sum_{index} = {gm}",
                  f"let gds_sum_{index} = {gds}",
                  f"print gm_sum_{index} gds_sum_{index}",
                  "let y = 1 / (v(outp) - v(outn))",
                  "let fixed = 0",
                  *[f"let fixed = fixed + real({term})" for term in bank],
                  f"wrdata ac_{index}.txt real(y) imag(y) fixed"]
    lines += ["rusage all", ".endc"]
    return "\n".join(lines)


def small_signals(cases, folder, tag, asleep=False):
    """gm and gds sums of the pair, the admittance sweep and the fine bank's fixed capacitance of each case.

    cases lists code levels, all run in one deck. With asleep the tail is
    off, so the sweeps show the tank's own loss.
    """
    if not cases:
        raise OscError(f"{tag}: no code levels to sweep")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    folder = Path(folder) / tag
    text = ngspice.run(tag, ac_deck(cases, vdd, asleep), folder=folder, minutes=10)
    seconds, _ = ngspice.cpu_seconds(text)
    found = ngspice.measures(text)
    results = []
    for index in range(len(cases)):
        gm_sum, gds_sum = found.get(f"gm_sum_{index}"), found.get(f"gds_sum_{index}")
        if not asleep and (gm_sum is None or gds_sum is None):
            raise OscError(f"{tag}: the operating point of case {index} printed no gm or gds of the pair")
        data = ngspice.read_wrdata(folder / f"ac_{index}.txt", ["real", "imag", "fixed"])
        results.append({"gm_sum": gm_sum, "gds_sum": gds_sum, "hz": data["time"],
                        "admittance": data["real"] + 1j * data["imag"], "fixed_f": data["fixed"]})
    return results, seconds


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
CHECKS = [(63, 64)]


def mismatch_sample():
    """True in a mismatch sample, whose rows judge the code table alone."""
    return bool(os.environ.get("SIGNOFF_SEED", "").strip())


def guess_band(top_hz, bottom_hz):
    """Band whose mid fine code is nearest the target, from small-signal resonances at coarse 0 and 31.

    The fine span is taken as SPAN_GUESS coarse steps.
    """
    if not (numpy.isfinite(top_hz) and numpy.isfinite(bottom_hz) and top_hz > bottom_hz > 0):
        raise OscError(f"coarse 31 ({bottom_hz:g} Hz) must resonate below coarse 0 ({top_hz:g} Hz)")
    step = (bottom_hz ** -2.0 - top_hz ** -2.0) / (COARSE_CODES - 1)
    inverse = top_hz ** -2.0 + step * (numpy.arange(COARSE_CODES)[:, None] +
                                       SPAN_GUESS * numpy.arange(FINE_CODES)[None, :] / (FINE_CODES - 1))
    return band_nearest(inverse ** -0.5)


def cal_inputs(low_table, high_table, band):
    """The six fine_cal frequencies of a band from the tables at FG_LOW and FG_HIGH, and last."""
    last = band == COARSE_CODES - 1
    neighbour = band - 1 if last else band + 1
    above = high_table[band - 1, 0] if 0 < band < COARSE_CODES - 1 else None
    return (low_table[band, 0], low_table[band, -1], high_table[band, 0], high_table[band, -1],
            high_table[neighbour, 0]), last, above


def bank_runs(folder, cpu, ends=True):
    """Band, group steps at FG_LOW and FG_HIGH and the tank's anchors at the current corner.

    With ends the table is anchored by settled direct runs at coarse 0 and
    at the searched band, both at fine 0. Without, as in a mismatch sample,
    the tank constant comes from the small-signal resonances at coarse 0 and
    31 over the driven coarse steps, and a shorter run on the band guessed
    from those resonances fixes the offset.
    """
    def keep(result, tag):
        cpu[tag] = result[1]
        return result[0]

    high_v = keep(high_levels(folder), "osc_fhi")
    resonances = {}
    ends_codes = (0, COARSE_CODES - 1)
    for asleep in (False,) if ends else (False, True):
        tag = "osc_resonance" + ("_asleep" if asleep else "")
        sweeps = keep(small_signals([code_levels(coarse, 0, FG_HIGH) for coarse in ends_codes], folder, tag, asleep),
                      tag)
        for coarse, sweep in zip(ends_codes, sweeps):
            resonances[coarse, asleep] = resonance(sweep["hz"], sweep["admittance"])[0]
    inverse_ac = resonances[COARSE_CODES - 1, False] ** -2.0 - resonances[0, False] ** -2.0

    # The resonances with the tail on give the coarse step in 1/f^2 but run
    # 0.5% to 1% above the oscillating tank, so the settled top run sets the
    # offset where there is one. Those with the tail off give the tank
    # constant within about 2% where there is no direct anchor.
    top = None
    if ends:
        top = keep(settled(folder, "osc_top", code_levels(0, 0, FG_HIGH), None, extras=True), "osc_top")
        band = guess_band(top["hz"], (top["hz"] ** -2.0 + inverse_ac) ** -0.5)
    else:
        band = guess_band(resonances[0, False], resonances[COARSE_CODES - 1, False])

    run = ANCHOR_RUN if ends else SHORT_RUN
    anchor = keep(settled(folder, "osc_anchor", code_levels(band, 0, FG_HIGH), None, True, run,
                          start=top["start"] if ends else None), "osc_anchor")
    shape, hz = anchor["shape"], anchor["hz"]
    off = keep(driven(folder, "osc_off", code_levels(0, 0, FG_HIGH), None, shape, hz), "osc_off")
    on = {fg: keep(driven(folder, f"osc_on_{fg}", code_levels(COARSE_CODES - 1, FINE_CODES - 1, fg), high_v[fg],
                          shape, hz), f"osc_on_{fg}")
          for fg in (FG_LOW, FG_HIGH)}
    coarse_f = group_steps(on[FG_HIGH], off, COARSE_LINES)
    fine_f = {fg: group_steps(on[fg], off, FINE_LINES) for fg in on}

    constant_ac = None
    if ends:
        held([top, anchor], ANCHOR_DRIFT, "an anchor")
        anchors = [(0, 0, top["hz"]), (band, 0, hz)]
    else:
        inverse_asleep = resonances[COARSE_CODES - 1, True] ** -2.0 - resonances[0, True] ** -2.0
        constant_ac = inverse_asleep / code_capacitance(coarse_f, fine_f[FG_HIGH], COARSE_CODES - 1, 0)
        other = 0 if band >= COARSE_CODES // 2 else COARSE_CODES - 1
        moved = code_capacitance(coarse_f, fine_f[FG_HIGH], other, 0) - code_capacitance(coarse_f, fine_f[FG_HIGH],
                                                                                          band, 0)
        anchors = [(band, 0, hz), (other, 0, (hz ** -2.0 + constant_ac * moved) ** -0.5)]
    return {"band": band, "anchor": anchor, "top": top, "anchors": anchors, "high_v": high_v, "off": off,
            "on": on, "coarse_f": coarse_f, "fine_f": fine_f, "constant_ac": constant_ac}


def searched_band(coarse_f, fine_f, anchors):
    """Band of the tables at FG_LOW and FG_HIGH whose mid fine code lies nearest the target."""
    tables = [anchored_table(coarse_f, fine_f[fg], anchors)[0] for fg in (FG_LOW, FG_HIGH)]
    return band_nearest(0.5 * (tables[0] + tables[1]))


def pair_runs(folder, cpu, runs, band, pair=None):
    """Settled runs on band at fine 0 and at fine 127 at FG_LOW and FG_HIGH.

    Fine 0 leaves every well at flo whatever the fg (fg 4 and 12 read 2 Hz
    apart at ff), so the anchor serves as fine 0 where it lies on band. It
    reads 64 kHz below a fine-0 run of the pair's own start and length at
    ff, 0.7% of the span at FG_LOW. A pair already taken on band is
    returned as it is.
    """
    if pair is not None and pair["band"] == band:
        return pair
    anchor = runs["anchor"]

    def run(fine, fg):
        tag = f"osc_pair_{band}_{fine}" + (f"_{fg}" if fine else "")
        result, cpu[tag] = settled(folder, tag, code_levels(band, fine, fg), runs["high_v"][fg] if fine else None,
                                   run=CHECK_RUN, window=CHECK_WINDOW, start=anchor["start"])
        return result

    zero = anchor if band == runs["band"] else run(0, FG_HIGH)
    full = {fg: run(FINE_CODES - 1, fg) for fg in (FG_LOW, FG_HIGH)}
    held([zero, *full.values()], PAIR_DRIFT, "a fine-scale run")
    return {"band": band, "zero": zero, "full": full}


def bank_table(folder, cpu, ends=True):
    """Bank runs, the tables at FG_LOW, FG_HIGH and the chosen fg, the band and fine_cal's results.

    With ends each fg's driven fine weights are scaled to settled runs at
    fine 0 and 127 on the searched band, taken at FG_LOW and FG_HIGH where
    fine_cal takes its spans, and linear in fg between them. The band is
    searched again on the scaled tables, and the pair taken again once if
    it moves. A mismatch sample keeps the driven weights.
    """
    runs = bank_runs(folder, cpu, ends)
    coarse_f, anchors, anchor = runs["coarse_f"], runs["anchors"], runs["anchor"]
    driven_f = dict(runs["fine_f"])
    band = searched_band(coarse_f, driven_f, anchors)

    # fine scale
    scales, pair = {}, None
    if ends:
        constant = anchored_table(coarse_f, driven_f[FG_HIGH], anchors)[2]
        for _ in range(2):
            pair = pair_runs(folder, cpu, runs, band, pair)
            scales = {fg: fine_scale(pair["zero"]["hz"], pair["full"][fg]["hz"], driven_f[fg], constant)
                      for fg in (FG_LOW, FG_HIGH)}
            band = searched_band(coarse_f, {fg: scaled_steps(driven_f[fg], scales[fg]) for fg in scales}, anchors)
            if band == pair["band"]:
                break
        else:
            raise OscError(f"the searched band moves from {pair['band']} to {band} on its own pair's scale")

    def weights(fg):
        return scaled_steps(driven_f[fg], scale_at(scales, fg)) if scales else driven_f[fg]

    fine_f = {fg: weights(fg) for fg in driven_f}
    tables = {fg: anchored_table(coarse_f, fine_f[fg], anchors) for fg in fine_f}
    inputs, last, above = cal_inputs(tables[FG_LOW][0], tables[FG_HIGH][0], band)
    fg, step, span_low, span_high = fine_cal(*inputs, last, above)
    if fg not in fine_f:
        tag = f"osc_on_{fg}"
        on, cpu[tag] = driven(folder, tag, code_levels(COARSE_CODES - 1, FINE_CODES - 1, fg), runs["high_v"][fg],
                              anchor["shape"], anchor["hz"])
        runs["on"][fg] = on
        driven_f[fg] = group_steps(on, runs["off"], FINE_LINES)
        fine_f[fg] = weights(fg)
        tables[fg] = anchored_table(coarse_f, fine_f[fg], anchors)
    return {**runs, "fine_f": fine_f, "driven_f": driven_f, "tables": tables, "band": band,
            "anchor_band": runs["band"], "fg": fg, "step_hz": step, "span_low_hz": span_low,
            "span_high_hz": span_high, "pair": pair, "scales": {code: scale_at(scales, code) for code in fine_f}
            if scales else {}}


def dco_fit(folder=None):
    """Band, fg, bank weights in 1/f^2 and anchors for a fit of the behavioural DCO at the current corner.

    The frequency of coarse code c and fine code n at a fine-gain code is
    (offset + the weights of c's set bits + the weights of n's set lines)
    to the power -0.5, in Hz.
    """
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", "."))
    cpu = {}
    found = bank_table(folder, cpu)
    _, offset, constant = found["tables"][found["fg"]]
    fine = {fg: {line: constant * value for line, value in steps.items()} for fg, steps in found["fine_f"].items()}
    return {"band":    found["band"],
            "fg":      found["fg"],
            "offset":  offset,
            "coarse":  {line: constant * found["coarse_f"][line] for line in COARSE_LINES},
            "fine":    fine,
            "unit":    {fg: sum(weights.values()) / fine_units(FINE_CODES - 1) for fg, weights in fine.items()},
            "anchors": found["anchors"],
            "step_hz": found["step_hz"],
            "cpu":     cpu}


def bench(folder, table_only=False):
    """Code table, chosen fg and checks at the current corner.

    table_only, for a mismatch sample, stops at the code table and leaves
    out the direct end and check runs, the swing runs and the small-signal
    margins.
    """
    report = {"cpu": {}}
    cpu = report["cpu"]

    def keep(result, tag):
        cpu[tag] = result[1]
        return result[0]

    found = bank_table(folder, cpu, ends=not table_only)
    coarse_f, anchor, band, fg = found["coarse_f"], found["anchor"], found["band"], found["fg"]
    fine_f = found["fine_f"]
    table, offset, constant = found["tables"][fg]
    runs = found
    report.update(table=table, fg=fg, band=band, anchor_band=found["anchor_band"], span_low_hz=found["span_low_hz"],
                  span_high_hz=found["span_high_hz"], step_hz=found["step_hz"], constant=constant,
                  constant_ac=found["constant_ac"], fine_f=found["driven_f"][fg], coarse_f=coarse_f,
                  scales=found["scales"], pair=found["pair"],
                  driven_table=anchored_table(coarse_f, found["driven_f"][fg], found["anchors"])[0])
    if table_only:
        return report

    # settled direct runs: the bottom of the banks and the group-edge checks
    high_v = runs["high_v"][fg]
    bottom = keep(settled(folder, "osc_bottom", code_levels(COARSE_CODES - 1, FINE_CODES - 1, fg), high_v,
                          True, BOTTOM_RUN, start=anchor["start"]), "osc_bottom")
    direct = {}
    for code in sorted({code for pair in CHECKS for code in pair}):
        tag = f"osc_check_{code}"
        direct[code] = keep(settled(folder, tag, code_levels(band, code, fg), high_v, extras=code == 64,
                                    run=CHECK_RUN, window=CHECK_WINDOW, start=anchor["start"]), tag)
    drifts = {pair: step_drift(direct[pair[0]], direct[pair[1]]) for pair in CHECKS}
    held([{"drift_hz": value} for value in drifts.values()], STEP_DRIFT, "a group-edge step")

    # the fine bank at 1.1 times the swing, at fine 0 and 127
    stretched = {}
    for name, levels in (("off", code_levels(0, 0, fg)), ("on", code_levels(COARSE_CODES - 1, FINE_CODES - 1, fg))):
        tag = f"osc_swing_{name}"
        stretched[name] = keep(driven(folder, tag, levels, high_v, anchor["shape"], anchor["hz"], STRETCH), tag)
    coarse_added = code_capacitance(coarse_f, fine_f[fg], band, 0)
    shifts = {0: swing_shift({line: runs["off"][line] for line in FINE_LINES}, stretched["off"], offset, constant,
                             coarse_added, 0, coarse_f, fine_f[fg]),
              FINE_CODES - 1: swing_shift({line: runs["on"][fg][line] for line in FINE_LINES}, stretched["on"],
                                          offset, constant, coarse_added, FINE_CODES - 1, coarse_f, fine_f[fg])}

    # Small-signal start-up on the lowest band: the pair's gm and gds from
    # its operating point, the tank's loss from a sweep with the tail off.
    # The tank's Q and the fine bank's fixed capacitance on the searched band
    # at fine 0, tail off.
    lowest = keep(small_signals([code_levels(COARSE_CODES - 1, 127, fg)], folder, "osc_startup"), "osc_startup")[0]
    tank_low, middle = keep(small_signals([code_levels(COARSE_CODES - 1, 127, fg), code_levels(band, 0, fg)], folder,
                                          "osc_tank", True), "osc_tank")
    f_low, loss_low, _ = resonance(tank_low["hz"], tank_low["admittance"])
    startup = startup_margin(loss_low, lowest["gm_sum"], lowest["gds_sum"])

    # the tail-on sweep's own reading, information only
    real_on = float(numpy.interp(f_low, lowest["hz"], lowest["admittance"].real))
    startup_sweep = {"tank_loss": loss_low, "gm_sum": lowest["gm_sum"], "gds_sum": lowest["gds_sum"],
                     "real_on": real_on, "margin": sweep_margin(real_on, lowest["gm_sum"])}
    f_tank, loss, differential_f = resonance(middle["hz"], middle["admittance"])
    fixed_f = float(numpy.interp(f_tank, middle["hz"], middle["fixed_f"]))

    # a side carries twice the differential capacitance
    side_f = 2 * differential_f

    report["preset"] = (band, int(numpy.argmin(numpy.abs(table[band] - BAND_TARGET))), fg)
    report["preset_hz"] = float(table[band][report["preset"][1]])

    top = runs["top"]
    report.update(
        top_hz=top["hz"], bottom_hz=bottom["hz"], anchor_hz=anchor["hz"],
        bottom_table_hz=float(table[-1, -1]),
        table_error_hz=table_error(table[band], {code: run["hz"] for code, run in direct.items()}, CHECKS),
        table_error_pct=table_error_pct(table[band], {code: run["hz"] for code, run in direct.items()}, CHECKS),
        direct_steps={pair: direct[pair[0]]["hz"] - direct[pair[1]]["hz"] for pair in CHECKS},
        drift_hz={"anchor": max(abs(anchor["drift_hz"]), abs(top["drift_hz"])), "bottom": abs(bottom["drift_hz"]),
                  "step": max(abs(value) for value in drifts.values())},
        swing_shift_hz=shifts,
        tail_v=min(top["tail_v"], bottom["tail_v"]),
        startup=startup, startup_sweep=startup_sweep,
        tank_q=float(2 * numpy.pi * f_tank * differential_f / loss), tank_hz=f_tank,
        fixed_f=fixed_f, fixed_share=fixed_f / side_f,
        power_w=direct[64]["supply_a"] * float(os.environ.get("SIGNOFF_VDD", "1.8")),
        stress={kind: max(run["stress"][kind] for run in (anchor, top, bottom, direct[64]))
                for kind in STRESS_CLASSES},
        common_v=direct[64]["common_v"], swing_v=direct[64]["swing_v"])
    return report


def band_ends(folder):
    """Top and bottom of the banks from settled direct runs, without the code table.

    The top runs from the plain start as in the bench, and the bottom from
    the top's start, at CAL_FG since no calibration chooses fg. Both run
    ENDS_RUN and must hold within ANCHOR_DRIFT from one window to the next.
    """
    cpu = {}
    high_v, cpu["osc_fhi"] = high_levels(folder)
    top, cpu["osc_top"] = settled(folder, "osc_top", code_levels(0, 0, FG_HIGH), None, True, ENDS_RUN)
    bottom, cpu["osc_bottom"] = settled(folder, "osc_bottom", code_levels(COARSE_CODES - 1, FINE_CODES - 1, CAL_FG),
                                        high_v[CAL_FG], True, ENDS_RUN, start=top["start"])
    drift = held([top, bottom], ANCHOR_DRIFT, "a range end")
    if not top["hz"] > bottom["hz"] > 0:
        raise OscError(f"the top ({top['hz']:g} Hz) must run above the bottom ({bottom['hz']:g} Hz)")
    return {"top_hz": top["hz"], "bottom_hz": bottom["hz"], "drift_hz": drift,
            "tail_v": min(top["tail_v"], bottom["tail_v"]), "cpu": cpu}


def ends_main(folder):
    try:
        ends = band_ends(folder)
    except (ngspice.SimulationError, measure.MeasureError, OscError) as error:
        print(f"osc bench failed: {error}", file=sys.stderr)
        return 1
    print(f"fmax_ghz = {ends['top_hz'] / 1e9:.6g}")
    print(f"fmin_ghz = {ends['bottom_hz'] / 1e9:.6g}")
    print(f"tail_margin_v = {ends['tail_v']:.6g}")
    print(f"cpu_s = {sum(ends['cpu'].values()):.6g}")
    print(f"* range ends: coarse 0 fine 0, and coarse {COARSE_CODES - 1} fine {FINE_CODES - 1} at fg {CAL_FG}, "
          f"drift {ends['drift_hz'] / 1e3:.1f} kHz over {SETTLED_WINDOW * 1e9:.0f} ns")
    print("* CPU by run (s): " + ", ".join(f"{tag} {seconds:.0f}" for tag, seconds in ends["cpu"].items()))
    return 0


def main(argv=()):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if list(argv) == ["--ends"]:
        return ends_main(folder)
    if argv:
        print(f"osc bench: unknown arguments {' '.join(argv)}", file=sys.stderr)
        return 2
    sample = mismatch_sample()
    try:
        report = bench(folder, table_only=sample)
    except (ngspice.SimulationError, measure.MeasureError, OscError) as error:
        print(f"osc bench failed: {error}", file=sys.stderr)
        return 1

    # A mismatch sample prints the table's fine figures only, from its
    # driven weights without the settled scale.
    if sample:
        figures = band_figures(report["table"])
        for name in ("fine_lsb_mhz", "fine_step_min_mhz", "fine_span_ratio"):
            print(f"{name} = {figures[name]:.6g}")
        print(f"fg_code = {report['fg']}")
        print(f"cpu_s = {sum(report['cpu'].values()):.6g}")
        print(f"* band {report['band']} (anchor on band {report['anchor_band']}), seed {os.environ['SIGNOFF_SEED']}")
        write_tail(report, folder)
        return 0

    # The range ends are measured directly by settled runs.
    figures = band_figures(report["table"])
    figures["fmin_ghz"] = report["bottom_hz"] / 1e9
    figures["fmax_ghz"] = report["top_hz"] / 1e9
    figures["fg_code"] = report["fg"]
    figures["table_error_mhz"] = report["table_error_hz"] / 1e6
    figures["table_error_pct"] = report["table_error_pct"]
    figures["tail_margin_v"] = report["tail_v"]
    figures["startup_margin"] = report["startup"]
    figures["tank_q"] = report["tank_q"]
    figures["fine_fixed_ff"] = report["fixed_f"] * 1e15
    figures["fine_fixed_pct"] = report["fixed_share"] * 100
    figures["power_mw"] = report["power_w"] * 1e3
    figures["bank_vmax_v"] = max(report["stress"].values())
    for kind in STRESS_CLASSES:
        figures[f"bank_vmax_{kind}_v"] = report["stress"][kind]
    figures["swing_shift_0_mhz"] = report["swing_shift_hz"][0] / 1e6
    figures["swing_shift_127_mhz"] = report["swing_shift_hz"][FINE_CODES - 1] / 1e6
    figures["cpu_s"] = sum(report["cpu"].values())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # information, not judged
    print(f"* band {report['band']}, coarse step {report['step_hz'] / 1e6:.3f} MHz, span "
          f"{report['span_low_hz'] / 1e6:.3f} MHz at fg {FG_LOW} and {report['span_high_hz'] / 1e6:.3f} MHz "
          f"at fg {FG_HIGH}")
    print(f"* anchors: coarse 0 at {report['top_hz'] / 1e9:.5f} GHz and band {report['anchor_band']} at "
          f"{report['anchor_hz'] / 1e9:.5f} GHz, fine 0; bottom {report['bottom_hz'] / 1e9:.5f} GHz direct and "
          f"{report['bottom_table_hz'] / 1e9:.5f} GHz from the table")
    print(f"* drift between the last two windows (kHz): anchors {report['drift_hz']['anchor'] / 1e3:.1f} and "
          f"bottom {report['drift_hz']['bottom'] / 1e3:.1f} over {SETTLED_WINDOW * 1e9:.0f} ns, group-edge steps "
          f"{report['drift_hz']['step'] / 1e3:.2f} over {CHECK_WINDOW * 1e9:.0f} ns")
    print(f"* tank constant {report['constant']:.5g} 1/(Hz^2 F) from the anchors")
    for line in scale_lines(report):
        print(line)
    print("* group steps per side (fF): coarse " +
          " ".join(f"{report['coarse_f'][line] * 1e15:.2f}" for line in COARSE_LINES) + ", fine fu30 "
          f"{report['fine_f']['fu30'] * 1e15:.4f} fu15 {report['fine_f']['fu15'] * 1e15:.4f} fl1 "
          f"{report['fine_f']['fl1'] * 1e15:.4f} fl0 {report['fine_f']['fl0'] * 1e15:.4f}")
    print("* direct group-edge steps (MHz): " +
          ", ".join(f"{low} to {high} {value / 1e6:.4f}" for (low, high), value in report["direct_steps"].items()))
    print(f"* tank common mode {report['common_v']:.3f} V, differential peak {report['swing_v']:.3f} V, "
          f"resonance {report['tank_hz'] / 1e9:.4f} GHz at fine 0")
    sweep = report["startup_sweep"]
    print(f"* start-up on the lowest band: tank loss {sweep['tank_loss'] * 1e3:.3f} mS with the tail off, pair gm "
          f"{sweep['gm_sum'] * 1e3:.2f} mS and gds {sweep['gds_sum'] * 1e3:.3f} mS in all; tail-on Re(Y) "
          f"{sweep['real_on'] * 1e3:.3f} mS at that resonance against "
          f"{(sweep['tank_loss'] + (sweep['gds_sum'] - sweep['gm_sum']) / 4) * 1e3:.3f} mS from (gds - gm)/4, "
          f"margin {sweep['margin']:.3f} from the sweep")
    print("* preset for 3.2 GHz: coarse {}, fine {}, fg {}".format(*report["preset"]) +
          f", {report['preset_hz'] / 1e9:.5f} GHz from the band's own weights")
    write_tail(report, folder)
    return 0


def scale_lines(report):
    """The fine scale's pair and scales, and the driven weights' figures at the chosen fg."""
    pair, scales, fg = report["pair"], report["scales"], report["fg"]
    spans = ", ".join(f"{(pair['zero']['hz'] - run['hz']) / 1e6:.3f} MHz at fg {code} (scale {scales[code]:.4f})"
                      for code, run in sorted(pair["full"].items()))
    driven = band_figures(report["driven_table"])
    return [f"* fine scale from settled runs on band {pair['band']}: spans {spans}, scale {scales[fg]:.4f} at fg {fg}",
            f"* driven weights alone at fg {fg}: overlap {driven['overlap_mhz']:.3f} MHz, fine_lsb "
            f"{driven['fine_lsb_mhz']:.4f} MHz, fine_step_min {driven['fine_step_min_mhz']:.4f} MHz, fine_span "
            f"{driven['fine_span_ratio']:.4f}"]


def write_tail(report, folder):
    """CPU of each run, and the code table for the datasheet's plot."""
    print("* CPU by run (s): " + ", ".join(f"{tag} {seconds:.0f}" for tag, seconds in report["cpu"].items()))
    numpy.savetxt(folder / "table.csv", report["table"], delimiter=",", fmt="%.1f")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

# ==============================================================================
# osc.py: oscillator bench, bank code table and fine-gain choice
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy

from ilmlock import measure, ngspice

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

# Transients run through segments of codes, each measured over its last
# WINDOW. The first code starts the tank within FIRST, a coarse bit turning
# on settles within COARSE, and a fine-gain change within LONG. A jump of
# the whole fine bank to fhi takes FILL, because fhi's follower sinks the
# wells' charge at its standing current. Every ramp segment switches one unary
# group and is measured over the same window, so what is left of each switch
# is alike in all of them and drops out of the steps. The direct checks wait
# CHECK_SETTLE and then count 64 cycles.
START = 0.5e-9
FIRST = 25e-9
SEGMENT = 10e-9
COARSE = 10e-9
LONG = 20e-9
FILL = 50e-9
WINDOW = 3.5e-9
CHECK_SETTLE = 20e-9
CHECK_WINDOW = 20e-9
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

# bank nodes whose voltages bound the stress on bank devices
STRESS_NODES = [f"xdco.s{side}{bit}" for bit in range(5) for side in "pn"] + \
               [f"xdco.c{bit}b" for bit in range(5)] + \
               [f"xdco.m{group}{side}" for group in FINE_LINES for side in "pn"]
SAVED_NODES = ["outp", "outn", *STRESS_NODES, *COARSE_LINES, "xdco.tmid", "xdco.ptop"]
SAVED = [*SAVED_NODES, "supply", "vdsat_tail", "vdsat_cascode"]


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


def well_nodesets(prefix, vdd):
    """Nodeset of every varactor well and its inner node at vdd, the level of fine code 0.

    A first Newton step far from the wells overflows the varactor model's cosh.
    """
    nodes = [f"{prefix}m{group}{side}" for group in FINE_LINES for side in "pn"]
    nodes += [f"{prefix}xv{group}{side}.p2" for group in FINE_LINES for side in "pn"]
    return ".nodeset " + " ".join(f"v({node})={vdd:g}" for node in nodes)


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


def fine_cal(top_low, bottom_low, top_high, bottom_high, next_high, last=False):
    """fg, coarse step and both spans from the five fine_cal frequencies in Hz.

    top and bottom are the searched band at fine 0 and 127, low and high the fg
    codes FG_LOW and FG_HIGH, next_high the neighbour band at fine 0 and
    FG_HIGH: band b+1, or b-1 for the last band (last=True).
    """
    step = (next_high - top_high) if last else (top_high - next_high)
    span_low, span_high = top_low - bottom_low, top_high - bottom_high
    return choose_fg(span_low, span_high, step), step, span_low, span_high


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


def ramp_codes():
    """Fine codes of the thermometer ramp: each unary group in turn, then fl1 and fl0."""
    return [4 * group for group in range(UNARY_GROUPS + 1)] + [FINE_CODES - 2, FINE_CODES - 1]


def ramp_weights(ramp_hz):
    """Frequency of each fine group alone on the ramp's base, from the ramp's frequencies.

    ramp_hz maps each code of ramp_codes() to its frequency. Unary group k is
    the step from code 4k to 4k + 4, fl1 the step from 124 to 126 and fl0 from
    126 to 127, each moved onto code 0 in 1/f^2.
    """
    codes = ramp_codes()
    if set(ramp_hz) != set(codes):
        raise OscError(f"the ramp needs codes {codes}")
    values = numpy.array([ramp_hz[code] for code in codes], dtype=float)
    if not numpy.all(numpy.isfinite(values)) or values.min() <= 0:
        raise OscError("every ramp frequency must be positive and finite")
    inverse = {code: ramp_hz[code] ** -2.0 for code in codes}
    base = inverse[0]
    steps = {f"fu{group}": inverse[4 * group + 4] - inverse[4 * group] for group in range(UNARY_GROUPS)}
    steps["fl1"] = inverse[126] - inverse[124]
    steps["fl0"] = inverse[127] - inverse[126]
    if min(steps.values()) <= -base:
        raise OscError("a fine group raises the frequency past the ramp's base")
    return {line: (base + steps[line]) ** -0.5 for line in FINE_LINES}


def move_weights(fine_hz, band_base_hz, table_base_hz):
    """Fine group frequencies taken on another band's base, moved onto the table's base."""
    if set(fine_hz) != set(FINE_LINES):
        raise OscError("need one frequency for every fine group")
    return {line: (table_base_hz ** -2.0 + fine_hz[line] ** -2.0 - band_base_hz ** -2.0) ** -0.5
            for line in FINE_LINES}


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


# ------------------------------------------------------------------------------
# Frequency and margins of one run
# ------------------------------------------------------------------------------
def tank_frequency(time_s, outp, outn, start, stop):
    """Frequency from a straight-line fit of the differential rising zero crossings."""
    swing = numpy.asarray(outp) - numpy.asarray(outn)
    inside = (numpy.asarray(time_s) >= start) & (numpy.asarray(time_s) <= stop)
    if not numpy.any(inside) or numpy.max(numpy.abs(swing[inside])) < MIN_SWING:
        raise OscError(f"the tank does not oscillate between {start} and {stop} s")
    edges = measure.crossings(time_s, swing, 0.0)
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


def startup_margin(admittance_re, gm_sum, gds_sum):
    """Small-signal start-up margin: the pair's conductance over the tank's loss.

    admittance_re is the real part of the differential admittance of the whole
    oscillator at its resonance, gm_sum and gds_sum the sums over the four pair
    devices. Each device adds gds/2 - gm/2 to the differential admittance.
    """
    for name, value in (("gm", gm_sum), ("gds", gds_sum)):
        if not numpy.isfinite(value) or value <= 0:
            raise OscError(f"the pair's {name} sum must be positive, not {value}")
    loss = admittance_re + gm_sum / 2
    if not numpy.isfinite(loss) or loss <= 0:
        raise OscError(f"the tank loss comes out at {loss} S")
    return float((gm_sum / 2) / loss)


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


def blocks(vdd, asleep=False):
    """Bias, DCO, coil and clock buffer with their loads, supply through vsupply; asleep turns the tail off."""
    tie = "sleep sleep_low" if asleep else "sleep_high sleep"
    return [f'.include "{SC_HD}"', "vsupply vdd 0 {vdd}", "vlines vlogic 0 {vdd}", "",
            "* blocks",
            "xbias vdd 0 vbp vbpc vbn flo fhi fg3 fg2 fg1 fg0 bias",
            "xdco vdd 0 outp outn vbp vbpc flo fhi sleep " + " ".join(COARSE_LINES + FINE_LINES) + " dco",
            "xcoil outp outn 0 coil",
            "xckbuf vdd 0 outp outn ck ckb ckbuf",
            f"cdivp ck 0 {CLOCK_LOAD}",
            f"cdivn ckb 0 {CLOCK_LOAD}",
            f"xsleep 0 0 vlogic vlogic {tie} sky130_fd_sc_hd__conb_1", ""]


def deck(segments, vdd):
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
    lines += ["", f"ikick outn outp pwl(0 0 20p {KICK} 70p {KICK} 90p 0)", well_nodesets("xdco.", vdd), ""]

    saved = " ".join(f"v({node})" for node in SAVED_NODES)
    vdsat = " ".join(f"@m.{device}.{PFET}[vdsat]" for device, _, _ in TAIL.values())
    lines += [".control", "set num_threads=1", f"save {saved} i(vsupply) {vdsat}",
              f"tran 1p {ends[-1] * 1e9:.4f}n 0 {ngspice.MAX_STEP * 1e12:g}p",
              f"wrdata waves.txt {saved} i(vsupply) {vdsat}",
              "rusage all", ".endc"]
    return "\n".join(lines)


def simulate(segments, folder, tag, windows=None):
    """Frequency, swing, supply current, tail and bank stress at the end of each segment, and CPU seconds.

    windows maps a segment's name to the length of its window, WINDOW where
    not given.
    """
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    folder = Path(folder) / tag

    # Start every run from coarse and fine code 0 at FG_HIGH, whose operating
    # point the varactor model reaches; from some other codes its cosh
    # overflows.
    start_levels = code_levels(0, 0, FG_HIGH)
    text = ngspice.run(tag, deck([("start", start_levels, START), *segments], vdd), folder=folder, minutes=60)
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
            "stress": bank_stress(waves, window, vdd),
            "common_v": float(numpy.mean(outp + outn) / 2),
            "swing_v": float(numpy.max(outp - outn)),
            "supply_a": float(-numpy.mean(waves["supply"][window])),
            "tail_v": tail_margin(vdd, numpy.mean(waves["xdco.tmid"][window]), numpy.mean(waves["xdco.ptop"][window]),
                                  numpy.mean(waves["vdsat_tail"][window]), numpy.mean(waves["vdsat_cascode"][window]))}


def bank_stress(waves, window, vdd):
    """Largest voltage across any terminal pair of a bank transistor or varactor."""
    worst = 0.0
    for bit in range(5):
        gate, gate_bar = waves[f"c{bit}"][window], waves[f"xdco.c{bit}b"][window]
        for side, tank in (("p", "outp"), ("n", "outn")):
            node = waves[f"xdco.s{side}{bit}"][window]
            other = waves[f"xdco.s{'n' if side == 'p' else 'p'}{bit}"][window]
            tank_v = waves[tank][window]
            pairs = [node - other, node - gate, node,                   # series switch and shunt
                     tank_v - node, gate_bar - node, gate_bar - tank_v]  # tie to the tank
            worst = max(worst, *(float(numpy.max(numpy.abs(pair))) for pair in pairs))

    # varactor gate on vdd to its well
    for group in FINE_LINES:
        for side in "pn":
            worst = max(worst, float(numpy.max(numpy.abs(vdd - waves[f"xdco.m{group}{side}"][window]))))
    return worst


def dco_frequency(coarse, fine, fg, folder=None):
    """DCO frequency in Hz at one code and the current corner (one short run)."""
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", "."))
    results, _ = simulate([("single", code_levels(coarse, fine, fg), FIRST)], folder, "osc_single")
    return results["single"]["hz"]


# ------------------------------------------------------------------------------
# Small-signal runs
# ------------------------------------------------------------------------------
PAIR = {"xpp": "msky130_fd_pr__pfet_01v8_lvt", "xpn": "msky130_fd_pr__pfet_01v8_lvt",
        "xnp": "msky130_fd_pr__nfet_01v8_lvt", "xnn": "msky130_fd_pr__nfet_01v8_lvt"}
AC_START = 2.4e9
AC_STOP = 4.0e9
AC_POINTS = 161


def ac_deck(levels, vdd, asleep):
    """Operating point and differential admittance sweep at fixed code levels."""
    lines = [".options noopiter klu", *blocks(vdd, asleep), "* code lines through kit inverters"]
    for line in COARSE_LINES + FINE_LINES + GAIN_LINES:
        lines += [f"v{line} in_{line} 0 {(1 - levels[line]) * vdd:g}",
                  f"x{line} in_{line} 0 0 vlogic vlogic {line} sky130_fd_sc_hd__inv_1",
                  f"cw_{line} {line} 0 {LINE_WIRE}"]
    lines += ["", "iprobe outn outp dc 0 ac 1", well_nodesets("xdco.", vdd), ""]

    gm = " ".join(f"@m.xdco.{device}.{model}[gm]" for device, model in PAIR.items())
    gds = " ".join(f"@m.xdco.{device}.{model}[gds]" for device, model in PAIR.items())
    bank = []
    for group in FINE_LINES:
        bank.append(f"@c.xdco.xs{group}p.c1[capacitance]*(1-v(xdco.m{group}p)/v(outp))")
    lines += [".control", "set num_threads=1", "op",
              f"let gm_sum = {' + '.join(gm.split())}",
              f"let gds_sum = {' + '.join(gds.split())}",
              "print gm_sum gds_sum",
              f"ac lin {AC_POINTS} {AC_START:g} {AC_STOP:g}",
              "let y = 1 / (v(outp) - v(outn))",
              "let fixed = 0",
              *[f"let fixed = fixed + real({term})" for term in bank],
              "wrdata ac.txt real(y) imag(y) fixed",
              "rusage all", ".endc"]
    return "\n".join(lines)


def small_signal(levels, folder, tag, asleep=False):
    """gm and gds sums of the pair, the admittance sweep and the fine bank's fixed capacitance.

    With asleep the tail is off, so the sweep shows the tank's own loss.
    """
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    folder = Path(folder) / tag
    text = ngspice.run(tag, ac_deck(levels, vdd, asleep), folder=folder, minutes=10)
    seconds, _ = ngspice.cpu_seconds(text)
    found = ngspice.measures(text)
    if not asleep and ("gm_sum" not in found or "gds_sum" not in found):
        raise OscError(f"{tag}: the operating point printed no gm or gds of the pair")
    data = ngspice.read_wrdata(folder / "ac.txt", ["real", "imag", "fixed"])
    return {"gm_sum": found.get("gm_sum"), "gds_sum": found.get("gds_sum"), "hz": data["time"],
            "admittance": data["real"] + 1j * data["imag"], "fixed_f": data["fixed"]}, seconds


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
CHECKS = [(63, 64)]


def mismatch_sample():
    """True in a mismatch sample, whose rows judge the code table alone."""
    return bool(os.environ.get("SIGNOFF_SEED", "").strip())


def bench(folder, table_only=False):
    """Code table, chosen fg and checks at the current corner.

    table_only stops after the thermometer ramp, since a mismatch sample needs
    only the table, and leaves out the direct checks, the bottom of the banks
    and the small-signal runs."""
    report = {"cpu": {}}

    def run(segments, tag, windows=None):
        results, seconds = simulate(segments, folder, tag, windows)
        report["cpu"][tag] = seconds
        return results

    # Coarse bits turn on one at a time from code 0 (codes 1, 3, 7, 15, 31),
    # since a bit that turns off settles slowly through its weak tie. Fine
    # code 0 holds every well at flo, so these do not depend on fg.
    segments = [("base", code_levels(0, 0, FG_HIGH), FIRST)]
    segments += [(f"ramp_{bit}", code_levels((2 << bit) - 1, 0, FG_HIGH), COARSE) for bit in range(5)]
    coarse = run(segments, "osc_coarse")
    base_hz = coarse["base"]["hz"]
    ramp = [base_hz] + [coarse[f"ramp_{bit}"]["hz"] for bit in range(5)]
    weights = [ramp[bit + 1] ** -2.0 - ramp[bit] ** -2.0 for bit in range(5)]
    coarse_hz = [(base_hz ** -2.0 + weights[4 - index]) ** -0.5 for index in range(5)]

    # band whose mid fine code is nearest 3.2 GHz, taking a span of SPAN_GUESS
    # coarse steps
    span_weight = SPAN_GUESS * (coarse_hz[4] ** -2.0 - base_hz ** -2.0)
    even = {line: (base_hz ** -2.0 + span_weight * FINE_GROUPS[line] / 127) ** -0.5 for line in FINE_LINES}
    band = band_nearest(build_table(base_hz, coarse_hz, even))
    last = band == COARSE_CODES - 1
    neighbour = band - 1 if last else band + 1

    # fine_cal, the neighbour first so that no bit turns off inside the band's
    # own segments
    segments = [("next_high", code_levels(neighbour, 0, FG_HIGH), FIRST),
                ("top_high", code_levels(band, 0, FG_HIGH), LONG),
                ("bottom_high", code_levels(band, 127, FG_HIGH), FILL),
                ("bottom_low", code_levels(band, 127, FG_LOW), LONG),
                ("top_low", code_levels(band, 0, FG_LOW), LONG)]
    cal = run(segments, "osc_cal")
    fg, step, span_low, span_high = fine_cal(cal["top_low"]["hz"], cal["bottom_low"]["hz"], cal["top_high"]["hz"],
                                             cal["bottom_high"]["hz"], cal["next_high"]["hz"], last)

    # thermometer ramp at the chosen gain, the direct group-edge checks, then
    # the bottom of the banks
    codes = ramp_codes()
    segments = [(f"ramp_{codes[0]}", code_levels(band, codes[0], fg), FIRST)]
    segments += [(f"ramp_{code}", code_levels(band, code, fg), SEGMENT) for code in codes[1:-2]]
    segments += [(f"ramp_{code}", code_levels(band, code, fg), LONG) for code in codes[-2:]]
    direct_codes = [] if table_only else [code for pair in CHECKS for code in pair]
    segments += [(f"check_{code}", code_levels(band, code, fg), CHECK_SETTLE + CHECK_WINDOW) for code in direct_codes]
    if not table_only:
        segments += [("bottom", code_levels(COARSE_CODES - 1, 127, fg), FILL)]
    fine = run(segments, "osc_fine", {f"check_{code}": CHECK_WINDOW for code in direct_codes})

    ramp_hz = {code: fine[f"ramp_{code}"]["hz"] for code in codes}
    band_fine_hz = ramp_weights(ramp_hz)
    fine_hz = move_weights(band_fine_hz, ramp_hz[0], base_hz)
    table = build_table(base_hz, coarse_hz, fine_hz)
    report.update(table=table, fg=fg, band=band, span_low_hz=span_low, span_high_hz=span_high, step_hz=step)
    if table_only:
        return report
    direct = {code: fine[f"check_{code}"]["hz"] for code in direct_codes}

    # Small-signal start-up on the lowest band: the pair's gm and gds from
    # its operating point, the tank's loss from a sweep with the tail off.
    # The tank's Q and the fine bank's fixed capacitance on the searched band
    # at fine 0, tail off.
    def small(levels, tag, asleep):
        result, seconds = small_signal(levels, folder, tag, asleep)
        report["cpu"][tag] = seconds
        return result

    lowest = small(code_levels(COARSE_CODES - 1, 127, fg), "osc_startup", False)
    _, loss_low, _ = resonance(*[small(code_levels(COARSE_CODES - 1, 127, fg), "osc_tank_low", True)[key]
                                 for key in ("hz", "admittance")])
    startup = startup_margin(loss_low - lowest["gm_sum"] / 2 + lowest["gds_sum"] / 2, lowest["gm_sum"],
                             lowest["gds_sum"])
    middle = small(code_levels(band, 0, fg), "osc_tank", True)
    f_tank, loss, differential_f = resonance(middle["hz"], middle["admittance"])
    fixed_f = float(numpy.interp(f_tank, middle["hz"], middle["fixed_f"]))

    # a side carries twice the differential capacitance
    side_f = 2 * differential_f

    # preset on the measured band, from its own base and weights
    row = build_table(ramp_hz[0], [ramp_hz[0]] * 5, band_fine_hz)[0]
    report["preset"] = (band, int(numpy.argmin(numpy.abs(row - BAND_TARGET))), fg)
    report["preset_hz"] = float(row[report["preset"][1]])

    stages = (coarse, cal, fine)
    report.update(
        top_hz=base_hz, bottom_hz=fine["bottom"]["hz"],
        table_error_hz=table_error(table[band], direct, CHECKS),
        direct_steps={pair: direct[pair[0]] - direct[pair[1]] for pair in CHECKS},
        tail_v=min(coarse["base"]["tail_v"], fine["bottom"]["tail_v"]),
        startup=startup, tank_q=float(2 * numpy.pi * f_tank * differential_f / loss), tank_hz=f_tank,
        fixed_f=fixed_f, fixed_share=fixed_f / side_f,
        power_w=fine["ramp_64"]["supply_a"] * float(os.environ.get("SIGNOFF_VDD", "1.8")),
        stress=max(result["stress"] for stage in stages for result in stage.values()),
        common_v=fine["ramp_64"]["common_v"], swing_v=fine["ramp_64"]["swing_v"])
    return report


def main():
    from ilmlock.banks import band_figures

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    sample = mismatch_sample()
    try:
        report = bench(folder, table_only=sample)
    except (ngspice.SimulationError, measure.MeasureError, OscError) as error:
        print(f"osc bench failed: {error}", file=sys.stderr)
        return 1

    # A mismatch sample prints the table's fine figures only.
    if sample:
        figures = band_figures(report["table"])
        for name in ("fine_lsb_mhz", "fine_step_min_mhz", "fine_span_ratio"):
            print(f"{name} = {figures[name]:.6g}")
        print(f"fg_code = {report['fg']}")
        print(f"cpu_s = {sum(report['cpu'].values()):.6g}")
        print(f"* band {report['band']}, seed {os.environ['SIGNOFF_SEED']}")
        write_tail(report, folder)
        return 0

    # The range ends are measured directly, since coarse bits add only to
    # within the table's own error.
    figures = band_figures(report["table"])
    figures["fmin_ghz"] = report["bottom_hz"] / 1e9
    figures["fmax_ghz"] = report["top_hz"] / 1e9
    figures["fg_code"] = report["fg"]
    figures["table_error_mhz"] = report["table_error_hz"] / 1e6
    figures["tail_margin_v"] = report["tail_v"]
    figures["startup_margin"] = report["startup"]
    figures["tank_q"] = report["tank_q"]
    figures["fine_fixed_ff"] = report["fixed_f"] * 1e15
    figures["fine_fixed_pct"] = report["fixed_share"] * 100
    figures["power_mw"] = report["power_w"] * 1e3
    figures["bank_vmax_v"] = report["stress"]
    figures["cpu_s"] = sum(report["cpu"].values())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # information, not judged
    print(f"* band {report['band']}, coarse step {report['step_hz'] / 1e6:.3f} MHz, span "
          f"{report['span_low_hz'] / 1e6:.3f} MHz at fg {FG_LOW} and {report['span_high_hz'] / 1e6:.3f} MHz "
          f"at fg {FG_HIGH}")
    print("* direct group-edge steps (MHz): " +
          ", ".join(f"{low} to {high} {value / 1e6:.4f}" for (low, high), value in report["direct_steps"].items()))
    print(f"* tank common mode {report['common_v']:.3f} V, differential peak {report['swing_v']:.3f} V, "
          f"resonance {report['tank_hz'] / 1e9:.4f} GHz at fine 0")
    print("* preset for 3.2 GHz: coarse {}, fine {}, fg {}".format(*report["preset"]) +
          f", {report['preset_hz'] / 1e9:.5f} GHz from the band's own weights")
    write_tail(report, folder)
    return 0


def write_tail(report, folder):
    """CPU of each run, and the code table for the datasheet's plot."""
    print("* CPU by run (s): " + ", ".join(f"{tag} {seconds:.0f}" for tag, seconds in report["cpu"].items()))
    numpy.savetxt(folder / "table.csv", report["table"], delimiter=",", fmt="%.1f")


if __name__ == "__main__":
    sys.exit(main())

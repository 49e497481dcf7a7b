# ==============================================================================
# noise.py: DCO phase-noise and random-jitter budget (estimate)
# ==============================================================================

import os
import re
import sys
from pathlib import Path

import numpy

from ilmlock import measure, ngspice, osc

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
BAND_GUESS             = 16               # coarse code of 3.2 GHz in the bank plan
BAND_PROBE             = 8                # second code of the band run, for the local coarse step
FINE_CODE              = 64               # mid-range fine code
TARGET_HZ              = 3.2e9
OFFSET_HZ              = 1e6

# band run
BAND_FIRST             = 12e-9
BAND_SECOND            = 8e-9
BAND_WINDOW            = 3e-9

# kick run
SETTLE                 = 8e-9             # start-up, whose remaining drift is fitted with the kicks
STEADY_CYCLES          = 7                # unkicked cycles before the first kick
SPACING_CYCLES         = 5.37             # kicks land at spread phases
KICKS                  = 20
KICK_CHARGE            = 10e-15           # C into outp and out of outn, about 7 mrad
KICK_RAMP              = 10e-12
HARMONICS              = 3
EVEN_HARMONICS         = 1                # the response that ignores the kick's sign
SIGN_SEED              = 1

# Common-mode current step after the kicks. Flicker at the offsets of interest
# is slow against the kicks, and a common-mode kick's response settles over
# tens of cycles, so the common sensitivity is its dc term alone, taken from
# the frequency shift under a held current. The harmonics that common kicks
# gave in the clean-clone run with the resized tail moved its estimate by
# under 0.05 dB at every corner. The period before the step is read once the
# last kick has settled, because a kick's unsettled part would tilt it.
STEP_CURRENT           = 20e-6            # A into each tank node
STEP_GAP_CYCLES        = 16               # after the last kick
QUIET_CYCLES           = 8                # after the last kick, before the step's first window
STEP_SETTLE            = 4e-9
STEP_WINDOW            = 3e-9

# fhi step after the common-mode step. A current drawn from fhi moves it by
# about 20 mV through the follower's output resistance. fhi settles through
# the follower and its decoupling, and the wells follow it through their
# resistors, so the tank's change is within 0.3% of its final value 12 ns
# after the step at tt. The common step's last window is the window before it.
FHI_CURRENT            = 200e-6           # A drawn from fhi
FHI_SETTLE             = 12e-9
FHI_WINDOW             = 3e-9
FHI_LEAST_V            = 0.5e-3           # least change of fhi that gives a gain
RECORD_MARGIN          = 0.1e-9           # the record runs past its last window

# Kick fit. A kick's shift keeps moving for about ten cycles, as its
# amplitude change settles, and the next kick comes sooner. All crossings are
# therefore fitted at once, each kick's response as a settled shift plus two
# decaying parts whose sizes follow the kick's phase, with the two decay
# rates per cycle taken from a search of the grids below.
DRIFT_TIMES            = (2e-9, 4e-9, 8e-9, 16e-9)   # start-up drift as decays from SETTLE
FAST_RATES             = numpy.arange(0.10, 0.91, 0.05)
SLOW_RATES             = numpy.arange(0.30, 0.91, 0.03)
RATE_GAP               = 0.04             # least gap between the two rates of a pair
DECAY_HARMONICS        = 2
GUARD_CYCLES           = 0.1              # crossings this close to a kick are left out
FIT_LIMIT              = 10e-15           # largest rms crossing residual, s

# noise run
POINTS                 = 8                # bias points over one cycle
LOW_HZ                 = (1e4, 1e5, 1e6, 1e7)
HOLD_HENRY             = 1000             # dc hold of capacitive state nodes, open at the noise frequencies
NEGATIVE_SHARE         = 0.01             # largest negative device noise counted as zero, share of the total

# Nodes held at each bias point. The tank nodes are held by plain sources, so
# each device's noise is read as a short-circuit current into the tank. The
# tail node and the clock buffer's coupled inputs sit behind capacitors, so
# they are held through an inductor that is a short in the operating point
# and open at the noise frequencies.
TANK_NODES             = ("outp", "outn")
TAIL_NODE              = "xdco.ptop"
HELD_NODES             = (TAIL_NODE, "xckbuf.ap", "xckbuf.an")
SAVED                  = (*TANK_NODES, *HELD_NODES)
LEVEL_NODE             = "fhi"
KICK_SAVED             = (*SAVED, LEVEL_NODE)

# Source groups, in print order. A dco device that matches no pattern is
# counted under "dco" so that none drops out of the sum.
GROUPS                 = ("tail", "pair", "coarse", "fine", "bias", "coil", "ckbuf", "lines", "dco")
DCO_PATTERNS           = (("tail",   r"xtail\w*|xcasc\w*|xctail\w*|xsl\w*"),
                          ("pair",   r"x[pn][pn]\d*"),
                          ("coarse", r"x(?:cb|mp|mn|sw|dp|dn|up|un)\d+p?"),
                          ("fine",   r"x\w*f[ul]\d+[pn]?|xdhi|xdlo"))
BLOCK_GROUPS           = {"xbias": "bias", "xcoil": "coil", "xckbuf": "ckbuf"}

# the tail and bias groups reach the tank through the tail node
THROUGH_TAIL           = ("tail", "bias")

# fhi's noise frequency-modulates the tank through the fine bank, a group of
# its own beside the groups of the impulse sensitivity
LEVEL_GROUP            = "fhi"
ALL_GROUPS             = (*GROUPS, LEVEL_GROUP)

# start the tank as the osc bench does
START                  = f"istart outn outp pwl(0 0 20p {osc.KICK} 70p {osc.KICK} 90p 0)"


class NoiseError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def blocks(levels, driven=()):
    """The oscillator bench's blocks and loads, code lines from kit tie cells, fhi's filter in."""
    lines = [*osc.blocks(corner_vdd(), fast=False), "* code lines from tie cells"]
    for line, value in levels.items():
        if line in driven:
            continue
        high, low = (line, f"open_{line}") if value else (f"open_{line}", line)
        lines += [f"xt{line} 0 0 vlogic vlogic {high} {low} sky130_fd_sc_hd__conb_1",
                  f"cw_{line} {line} 0 {osc.LINE_WIRE}"]
    return [*lines, "", osc.well_nodesets("xdco.", corner_vdd())]


def kick_source(name, plus, minus, start, charge):
    """Current pulse of the given charge, triangular over two ramps."""
    peak = charge / KICK_RAMP
    points = [(0, 0), (start, 0), (start + KICK_RAMP, peak), (start + 2 * KICK_RAMP, 0)]
    wave = " ".join(f"{time * 1e12:.4f}p {value:.6g}" for time, value in points)
    return f"{name} {plus} {minus} pwl({wave})"


def transient(lines, stop, saved, vdd):
    body = "\n".join(lines).replace("{vdd}", f"{vdd:g}")
    probes = " ".join(f"v({node})" for node in saved)
    return "\n".join([body, ".options method=trap noopiter",
                      ".control", "set num_threads=1",
                      f"tran 1p {stop * 1e9:.4f}n 0 {ngspice.MAX_STEP * 1e12:g}p",
                      f"wrdata waves.txt {probes}",
                      "rusage all", ".endc"])


def band_deck(vdd, fg):
    """The plan's band, then a probe band below it, in one transient."""
    lines = blocks(osc.code_levels(BAND_GUESS, FINE_CODE, fg), driven=osc.COARSE_LINES)
    first, second = osc.coarse_lines(BAND_GUESS), osc.coarse_lines(BAND_PROBE)
    lines.append("* coarse lines through kit buffers")
    for line in osc.COARSE_LINES:
        start, stop = first[line] * vdd, second[line] * vdd
        lines += [f"vin_{line} in_{line} 0 pwl(0 {start:g} {BAND_FIRST * 1e9:.4f}n {start:g} "
                  f"{(BAND_FIRST + osc.EDGE) * 1e9:.4f}n {stop:g})",
                  f"xb{line} in_{line} 0 0 vlogic vlogic {line} sky130_fd_sc_hd__buf_2",
                  f"cw_{line} {line} 0 {osc.LINE_WIRE}"]
    lines.append(START)
    return transient(lines, BAND_FIRST + BAND_SECOND, TANK_NODES, vdd)


def kick_times(period):
    """Kick start times and signs for a period estimate.

    The signs come in equal numbers in a seeded random order, so that the
    fit can take apart the response that follows the kick's sign from one
    that does not (the integration error where the kick shortens the time
    step, and any second-order response).
    """
    first = SETTLE + STEADY_CYCLES * period
    starts = first + numpy.arange(KICKS) * SPACING_CYCLES * period
    signs = numpy.random.default_rng(SIGN_SEED).permutation(numpy.resize([1.0, -1.0], KICKS))
    return starts, signs


def step_time(starts, period):
    """Start of the common-mode step, a few cycles after the last kick."""
    return starts[-1] + STEP_GAP_CYCLES * period


def level_time(step):
    """Start of the fhi step, at the end of the common step's last window."""
    return step + STEP_SETTLE + STEP_WINDOW


def ramp_source(name, plus, minus, start, value):
    """Current from plus to minus through the source, stepping to value over one edge at start."""
    return (f"{name} {plus} {minus} pwl(0 0 {start * 1e9:.4f}n 0 "
            f"{(start + osc.EDGE) * 1e9:.4f}n {value:g})")


def kick_deck(vdd, coarse, fg, period):
    """Charge kicks, the common-mode step and the fhi step in one transient."""
    lines = blocks(osc.code_levels(coarse, FINE_CODE, fg))
    lines.append(START)
    starts, signs = kick_times(period)
    for index, (start, sign) in enumerate(zip(starts, signs)):
        lines.append(kick_source(f"ikick{index}", "outn", "outp", start, sign * KICK_CHARGE))
    step = step_time(starts, period)
    lines += [ramp_source("istepp", "0", "outp", step, STEP_CURRENT),
              ramp_source("istepn", "0", "outn", step, STEP_CURRENT)]
    level = level_time(step)
    lines.append(ramp_source("ilevel", LEVEL_NODE, "0", level, FHI_CURRENT))
    stop = level + FHI_SETTLE + FHI_WINDOW + RECORD_MARGIN
    return transient(lines, stop, KICK_SAVED, vdd), starts, signs, step


def noise_deck(vdd, coarse, fg, points, f0):
    """Operating point, .noise and a tail-node transfer at each held bias point.

    A third .noise at each point reads fhi's voltage noise with the fine
    bank's load on it, for the fhi group.
    """
    lines = blocks(osc.code_levels(coarse, FINE_CODE, fg))
    first = points[0]
    lines += ["", "* held bias point",
              f"vholdp outp 0 {first['outp']:.6f}",
              f"vholdn outn 0 {first['outn']:.6f}"]
    for index, node in enumerate(HELD_NODES):
        lines += [f"vhold{index} hold{index} 0 {first[node]:.6f}",
                  f"lhold{index} hold{index} {node} {HOLD_HENRY}"]

    # Differential and common-mode short-circuit currents into the tank. A
    # current into outp alone is half differential and half common mode.
    lines += ["bsensed sensed 0 v = 0.5 * (i(vholdp) - i(vholdn))",
              "bsensec sensec 0 v = 0.5 * (i(vholdp) + i(vholdn))",
              f"iprobe 0 {TAIL_NODE} dc 0 ac 1"]
    # Go straight to source stepping, because at the fast corner plain Newton
    # and gmin stepping fail at every held point and cost a minute a point.
    lines.append(".options noopiter gminsteps=0")
    body = "\n".join(lines).replace("{vdd}", f"{vdd:g}")

    # KLU breaks .noise, so the noise runs use the sparse solver. A sweep of
    # several points writes its spectra to noise1 and its integral to noise2,
    # so each run's spectra are written from noise1 and every plot is
    # destroyed before the next run.
    control = [".control", "set num_threads=1", "set sqrnoise", "set filetype=ascii", "option sparse"]
    sweeps = {"low": f"dec 1 {LOW_HZ[0]:g} {LOW_HZ[-1]:g} 1", "f0": f"lin 1 {f0:.6g} {f0:.6g} 1"}
    for index, point in enumerate(points):
        control += [f"alter vholdp dc = {point['outp']:.6f}",
                    f"alter vholdn dc = {point['outn']:.6f}"]
        control += [f"alter vhold{number} dc = {point[node]:.6f}" for number, node in enumerate(HELD_NODES)]
        for output in ("d", "c"):
            for name, sweep in sweeps.items():
                control += [f"noise v(sense{output}) iprobe {sweep}", "setplot noise1",
                            f"write {output}_{name}_{index}.raw", "destroy all"]
        control += [f"noise v({LEVEL_NODE}) iprobe {sweeps['low']}", "setplot noise1",
                    f"write {LEVEL_GROUP}_low_{index}.raw", "destroy all"]
        control += [f"ac lin 1 {OFFSET_HZ:g} {OFFSET_HZ:g}",
                    "let tail_d = real(v(sensed))",
                    "let tail_c = real(v(sensec))",
                    f"echo point {index} transfer = $&tail_d $&tail_c",
                    "destroy all"]
    control += ["rusage all", ".endc"]
    return "\n".join([body, *control])


# ------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------
def read_raw(path):
    """Vectors of an ascii ngspice raw file with real values, by name."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} was not written")
    text = path.read_text()
    if not re.search(r"(?m)^Plotname: Noise Spectral Density", text):
        raise NoiseError(f"{path} is not a noise spectral density plot")
    try:
        variables = int(re.search(r"(?m)^No\. Variables:\s*(\d+)", text)[1])
        rows = int(re.search(r"(?m)^No\. Points:\s*(\d+)", text)[1])
        names_text, values_text = text.split("\nVariables:\n", 1)[1].split("\nValues:\n", 1)
    except (TypeError, IndexError, ValueError) as error:
        raise NoiseError(f"{path} is not an ascii raw file") from error
    names = [line.split()[1] for line in names_text.strip().splitlines()]
    numbers = values_text.split()
    if len(names) != variables or len(numbers) != rows * (variables + 1):
        raise NoiseError(f"{path} holds {len(numbers)} values for {variables} vectors of {rows} points")
    try:
        table = numpy.array(numbers, dtype=float).reshape(rows, variables + 1)[:, 1:]
    except ValueError as error:
        raise NoiseError(f"{path} holds a value that is not a plain number") from error
    if not numpy.all(numpy.isfinite(table)):
        raise NoiseError(f"{path} holds values that are not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


def noise_parts(vectors):
    """Flicker and white output noise by device from one raw file, and the parts dropped.

    Devices are named by their total vector (onoise.m.xdco.xpp.m... or
    onoise_r.xcoil.rmetal), and each part vector is counted once under the
    total that begins its name. The parts must add up to onoise_spectrum.
    The kit's models give some devices a negative channel noise (an off
    nfet_01v8 at the fast, cold corner). Such parts are counted as zero
    and named when together they stay under NEGATIVE_SHARE of the total,
    and fail the run otherwise.
    """
    if "onoise_spectrum" not in vectors:
        raise NoiseError("the noise file holds no onoise_spectrum")
    names = [name for name in vectors if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum"]
    if not names:
        raise NoiseError("the noise file holds no device contributions; give .noise a summary count")
    prefixes = {}
    for name in names:
        for cut in (match.start() for match in re.finditer(r"[._]", name)):
            prefixes.setdefault(name[:cut], []).append(name)
    totals = {name for name in names if name in prefixes}
    parts = {}
    for name in names:
        if name in totals:
            continue
        owners = [name[:match.start()] for match in re.finditer(r"[._]", name) if name[:match.start()] in totals]
        device = max(owners, key=len) if owners else name
        values = vectors[name]
        kind = "flicker" if name.endswith("1overf") else "white"
        entry = parts.setdefault(device, {"flicker": numpy.zeros_like(values), "white": numpy.zeros_like(values)})
        entry[kind] = entry[kind] + values

    summed = sum(entry["flicker"] + entry["white"] for entry in parts.values())
    total = vectors["onoise_spectrum"]
    if not numpy.allclose(summed, total, rtol=1e-3, atol=0):
        raise NoiseError(f"device contributions add to {summed} V^2/Hz, onoise_spectrum is {total}")

    negative = {name: vectors[name] for name in names if name not in totals and numpy.any(vectors[name] < 0)}
    if negative:
        share = sum(numpy.abs(numpy.minimum(values, 0)) for values in negative.values()) / total
        if numpy.any(share > NEGATIVE_SHARE):
            raise NoiseError(f"negative device noise reaches {numpy.max(share):.1%} of the total: "
                             + ", ".join(sorted(negative)))
        for entry in parts.values():
            for kind in ("flicker", "white"):
                entry[kind] = numpy.maximum(entry[kind], 0.0)
    return parts, sorted(negative)


def device_path(device):
    """Instance path of a device's total vector name (xdco.xpp for onoise.m.xdco.xpp.m...)."""
    match = re.match(r"onoise[._][a-z]+\.(.+)$", device)
    if not match:
        raise NoiseError(f"unreadable noise vector name {device}")
    return match[1].split(".")


def group_of(device):
    path = device_path(device)
    block = path[0]
    if block in BLOCK_GROUPS:
        return BLOCK_GROUPS[block]
    if block != "xdco":
        return "lines"
    instance = path[1] if len(path) > 1 else ""
    for group, pattern in DCO_PATTERNS:
        if re.fullmatch(pattern, instance):
            return group
    return "dco"


# ------------------------------------------------------------------------------
# Impulse sensitivity
# ------------------------------------------------------------------------------
def kick_fit(crossings, period_guess, kicks, signs, start):
    """Settled shift and phase of each kick, and the period.

    crossings are the rising zero crossings of the tank's differential
    voltage, kicks the kick centre times in increasing order and signs
    their signs. Every crossing after start is fitted at once: a drift (a
    line and decays from start) and, for each kick, a settled shift and
    two decaying parts. A positive shift means later crossings, a delayed
    phase. The phase of a kick is its time after the last crossing before
    it, in cycles. Returns a dict of shifts (s), phases, period (s),
    residual (rms, s) and rates (per cycle).
    """
    crossings, kicks, signs = (numpy.asarray(values, dtype=float) for values in (crossings, kicks, signs))
    if (crossings.ndim != 1 or kicks.ndim != 1 or kicks.shape != signs.shape or len(kicks) < 1
            or not all(numpy.all(numpy.isfinite(values)) for values in (crossings, kicks, signs))):
        raise NoiseError("crossings, kicks and signs must be finite one-dimensional arrays")
    if numpy.any(numpy.diff(kicks) <= 0) or numpy.any(numpy.diff(crossings) <= 0):
        raise NoiseError("crossings and kicks must increase")
    if not period_guess > 0 or not numpy.all(numpy.abs(signs) == 1):
        raise NoiseError("the period guess must be positive and every sign 1 or -1")

    # cycle numbers, one a crossing
    times = crossings[crossings > start]
    if len(times) < 3:
        raise NoiseError(f"only {len(times)} crossings after {start:.4e} s")
    cycles = numpy.round(numpy.diff(times) / period_guess)
    if numpy.any(cycles != 1):
        raise NoiseError("a crossing is missing or extra")
    number = numpy.arange(len(times), dtype=float)
    period = numpy.polyfit(number, times, 1)[0]
    if abs(period / period_guess - 1) > 0.02:
        raise NoiseError(f"period {period:.4e} s is far from the guess {period_guess:.4e} s")

    # kicks inside the record
    since = (times[:, None] - kicks[None, :]) / period
    after = since > 0
    before = numpy.sum(~after, axis=0)
    if kicks[0] <= times[0] or numpy.any(numpy.sum(after, axis=0) < 3) or numpy.any(before < 3):
        raise NoiseError("every kick needs three crossings before it and after it")
    weight = numpy.all(numpy.abs(since) > GUARD_CYCLES, axis=1).astype(float)

    # drift and settled shifts
    columns = [numpy.ones_like(number), number, *(numpy.exp(-(times - start) / tau) for tau in DRIFT_TIMES),
               *after.T.astype(float)]

    # Search the decay rates. The kicks' cycle counts take the period of a
    # first fit, since a line through all crossings is tilted by the kicks.
    for _ in range(2):
        since = (times[:, None] - kicks[None, :]) / period
        phases = ((kicks - times[before - 1]) / period) % 1.0
        basis = fourier_basis(phases, DECAY_HARMONICS)
        sizes = numpy.column_stack([signs[:, None] * basis, basis])
        best = None
        for fast in FAST_RATES:
            for slow in SLOW_RATES[SLOW_RATES > fast + RATE_GAP]:
                decays = [numpy.where(after, rate ** numpy.where(after, since, 0.0), 0.0) @ sizes
                          for rate in (fast, slow)]
                matrix = numpy.column_stack([*columns, *decays])
                scale = numpy.sqrt(numpy.mean(matrix ** 2, axis=0))
                solution, *_ = numpy.linalg.lstsq(matrix / scale * weight[:, None], (times - times[0]) * weight,
                                                  rcond=None)
                solution = solution / scale
                residual = float(numpy.sqrt(numpy.sum((((times - times[0]) - matrix @ solution) * weight) ** 2)
                                            / numpy.sum(weight)))
                if best is None or residual < best[0]:
                    best = (residual, (float(fast), float(slow)), solution)
        residual, rates, solution = best
        period = solution[1]

    shifts = solution[2 + len(DRIFT_TIMES):][:len(kicks)]
    # a shift of a quarter period or more points to a lost or extra cycle
    if numpy.any(numpy.abs(shifts) > 0.25 * period):
        raise NoiseError("a kick moved the crossings by more than a quarter period")
    if residual > FIT_LIMIT:
        raise NoiseError(f"the crossings fit only to {residual * 1e15:.2f} fs rms")
    return {"shifts": shifts, "phases": phases, "period": float(period), "residual": residual, "rates": rates}


def step_sensitivity(crossings, quiet, step, current=STEP_CURRENT):
    """Sensitivity in s/C from the period change under a held current.

    The period before is a line through the crossings from quiet to the
    step, the period after a line through those from STEP_SETTLE to
    STEP_SETTLE + STEP_WINDOW after it. Delay accrues at h i a second, so
    the held current i lengthens the period by the share h i.
    """
    crossings = numpy.asarray(crossings, dtype=float)
    if crossings.ndim != 1 or not numpy.all(numpy.isfinite(crossings)) or numpy.any(numpy.diff(crossings) <= 0):
        raise NoiseError("the crossings must be finite and increase")
    periods = []
    for low, high in ((quiet, step), (step + STEP_SETTLE, step + STEP_SETTLE + STEP_WINDOW)):
        inside = crossings[(crossings > low) & (crossings < high)]
        if len(inside) < 5:
            raise NoiseError(f"only {len(inside)} crossings between {low:.4e} and {high:.4e} s")
        gaps = numpy.diff(inside)
        if numpy.max(gaps) > 1.5 * numpy.min(gaps):
            raise NoiseError("a crossing is missing between the step's windows")
        periods.append(numpy.polyfit(numpy.arange(len(inside)), inside, 1)[0])
    before, after = periods
    return float((after - before) / after / current)


def window_reading(time, level, crossings, low, high):
    """Frequency and time mean of a level over the whole cycles between low and high."""
    inside = crossings[(crossings > low) & (crossings < high)]
    if len(inside) < 5:
        raise NoiseError(f"only {len(inside)} crossings between {low:.4e} and {high:.4e} s")
    gaps = numpy.diff(inside)
    if numpy.max(gaps) > 1.5 * numpy.min(gaps):
        raise NoiseError("a crossing is missing inside a window of the fhi step")
    if inside[0] - low > 1.5 * numpy.max(gaps) or high - inside[-1] > 1.5 * numpy.max(gaps):
        raise NoiseError(f"the crossings do not cover the window from {low:.4e} to {high:.4e} s")
    period = numpy.polyfit(numpy.arange(len(inside)), inside, 1)[0]

    # the time grid is not uniform, so the mean is an integral over time
    first, last = inside[0], inside[-1]
    between = (time > first) & (time < last)
    times = numpy.concatenate([[first], time[between], [last]])
    values = numpy.concatenate([[numpy.interp(first, time, level)], level[between], [numpy.interp(last, time, level)]])
    return 1 / period, float(numpy.trapezoid(values, times) / (last - first))


def tuning_gain(time, level, crossings, start, settle=FHI_SETTLE, window=FHI_WINDOW, before=STEP_WINDOW):
    """Frequency change per volt of a level stepped at start, Hz/V.

    Frequency and level are read over the whole cycles of a window of
    before seconds up to the step and of a window of window seconds from
    settle after it. Returns a dict of gain (Hz/V), volts and hz, the
    changes of the level and of the frequency.
    """
    time, level, crossings = (numpy.asarray(values, dtype=float) for values in (time, level, crossings))
    if time.ndim != 1 or time.shape != level.shape or crossings.ndim != 1 or len(time) < 2:
        raise NoiseError("time and level must be equal one-dimensional arrays, crossings one-dimensional")
    if not all(numpy.all(numpy.isfinite(values)) for values in (time, level, crossings)):
        raise NoiseError("time, level and crossings must be finite")
    if numpy.any(numpy.diff(time) <= 0) or numpy.any(numpy.diff(crossings) <= 0):
        raise NoiseError("time and crossings must increase")
    if not (settle > 0 and window > 0 and before > 0) or start + settle + window > time[-1]:
        raise NoiseError("the record ends before the window after the fhi step")

    hz_before, volts_before = window_reading(time, level, crossings, start - before, start)
    hz_after, volts_after = window_reading(time, level, crossings, start + settle, start + settle + window)
    volts, hz = volts_after - volts_before, hz_after - hz_before
    if abs(volts) < FHI_LEAST_V:
        raise NoiseError(f"fhi moved {volts * 1e3:.3f} mV, under the {FHI_LEAST_V * 1e3:g} mV that gives a gain")
    return {"gain": float(hz / volts), "volts": float(volts), "hz": float(hz)}


def fit_isf(phases, shifts, charges, harmonics, even_harmonics=EVEN_HARMONICS):
    """Sensitivity in seconds per coulomb as Fourier coefficients (dc, cos 1, sin 1, ...).

    Each kick's shift is fitted as its signed charge times the sensitivity
    at its phase (in cycles) plus a periodic part of its own that does not
    follow the sign. Returns the sensitivity's coefficients, the rms
    residual of the fit in seconds, and the even part's coefficients.
    """
    phases, shifts, charges = (numpy.asarray(values, dtype=float) for values in (phases, shifts, charges))
    if not (phases.shape == shifts.shape == charges.shape) or phases.ndim != 1:
        raise NoiseError("phases, shifts and charges must be equal one-dimensional arrays")
    if not numpy.all(numpy.isfinite(shifts)) or numpy.any(charges == 0) or not numpy.all(numpy.isfinite(charges)):
        raise NoiseError("shifts must be finite and charges finite and non-zero")
    odd, even = fourier_basis(phases, harmonics), fourier_basis(phases, even_harmonics)
    basis = numpy.column_stack([charges[:, None] * odd, even])
    if len(phases) < basis.shape[1] + 2:
        raise NoiseError(f"{len(phases)} kicks cannot fit {basis.shape[1]} coefficients")

    # Scale each column to unit size so that the condition number reads the
    # kick pattern, not the units.
    scale = numpy.sqrt(numpy.mean(basis ** 2, axis=0))
    if numpy.linalg.cond(basis / scale) > 50:
        raise NoiseError("the kick phases and signs cannot separate the fitted harmonics")
    solution, *_ = numpy.linalg.lstsq(basis / scale, shifts, rcond=None)
    solution = solution / scale
    residual = shifts - basis @ solution
    return solution[:odd.shape[1]], float(numpy.sqrt(numpy.mean(residual ** 2))), solution[odd.shape[1]:]


def fourier_basis(phases, harmonics):
    columns = [numpy.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [numpy.cos(2 * numpy.pi * order * phases), numpy.sin(2 * numpy.pi * order * phases)]
    return numpy.column_stack(columns)


def evaluate_isf(coefficients, phases):
    harmonics = (len(coefficients) - 1) // 2
    return fourier_basis(numpy.asarray(phases, dtype=float), harmonics) @ coefficients


# ------------------------------------------------------------------------------
# Phase noise from the impulse sensitivity and cyclostationary sources
# ------------------------------------------------------------------------------
def drift_rate(sensitivity, amplitude):
    """Drift-rate spectra of one source through the sensitivity: (low frequency, carrier).

    h(t) is the kick response in seconds of delay per coulomb and m(t) the
    signed root of the source's one-sided short-circuit spectrum into the
    tank, both at the bias points of one cycle. The timing drift rate
    alpha' = h(t) i(t) then has the one-sided spectrum <h m>^2 where m is
    taken at a low offset (upconversion through the dc term, flicker
    above all), and <(h m)^2> - <h m>^2 where m is taken near the
    carrier, from noise at the carrier's harmonics (the impulse
    sensitivity method with a cyclostationary source, summed over the
    harmonics by Parseval's relation).
    """
    sensitivity = numpy.asarray(sensitivity, dtype=float)
    amplitude = numpy.asarray(amplitude, dtype=float)
    if sensitivity.shape != amplitude.shape or sensitivity.ndim != 1:
        raise NoiseError("sensitivity and amplitude must be sampled at the same points")
    if not (numpy.all(numpy.isfinite(sensitivity)) and numpy.all(numpy.isfinite(amplitude))):
        raise NoiseError("sensitivity and amplitude must be finite")
    product = sensitivity * amplitude
    return float(numpy.mean(product) ** 2), float(numpy.var(product))


def phase_noise(rate, f0, offset):
    """Single-sideband phase noise L(f) in 1/Hz from the drift-rate spectrum W.

    The timing drift alpha(t) has the spectrum W / (2 pi f)^2, the phase
    phi = 2 pi f0 alpha has the one-sided spectrum f0^2 W / f^2, and L is
    half of it: L(f) = f0^2 W / (2 f^2).
    """
    offset = numpy.asarray(offset, dtype=float)
    if numpy.any(offset <= 0) or not f0 > 0:
        raise NoiseError("the carrier and offsets must be positive")
    return f0 ** 2 * numpy.asarray(rate, dtype=float) / (2 * offset ** 2)


# .noise at the held bias points already carries fhi's noise as a small
# capacitive current from the wells into the held tank, in the bias group.
# fhi's main path is another mechanism that a held tank cannot show: its
# level sets the wells' voltage and so the varactors' capacitance under the
# swing, which moves the frequency by K Hz/V like a VCO's tuning line. The
# frequency noise K^2 S_v gives the one-sided phase spectrum K^2 S_v / f^2
# and L(f) = K^2 S_v / (2 f^2). The two paths do not overlap in mechanism.
def level_phase_noise(gain, spectrum, offset):
    """L(f) in 1/Hz of a tuning level with gain K (Hz/V) and voltage noise S_v (V^2/Hz) at offsets."""
    spectrum = numpy.asarray(spectrum, dtype=float)
    offset = numpy.asarray(offset, dtype=float)
    if not numpy.isfinite(gain) or not numpy.all(numpy.isfinite(spectrum)) or numpy.any(spectrum < 0):
        raise NoiseError("the gain must be finite and the voltage noise finite and non-negative")
    if numpy.any(offset <= 0) or not numpy.all(numpy.isfinite(offset)):
        raise NoiseError("the offsets must be positive")
    return gain ** 2 * spectrum / (2 * offset ** 2)


def dbc(value):
    value = numpy.asarray(value, dtype=float)
    if numpy.any(value <= 0) or not numpy.all(numpy.isfinite(value)):
        raise NoiseError("phase noise must be positive and finite to be given in dBc/Hz")
    return 10 * numpy.log10(value)


# ------------------------------------------------------------------------------
# Lorentzian and jitter relations
# ------------------------------------------------------------------------------
# The LC oscillator phase noise and jitter review, section 2, equations 4 to 6
# and 12 to 14, relates the Lorentzian spectrum of white sources to the period
# jitter. In the standard form for a timing error whose variance grows as
# c t (c the diffusion constant, c = W / 2 for a drift-rate spectrum W):
#
#   L(f) = f0^2 c / (pi^2 f0^4 c^2 + f^2)      Lorentzian, corner pi f0^2 c
#   J    = sqrt(c / f0)                         period jitter
#   c    = L(fm) fm^2 / f0^2                     from L at an offset fm well
#                                                above the corner
#   J    = (fm / f0) sqrt(L(fm) / f0)
#
# The review's Table I calculates its jitter as (fm / f0) sqrt(2 L(fm) / f0),
# with the one-sided phase spectrum in place of L, so its figures read sqrt 2
# above this relation.
def lorentzian(offset, f0, diffusion):
    """L(f) in 1/Hz of white sources with the diffusion constant c."""
    offset = numpy.asarray(offset, dtype=float)
    diffusion = numpy.asarray(diffusion, dtype=float)
    if not f0 > 0 or not numpy.all(numpy.isfinite(diffusion)) or numpy.any(diffusion < 0):
        raise NoiseError("the carrier must be positive and the diffusion constant non-negative")
    return f0 ** 2 * diffusion / (numpy.pi ** 2 * f0 ** 4 * diffusion ** 2 + offset ** 2)


def diffusion_from_pn(level, offset, f0):
    """Diffusion constant c from L (1/Hz) at an offset above the Lorentzian corner."""
    if not (level > 0 and offset > 0 and f0 > 0):
        raise NoiseError("phase noise, offset and carrier must be positive")
    return level * offset ** 2 / f0 ** 2


def period_jitter(level, offset, f0):
    """Period jitter in seconds rms from L (1/Hz) at an offset, J = (fm/f0) sqrt(L/f0)."""
    return float(numpy.sqrt(diffusion_from_pn(level, offset, f0) / f0))


def integrate(level, low, high, points=4000):
    """Integral of a phase-noise function level(f) in 1/Hz from low to high (Hz)."""
    if not 0 < low < high:
        raise NoiseError("the band must run from a positive low edge to a higher one")
    offsets = numpy.geomspace(low, high, points)
    values = numpy.asarray(level(offsets), dtype=float)
    if values.shape != offsets.shape or not numpy.all(numpy.isfinite(values)) or numpy.any(values < 0):
        raise NoiseError("the phase noise must be finite and non-negative over the band")
    # trapezoids in log frequency: integral of L f d(ln f)
    return float(numpy.trapezoid(values * offsets, numpy.log(offsets)))


def rms_jitter(level, f0, low, high):
    """Integrated jitter in seconds rms: sqrt(2 integral of L) / (2 pi f0)."""
    return float(numpy.sqrt(2 * integrate(level, low, high)) / (2 * numpy.pi * f0))


def high_pass(offset, bandwidth):
    """Share of DCO phase noise the loop leaves at an offset, first-order with its -3 dB point at bandwidth."""
    offset = numpy.asarray(offset, dtype=float)
    if not bandwidth > 0:
        raise NoiseError("the loop bandwidth must be positive")
    return offset ** 2 / (offset ** 2 + bandwidth ** 2)


# ------------------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------------------
class Budget:
    """DCO phase noise by source group from the noise runs at one corner (estimate).

    white[group] is the group's drift-rate spectrum W (1/Hz) from noise
    near the carrier's harmonics. flicker[group] and low_white[group] hold
    the drift-rate spectra at LOW_HZ from the group's low-frequency flicker
    and thermal noise, upconverted through the sensitivity's dc term. They
    are interpolated as power laws between those offsets and extended with
    the slopes of the end segments. The fhi group takes fhi's gain K (Hz/V)
    and its voltage noise at LOW_HZ (V^2/Hz), interpolated the same way.
    """

    def __init__(self, f0, white, flicker, low_white, level_gain, level_noise, cpu=0.0):
        if not f0 > 0:
            raise NoiseError("the carrier must be positive")
        for table in (white, flicker, low_white):
            if set(table) != set(GROUPS):
                raise NoiseError(f"every source group needs a figure, not {sorted(table)}")
        self.f0, self.cpu = f0, cpu
        self.white = {group: float(white[group]) for group in GROUPS}
        self.flicker = {group: numpy.asarray(flicker[group], dtype=float) for group in GROUPS}
        self.low_white = {group: numpy.asarray(low_white[group], dtype=float) for group in GROUPS}
        for group in GROUPS:
            values = [self.white[group], *self.flicker[group], *self.low_white[group]]
            if (self.flicker[group].shape != (len(LOW_HZ),) or self.low_white[group].shape != (len(LOW_HZ),)
                    or not numpy.all(numpy.isfinite(values)) or min(values) < 0):
                raise NoiseError(f"group {group} has an unusable figure")
        self.level_gain = float(level_gain)
        self.level_noise = numpy.asarray(level_noise, dtype=float)
        if (not numpy.isfinite(self.level_gain) or self.level_noise.shape != (len(LOW_HZ),)
                or not numpy.all(numpy.isfinite(self.level_noise)) or numpy.any(self.level_noise < 0)):
            raise NoiseError(f"the {LEVEL_GROUP} group needs a finite gain and a voltage noise at {LOW_HZ} Hz")

    def rate(self, group, offset, part="all"):
        """Drift-rate spectrum of a group at offsets: all, white or flicker."""
        offset = numpy.asarray(offset, dtype=float)
        rate = numpy.zeros_like(offset)
        if part in ("all", "white"):
            rate = rate + self.white[group] + power_law(self.low_white[group], offset)
        if part in ("all", "flicker"):
            rate = rate + power_law(self.flicker[group], offset)
        if part not in ("all", "white", "flicker"):
            raise NoiseError(f"no part {part}")
        return rate

    def source_level(self, group, offset, part="all"):
        """L(f) of one group in 1/Hz, the white part by the Lorentzian relation."""
        if group == LEVEL_GROUP:
            if part != "all":
                raise NoiseError(f"the {LEVEL_GROUP} group is not split into white and flicker parts")
            return level_phase_noise(self.level_gain, power_law(self.level_noise, offset), offset)
        level = numpy.zeros_like(numpy.asarray(offset, dtype=float))
        if part in ("all", "white"):
            level = level + lorentzian(offset, self.f0, self.rate(group, offset, "white") / 2)
        if part in ("all", "flicker"):
            level = level + phase_noise(self.rate(group, offset, "flicker"), self.f0, offset)
        return level

    def tank_level(self, offset, part="all"):
        """L(f) in 1/Hz of the groups of the impulse sensitivity, the fhi group left out."""
        return sum(self.source_level(group, offset, part) for group in GROUPS)

    def level(self, offset):
        """L(f) of the free-running DCO in 1/Hz, the fhi group counted."""
        return self.tank_level(offset) + self.source_level(LEVEL_GROUP, offset)

    def pn_dbc(self, offset):
        return dbc(self.level(offset))

    def by_source(self, offset=OFFSET_HZ):
        """L(f) of each group in dBc/Hz, None for a group that adds nothing."""
        levels = {group: float(self.source_level(group, offset)) for group in ALL_GROUPS}
        return {group: (float(dbc(level)) if level > 0 else None) for group, level in levels.items()}

    def period_jitter_ps(self):
        """Period jitter from the carrier's white part by the Lorentzian relation (estimate).

        fhi's decoupling holds its noise down far from the carrier, so it adds
        no white floor out to the carrier and is left out here. The
        integrated jitter counts it.
        """
        white_level = phase_noise(sum(self.white.values()), self.f0, OFFSET_HZ)
        return period_jitter(float(white_level), OFFSET_HZ, self.f0) * 1e12

    def random_jitter_ps(self, bandwidth_hz, low=10e3, high=50e6):
        """Integrated random jitter of the closed loop, DCO noise high-passed by the loop (estimate)."""
        return rms_jitter(lambda offset: self.level(offset) * high_pass(offset, bandwidth_hz),
                          self.f0, low, high) * 1e12


def power_law(values, offset):
    """Values at LOW_HZ interpolated as power laws in offset, extended by the end slopes."""
    values = numpy.asarray(values, dtype=float)
    offset = numpy.asarray(offset, dtype=float)
    if not numpy.any(values > 0):
        return numpy.zeros_like(offset)
    logs = numpy.log(numpy.maximum(values, 1e-300))
    points = numpy.log(numpy.asarray(LOW_HZ))
    place = numpy.log(offset)
    inside = numpy.interp(place, points, logs)
    below = logs[0] + (place - points[0]) * (logs[1] - logs[0]) / (points[1] - points[0])
    above = logs[-1] + (place - points[-1]) * (logs[-1] - logs[-2]) / (points[-1] - points[-2])
    return numpy.exp(numpy.where(place < points[0], below, numpy.where(place > points[-1], above, inside)))


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def corner_vdd():
    return float(os.environ.get("SIGNOFF_VDD", "1.8"))


def run_deck(name, body, folder):
    """Run one deck in its own subfolder and return the log, its folder and CPU seconds."""
    place = Path(folder) / name
    text = ngspice.run(name, body, folder=place, minutes=30)
    seconds, _ = ngspice.cpu_seconds(text)
    return text, place, seconds


def differential_crossings(waves, edge="rise"):
    return measure.crossings(waves["time"], waves["outp"] - waves["outn"], 0.0, edge)


def window_frequency(waves, start, stop):
    return osc.tank_frequency(waves["time"], waves["outp"], waves["outn"], start, stop)


def find_band(folder, fg):
    """Coarse code whose mid fine code is nearest 3.2 GHz, from two codes and 1/f^2 in code."""
    text, place, seconds = run_deck("noise_band", band_deck(corner_vdd(), fg), folder)
    waves = ngspice.read_wrdata(place / "waves.txt", TANK_NODES)
    first = window_frequency(waves, BAND_FIRST - BAND_WINDOW, BAND_FIRST)
    second = window_frequency(waves, BAND_FIRST + BAND_SECOND - BAND_WINDOW, BAND_FIRST + BAND_SECOND)
    if not second > first:
        raise NoiseError(f"coarse {BAND_PROBE} runs at {second / 1e9:.4f} GHz, not above coarse "
                         f"{BAND_GUESS} at {first / 1e9:.4f} GHz")

    # capacitance, so 1/f^2, grows in proportion to the coarse code
    per_code = (second ** -2 - first ** -2) / (BAND_PROBE - BAND_GUESS)
    code = BAND_GUESS + (TARGET_HZ ** -2 - first ** -2) / per_code
    band = int(numpy.clip(numpy.round(code), 0, osc.COARSE_CODES - 1))
    estimate = (first ** -2 + per_code * (band - BAND_GUESS)) ** -0.5
    return band, estimate, seconds


def kick_run(folder, band, fg, f_estimate):
    """Steady waves before the kicks, the differential and common impulse sensitivities and fhi's gain."""
    body, starts, signs, step = kick_deck(corner_vdd(), band, fg, 1 / f_estimate)
    text, place, seconds = run_deck("noise_kicks", body, folder)
    waves = ngspice.read_wrdata(place / "waves.txt", KICK_SAVED)

    crossings = differential_crossings(waves)
    centres = starts + KICK_RAMP
    fitted = kick_fit(crossings[crossings < step], 1 / f_estimate, centres, signs, SETTLE)
    common = step_sensitivity(crossings, centres[-1] + QUIET_CYCLES * fitted["period"], step)
    charges = signs * KICK_CHARGE
    coefficients, residual, even = fit_isf(fitted["phases"], fitted["shifts"], charges, HARMONICS)
    isf = {"differential": {"coefficients": coefficients, "residual": residual, "even": even,
                            "phases": fitted["phases"], "shifts": fitted["shifts"], "charges": charges,
                            "crossings_residual": fitted["residual"], "rates": fitted["rates"]},
           "common": {"coefficients": numpy.array([common])},
           LEVEL_GROUP: tuning_gain(waves["time"], waves[LEVEL_NODE], crossings, level_time(step))}

    peak = numpy.max(numpy.abs(fitted["shifts"]))
    if residual > 0.1 * peak:
        raise NoiseError(f"the kicks fit only to {residual / peak:.0%} of their largest shift")
    return waves, isf, fitted["period"], starts[0], seconds


def bias_points(waves, period, before, count=POINTS):
    """Node voltages at count instants of the last steady cycle before the first kick.

    Instant j lies j / count cycles after a rising zero crossing of the
    differential tank voltage, the phase origin of the sensitivity.
    """
    rising = differential_crossings(waves)
    rising = rising[rising < before - 1.05 * period]
    if len(rising) < 1:
        raise NoiseError("no steady rising crossing before the first kick")
    times = rising[-1] + numpy.arange(count) * period / count
    return [{node: float(numpy.interp(time, waves["time"], waves[node])) for node in SAVED} for time in times]


def noise_run(folder, band, fg, points, f0):
    """Device noise parts and the tail-node transfer at each bias point."""
    text, place, seconds = run_deck("noise_points", noise_deck(corner_vdd(), band, fg, points, f0), folder)
    transfers = {}
    for index, real_d, real_c in re.findall(r"(?m)^point (\d+) transfer = (\S+) (\S+)\s*$", text):
        try:
            transfers[int(index)] = (float(real_d), float(real_c))
        except ValueError as error:
            raise NoiseError(f"unreadable tail transfer of point {index}") from error
    if sorted(transfers) != list(range(len(points))):
        raise NoiseError(f"the log gives tail transfers for points {sorted(transfers)}, not all {len(points)}")

    parts, dropped = [], set()
    for index in range(len(points)):
        entry = {LEVEL_GROUP: level_spectrum(place / f"{LEVEL_GROUP}_low_{index}.raw", dropped)}
        for output in ("d", "c"):
            vectors = read_raw(place / f"{output}_low_{index}.raw")
            if not numpy.allclose(vectors.get("frequency", []), LOW_HZ, rtol=1e-6):
                raise NoiseError(f"point {index}: the low-frequency noise file is not at {LOW_HZ} Hz")
            low, negative = noise_parts(vectors)
            dropped.update(negative)
            high, negative = noise_parts(read_raw(place / f"{output}_f0_{index}.raw"))
            dropped.update(negative)
            if set(low) != set(high):
                raise NoiseError(f"point {index}: the noise files name different devices")
            entry[output] = {device: {"carrier": float(high[device]["white"][0] + high[device]["flicker"][0]),
                                      "white": low[device]["white"], "flicker": low[device]["flicker"]}
                             for device in high}
        parts.append(entry)
    return parts, [transfers[index] for index in range(len(points))], sorted(dropped), seconds


def level_spectrum(path, dropped):
    """fhi's voltage noise in V^2/Hz at LOW_HZ from one noise file, and its parts by device."""
    vectors = read_raw(path)
    if not numpy.allclose(vectors.get("frequency", []), LOW_HZ, rtol=1e-6):
        raise NoiseError(f"{path.name}: the fhi noise file is not at {LOW_HZ} Hz")
    parts, negative = noise_parts(vectors)
    dropped.update(negative)
    devices = {device: entry["white"] + entry["flicker"] for device, entry in parts.items()}
    flicker = {device: entry["flicker"] for device, entry in parts.items()}
    return {"total": sum(devices.values()), "devices": devices, "flicker": flicker}


def level_devices(parts, offset=OFFSET_HZ):
    """Devices by their share of fhi's noise at an offset of LOW_HZ, over the bias points, largest first.

    Each entry is the device, its share and the share of its flicker part.
    """
    column = list(LOW_HZ).index(offset)
    powers, flickers = {}, {}
    for entry in parts:
        level = entry[LEVEL_GROUP]
        for device, values in level["devices"].items():
            name = ".".join(part for part in device_path(device) if not part.startswith("msky130"))
            powers[name] = powers.get(name, 0.0) + values[column]
            flickers[name] = flickers.get(name, 0.0) + level["flicker"][device][column]
    total = sum(powers.values())
    if not total > 0:
        raise NoiseError("fhi's noise is not positive")
    return sorted(((device, power / total, flickers[device] / total) for device, power in powers.items()),
                  key=lambda item: -item[1])


# ------------------------------------------------------------------------------
# Transfer signs
# ------------------------------------------------------------------------------
def device_terminals(netlist, instance):
    """Drain and source nodes of an instance line of the dco subcircuit, or None."""
    inside = False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "dco"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0] == instance and len(words) > 4:
            return words[1], words[3]
    return None


def node_weight(node, tail):
    """Differential and common share of a unit current into a node, with the tank held."""
    weights = {"outp": (0.5, 0.5), "outn": (-0.5, 0.5), "vss": (0.0, 0.0), "vdd": (0.0, 0.0),
               TAIL_NODE.split(".")[-1]: tail}
    return weights.get(node)


def flicker_signs(group, tail, nodes):
    """Signs of a device's differential and common transfer at one point, or None where unknown.

    The tail and bias groups reach the tank through the tail node, so their
    signs are those of the tail node's transfer. A pair device drives its
    drain and source nodes (nodes) with opposite currents.
    """
    if group in THROUGH_TAIL:
        return numpy.sign(tail[0]), numpy.sign(tail[1])
    if group == "pair" and nodes:
        drain, source = (node_weight(node, tail) for node in nodes)
        if drain is not None and source is not None:
            return numpy.sign(source[0] - drain[0]), numpy.sign(source[1] - drain[1])
    return None


# ------------------------------------------------------------------------------
# Budget from the runs
# ------------------------------------------------------------------------------
def conversion(paths, signs):
    """Low-frequency and carrier drift rates of one device through both paths.

    paths holds, for the differential and common path, the sensitivity and
    the root of the device's short-circuit spectrum at the bias points.
    With the signs of its transfers known, the paths add as amplitudes;
    otherwise they add in power.
    """
    if signs is not None:
        total = sum(sensitivity * sign * root for (sensitivity, root), sign in zip(paths, signs))
        return drift_rate(total, numpy.ones_like(total))
    rates = [drift_rate(sensitivity, root) for sensitivity, root in paths]
    return sum(rate[0] for rate in rates), sum(rate[1] for rate in rates)


def assemble(f0, isf, phases, parts, transfers, netlist, cpu=0.0):
    """Budget from the sensitivities and the device noise at the bias points."""
    sensitivity = [evaluate_isf(isf[kind]["coefficients"], phases) for kind in ("differential", "common")]
    devices = sorted(parts[0]["d"])
    for entry in parts:
        if sorted(entry["d"]) != devices or sorted(entry["c"]) != devices:
            raise NoiseError("the bias points name different devices")
    if len(transfers) != len(parts) or len(phases) != len(parts):
        raise NoiseError("every bias point needs a phase and a tail transfer")

    try:
        gain = isf[LEVEL_GROUP]["gain"]
        level_noise = numpy.mean([entry[LEVEL_GROUP]["total"] for entry in parts], axis=0)
    except (KeyError, TypeError) as error:
        raise NoiseError("the fhi group needs its gain from the kick run and its noise at every bias point") from error

    white = {group: 0.0 for group in GROUPS}
    low_white = {group: numpy.zeros(len(LOW_HZ)) for group in GROUPS}
    flicker = {group: numpy.zeros(len(LOW_HZ)) for group in GROUPS}
    for device in devices:
        group = group_of(device)
        path = device_path(device)
        nodes = device_terminals(netlist, path[1]) if group == "pair" and len(path) > 1 else None
        signs = [flicker_signs(group, tail, nodes) for tail in transfers]
        signs = None if any(sign is None for sign in signs) else numpy.array(signs).T

        def roots(part, column=None):
            values = [[entry[output][device][part] if column is None else entry[output][device][part][column]
                       for entry in parts] for output in ("d", "c")]
            return [numpy.sqrt(numpy.array(value)) for value in values]

        white[group] += conversion(list(zip(sensitivity, roots("carrier"))), signs)[1]
        for column in range(len(LOW_HZ)):
            low_white[group][column] += conversion(list(zip(sensitivity, roots("white", column))), signs)[0]
            flicker[group][column] += conversion(list(zip(sensitivity, roots("flicker", column))), signs)[0]
    return Budget(f0, white, flicker, low_white, gain, level_noise, cpu)


def budget(folder=None):
    """Run the noise decks at the environment's corner and return the Budget (estimate)."""
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", "."))
    fg = osc.CAL_FG
    band, estimate, band_cpu = find_band(folder, fg)
    waves, isf, period, first_kick, kick_cpu = kick_run(folder, band, fg, estimate)
    points = bias_points(waves, period, first_kick)
    parts, transfers, dropped, noise_cpu = noise_run(folder, band, fg, points, 1 / period)
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()

    result = assemble(1 / period, isf, numpy.arange(POINTS) / POINTS, parts, transfers, netlist,
                      cpu=band_cpu + kick_cpu + noise_cpu)
    result.band, result.fg, result.isf, result.points, result.dropped = band, fg, isf, points, dropped
    result.level_devices = level_devices(parts)
    result.run_cpu = {"band": band_cpu, "kicks": kick_cpu, "noise": noise_cpu}
    return result


def random_jitter_ps(bandwidth_hz, low=10e3, high=50e6, folder=None):
    """Random jitter of the closed loop from a fresh budget at the environment's corner (estimate)."""
    return budget(folder).random_jitter_ps(bandwidth_hz, low, high)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
PLOT_OFFSETS = numpy.geomspace(1e4, 1e8, 81)
BANDWIDTH_HZ = 2e6


def write_spectra(result, path):
    """Phase noise by source group against offset, dBc/Hz, as csv."""
    columns = [PLOT_OFFSETS, result.pn_dbc(PLOT_OFFSETS)]
    names = ["offset_hz", "total"]
    for group in ALL_GROUPS:
        level = result.source_level(group, PLOT_OFFSETS)
        if numpy.all(level > 0):
            columns.append(dbc(level))
            names.append(group)
    numpy.savetxt(path, numpy.column_stack(columns), delimiter=",", header=",".join(names), comments="",
                  fmt="%.6g")
    return path


def main():
    from ilmlock import plots

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "unknown corner")
    try:
        result = budget(folder)
        total = float(result.pn_dbc(OFFSET_HZ))
        tank = float(dbc(result.tank_level(OFFSET_HZ)))
        sources = result.by_source(OFFSET_HZ)
        if sources[LEVEL_GROUP] is None:
            raise NoiseError(f"the {LEVEL_GROUP} group adds nothing at 1 MHz")
        level_noise = float(power_law(result.level_noise, OFFSET_HZ))
        period_fs = result.period_jitter_ps() * 1e3
        random_ps = result.random_jitter_ps(BANDWIDTH_HZ)
        spectra = write_spectra(result, folder / "noise_by_source.csv")
        plots.phase_noise_by_source(spectra, folder / f"phase_noise_{corner}.png",
                                    title=f"DCO phase noise by source, estimate, schematic, {corner}")
    except (ngspice.SimulationError, measure.MeasureError, osc.OscError, NoiseError, KeyError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        return 1

    print("* Every figure below is an estimate from .noise at the cycle's bias points, the impulse")
    print("* sensitivity of charge kicks and fhi's gain from a step in the running oscillator (schematic);")
    print("* ngspice has no periodic noise analysis.")
    print(f"pn_1mhz_dbc = {total:.2f}")
    print(f"pn_tank_1mhz_dbc = {tank:.2f}")
    for group in ALL_GROUPS:
        if sources[group] is not None:
            print(f"pn_{group}_1mhz_dbc = {sources[group]:.2f}")
    print(f"pn_fhi_over_tank_db = {sources[LEVEL_GROUP] - tank:.2f}")
    print(f"fhi_gain_mhz_per_v = {result.level_gain / 1e6:.2f}")
    print(f"fhi_noise_1mhz_nv = {numpy.sqrt(level_noise) * 1e9:.2f}")
    print(f"period_jitter_fs = {period_fs:.3f}")
    print(f"random_jitter_2mhz_ps = {random_ps:.4f}")

    # information, not judged
    print(f"* estimate: band {result.band}, fine {FINE_CODE}, fg {result.fg}, carrier {result.f0 / 1e9:.5f} GHz")
    parts = {part: float(result.tank_level(OFFSET_HZ, part)) for part in ("white", "flicker")}
    print("* estimate at 1 MHz, the tank's own noise: "
          + ", ".join(f"{part} part {float(dbc(level)):.2f} dBc/Hz" if level > 0 else f"{part} part none"
                      for part, level in parts.items()))
    step = result.isf[LEVEL_GROUP]
    print(f"* estimate: the fhi group is K^2 S_v(fhi) / (2 f^2), K from a {FHI_CURRENT * 1e6:g} uA draw on fhi "
          f"that moved it {step['volts'] * 1e3:.3f} mV and the tank {step['hz'] / 1e6:.4f} MHz, read "
          f"{FHI_SETTLE * 1e9:g} to {(FHI_SETTLE + FHI_WINDOW) * 1e9:g} ns after it; S_v(fhi) from .noise at the "
          f"bias points: " + ", ".join(f"{numpy.sqrt(value) * 1e9:.1f}" for value in result.level_noise)
          + f" nV/rtHz at {', '.join(f'{offset:g}' for offset in LOW_HZ)} Hz")
    print("* fhi's noise at 1 MHz by device: "
          + ", ".join(f"{device} {share:.0%} (flicker {flicker:.0%})"
                      for device, share, flicker in result.level_devices[:4]))
    if result.dropped:
        print(f"* the kit's models give negative noise parts, under {NEGATIVE_SHARE:.0%} of the total and "
              "counted as zero: " + ", ".join(result.dropped))
    differential = result.isf["differential"]
    coefficients = differential["coefficients"]
    print(f"* estimate: differential sensitivity dc {coefficients[0]:.4g} s/C, first harmonic "
          f"{numpy.hypot(coefficients[1], coefficients[2]):.4g} s/C, fit residual "
          f"{differential['residual'] * 1e15:.2f} fs over {len(differential['shifts'])} kicks, "
          f"shift ignoring the sign {differential['even'][0] * 1e15:.2f} fs")
    print(f"* estimate: the kicks' crossings fit to {differential['crossings_residual'] * 1e15:.2f} fs rms, "
          f"their responses decaying by {differential['rates'][0]:.2f} and {differential['rates'][1]:.2f} a cycle")
    print(f"* estimate: common sensitivity dc {result.isf['common']['coefficients'][0]:.4g} s/C from a "
          f"{STEP_CURRENT * 1e6:g} uA common-mode step, read {STEP_SETTLE * 1e9:g} to "
          f"{(STEP_SETTLE + STEP_WINDOW) * 1e9:g} ns after it")
    print(f"* random jitter 10 kHz to 50 MHz, loop high-pass at 2 MHz, DCO alone (estimate); the divider, "
          f"buffer and bbpd device noise is not estimated")
    print("* CPU " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in result.run_cpu.items())
          + f", total {result.cpu:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

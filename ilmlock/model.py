# ==============================================================================
# model.py: behavioural loop fitted to block runs, and the model bench
# ==============================================================================

import multiprocessing
import os
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy

from ilmlock import divq, logic, measure, ngspice, osc, quadrature

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
ROOT   = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "models/dco.va"
OSDI   = ROOT / "build/models/dco.osdi"
SC_HD  = osc.SC_HD

REF_PERIOD = 10e-9
REF_EDGE   = 100e-12   # reference edges through 50 ohm
FIRST_EDGE = 5e-9
TARGET_HZ  = 3.2e9
DIVIDE     = 32        # DCO cycles a feedback period
WORKERS    = 1         # process beside the DCO runs, two ngspice runs at once in all

# Start timing of the logic with use_preset = 1, as in the loop bench: reset
# rises half a cycle after RESET_EDGE, the restart is taken on RESTART_EDGE
# and the first feedback edge in step follows on STEP_EDGE.
RESET_EDGE   = 2
RESTART_EDGE = RESET_EDGE + 2
STEP_EDGE    = RESTART_EDGE + 1

# fine_cal rule of the logic, as the oscillator bench takes it
FG_LOW  = osc.FG_LOW
FG_HIGH = osc.FG_HIGH

# Fine settling run (seconds). The tank starts from the operating point of
# the searched band at fine 0 and the chosen fg, and its swing and bias
# settle within FINE_START, after which every fine line switches on. The
# frequency then falls with a time constant of 4 to 6 ns and is read over
# the last window once it moves by at most FINE_SHARE of the switch's step
# from the window before. That put the time constant within 3% of its
# reading 32 ns after the switch at each corner.
FINE_START     = 8e-9
FINE_AFTER     = 25e-9
FINE_SHARE     = 0.02

# The local runs share a start of LOCAL_START, and 16 codes settle within
# LOCAL_SEGMENT of a switch.
LOCAL_START    = 12e-9
LOCAL_SEGMENT  = 40e-9
LOCAL_CODES    = 8

# Each frequency is the last of two windows, read only when it differs from
# the one before by at most its drift limit. The local runs set the LSB
# from 16 codes, and their limit holds the step between two runs, read over
# LOCAL_WINDOW, since 5 ns windows scatter by 0.01 MHz at tt_27C_1v80.
# Windows of 3.5 ns read a settled tank with a scatter of 0.05 to 0.1 MHz
# from window to window at tt and ss.
WINDOW       = 3.5e-9
LOCAL_DRIFT  = 0.01e6
LOCAL_WINDOW = 10e-9

# Lock criterion and figures
LOCK_BAND   = 10.0     # ps either side of the final mean
WINDOW_64   = 64
JITTER_LOW  = 10e3
JITTER_HIGH = 50e6

# Model bench runs
SETTLE_CYCLES   = 800       # longest settling run
COLD_STOP       = 20.7e-6   # the limit and 64 cycles
COLD_AFTER_LOCK = 80        # cycles run after the lock flag
TRACK_SETTLE    = 400       # reference cycles before the tracking record
TRACK_CYCLES    = 1024      # cycles of the limit-cycle record, 98 kHz a bin
TONES_HZ        = [0.5e6, 1e6, 2e6, 4e6, 8e6, 12e6]
TONE_PEAK       = 1e-12
TONE_PERIODS    = 3
TONE_LEAST      = 100       # reference cycles a tone at least
SAMPLE_DELAY    = 3e-9      # decisions and bank lines read after an edge, in both step runs
NOISE_POINTS    = 8         # bias points of the random-jitter estimate

# Step runs at most to place the model's first edge in step, and how near
FIRST_RUNS      = 5
FIRST_TOLERANCE = 1e-12

# Largest time step of the loop decks. The tank's fixed step does not apply,
# because the phase is integrated exactly, and the truncation error control
# resolves the transistor and boundary edges. The model-only runs take 40 ps,
# which moved cold lock by 0.07 us and the limit cycle by 1% against 20 ps
# at tt_27C_1v80, for two thirds of the CPU time.
MODEL_STEP     = 40e-12
SETTLE_STEP    = 20e-12

# The step run's edges are compared with the transistors' over ten cycles.
# At 20 ps its fb edges moved by up to 0.7 ps against a 10 ps run at
# tt_27C_1v80, for 1.3 times the CPU time at 10 ps.
STEP_RUN_STEP  = 10e-12


class ModelError(RuntimeError):
    pass


def _vdd():
    if "SIGNOFF_VDD" not in os.environ:
        raise ModelError("SIGNOFF_VDD is not set; run the bench through signoff")
    return float(os.environ["SIGNOFF_VDD"])


def _osdi():
    """The compiled model, which must be newer than its source."""
    if not OSDI.exists() or OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
        raise ModelError(f"{OSDI} is missing or older than {SOURCE}: run make models")
    return OSDI


def _child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ==============================================================================
# Fit
# ==============================================================================
@dataclass
class Fit:
    """Parameters of the behavioural loop at one corner.

    Bank weights are in 1/GHz^2: 1/f^2 = base + base_slope fg + sum of the
    coarse bits' weights + (unit + unit_slope fg + unit_curve (fg - self.fg)^2)
    x fine units at high capacitance. The curve term is zero at the fitted
    fg, so a unit set there by unit - unit_slope fg alone still holds."""
    base:         float
    base_slope:   float
    weights:      list                          # c4..c0
    unit:         float
    unit_slope:   float
    fine_tau:     float
    band:         int
    fg:           int
    coarse_step:  float                         # Hz, on the band at FG_HIGH
    capture:      float                         # s, reference pin edge to the restart's clk threshold
    count:        int                           # clk edges from the capturing edge to fb
    delay:        float                         # s, clk edge to fb
    polarity:     int                           # +1: early is 1 when fb leads the reference
    threshold:    float                         # s, fb before the reference at which the decision flips
    window:       float                         # s, dead zone of the detector
    latency:      float                         # s, reference pin to early
    divider_hz:   float                         # highest frequency the divider divides, or None
    coarse_floor: int
    output_delay: float = 0.0                   # s, div16 output stage less the reference pin's own delay
    unit_curve:   float = 0.0                   # 1/GHz^2 a unit per fg code squared, about the fitted fg
    wiring:       tuple = None                  # output-stage lines at the bbpd's fb and fbb inputs
    checks:       dict = field(default_factory=dict)

    def unit_at(self, fg):
        """Weight of one fine unit at fg, 1/GHz^2."""
        return self.unit + self.unit_slope * fg + self.unit_curve * (fg - self.fg) ** 2

    def inverse(self, coarse, fine, fg):
        units = osc.fine_units(int(fine))
        bits = [(int(coarse) >> bit) & 1 for bit in range(4, -1, -1)]
        return (self.base + self.base_slope * fg + float(numpy.dot(self.weights, bits))
                + self.unit_at(fg) * units)

    def frequency(self, coarse, fine, fg):
        return 1e9 / numpy.sqrt(self.inverse(coarse, fine, fg))

    def table(self, fg=None):
        fg = self.fg if fg is None else fg
        return numpy.array([[self.frequency(coarse, fine, fg) for fine in range(osc.FINE_CODES)]
                            for coarse in range(osc.COARSE_CODES)])

    def preset(self, target=TARGET_HZ):
        """Coarse and fine code nearest target at the fitted fg."""
        return osc.preset_code(self.table(), target)

    def dco_card(self, name="dco_fit", start_phase=0.0, delay=None):
        weights = " ".join(f"weight{4 - index}={value:.9e}" for index, value in enumerate(self.weights))
        return (f".model {name} ilmlock_dco base={self.base:.12e} base_slope={self.base_slope:.9e} "
                f"{weights} unit={self.unit:.9e} unit_slope={self.unit_slope:.9e} "
                f"unit_curve={self.unit_curve:.9e} curve_fg={self.fg} "
                f"fine_tau={self.fine_tau:.4e} capture={self.capture:.4e} count={self.count} "
                f"delay={self.delay if delay is None else delay:.4e} start_phase={start_phase:.6f}")

    def bbpd_card(self, name="bbpd_fit", polarity=None):
        return (f".model {name} ilmlock_bbpd period={REF_PERIOD:g} threshold={self.threshold:.4e} "
                f"window={self.window:.4e} latency={self.latency:.4e} "
                f"polarity={self.polarity if polarity is None else polarity}")


# ------------------------------------------------------------------------------
# fine_cal rule
# ------------------------------------------------------------------------------
def fine_gain(top_low, bottom_low, top_high, bottom_high, next_top_high, last_band=False, above_top_high=None):
    """fg and coarse step by the oscillator bench's fine_cal rule from the six frequencies.

    top and bottom are fine codes 0 and 127 at FG_LOW and FG_HIGH, next_top
    the neighbouring band at fine 0 and FG_HIGH (band b + 1, or b - 1 on the
    last band, whose step then takes the other sign), above_top band b - 1
    at fine 0 and FG_HIGH, or None where the logic skips it."""
    values = [top_low, bottom_low, top_high, bottom_high, next_top_high]
    values = numpy.array(values + ([] if above_top_high is None else [above_top_high]), dtype=float)
    if not numpy.all(numpy.isfinite(values)) or numpy.any(values <= 0):
        raise ModelError("every fine_cal frequency must be positive and finite")
    try:
        fg, step, _, _ = osc.fine_cal(top_low, bottom_low, top_high, bottom_high, next_top_high, last_band,
                                      above_top_high)
    except osc.OscError as error:
        raise ModelError(str(error)) from error
    return fg, step


def band_gain(frequency, band):
    """fg and coarse step by the fine_cal rule on band, from frequency(coarse, fine, fg) in Hz."""
    last = band == osc.COARSE_CODES - 1
    other = band - 1 if last else band + 1
    above = frequency(band - 1, 0, FG_HIGH) if 0 < band < osc.COARSE_CODES - 1 else None
    return fine_gain(frequency(band, 0, FG_LOW), frequency(band, 127, FG_LOW),
                     frequency(band, 0, FG_HIGH), frequency(band, 127, FG_HIGH),
                     frequency(other, 0, FG_HIGH), last_band=last, above_top_high=above)


# ------------------------------------------------------------------------------
# DCO runs
# ------------------------------------------------------------------------------
def settling_time(time_s, outp, outn, switch, start, stop):
    """Time constant of the frequency after a code switch.

    The frequency is averaged over four tank cycles, which keeps an
    exponential's time constant, and the time constant is the slope of the
    logarithm of the remaining change while it falls from 90% to 10%."""
    edges = measure.crossings(time_s, numpy.asarray(outp) - numpy.asarray(outn), 0.0)
    before = edges[(edges > start) & (edges < switch)]
    after = edges[(edges > switch) & (edges <= stop)]
    if len(before) < 8 or len(after) < 40:
        raise ModelError("too few tank cycles around the fine switch")
    initial = (len(before) - 1) / (before[-1] - before[0])
    last = after[after >= stop - WINDOW]
    final = (len(last) - 1) / (last[-1] - last[0])

    middle = 0.5 * (after[4:] + after[:-4])
    hz = 4.0 / (after[4:] - after[:-4])
    remaining = (final - hz) / (final - initial)
    inside = (remaining < 0.9) & (remaining > 0.1)
    if numpy.count_nonzero(inside) < 4:
        raise ModelError("the frequency does not settle after the fine switch")
    slope = numpy.polyfit(middle[inside], numpy.log(remaining[inside]), 1)[0]
    if slope >= 0:
        raise ModelError("the frequency moves away from its final value after the fine switch")
    return float(-1 / slope), initial, final


def settled_frequency(time_s, outp, outn, stop, drift, window=WINDOW):
    """Tank frequency over the window that ends at stop, and its change from the window before.

    A change over drift (Hz) means the frequency is still moving, and the
    reading is refused."""
    try:
        before = osc.tank_frequency(time_s, outp, outn, stop - 2 * window, stop - window)
        last = osc.tank_frequency(time_s, outp, outn, stop - window, stop)
    except (osc.OscError, measure.MeasureError) as error:
        raise ModelError(str(error)) from error
    if not (numpy.isfinite(before) and numpy.isfinite(last)):
        raise ModelError(f"the tank frequency before {stop * 1e9:.2f} ns is not finite")
    if abs(last - before) > drift:
        raise ModelError(f"the frequency still moves by {(last - before) / 1e6:+.4f} MHz a window "
                         f"before {stop * 1e9:.2f} ns, over the {drift / 1e6:g} MHz allowed")
    return float(last), float(last - before)


def local_lsb(low_hz, high_hz, low_units, high_units):
    """Fine unit in 1/GHz^2 from the settled frequencies at two fine codes.

    A fine unit adds capacitance, so the frequency must fall as units are
    switched in."""
    values = numpy.array([low_hz, high_hz], dtype=float)
    if not numpy.all(numpy.isfinite(values)) or numpy.any(values <= 0):
        raise ModelError("both frequencies of the local fit must be positive and finite")
    if high_units <= low_units:
        raise ModelError(f"the local fit needs more units at its upper code ({low_units}, {high_units})")
    if high_hz >= low_hz:
        raise ModelError(f"the frequency rises from {low_hz / 1e9:.6f} to {high_hz / 1e9:.6f} GHz "
                         f"as fine units are switched in")
    return float((1e18 / high_hz ** 2 - 1e18 / low_hz ** 2) / (high_units - low_units))


def local_fit(fitted, folder, codes, window=LOCAL_CODES):
    """Copy of fitted with the fine LSB and settling time measured about codes.

    Two DCO runs at the coarse code and fg start alike at fine - window
    (kept inside the bank), and one switches to fine + window after
    LOCAL_START. A direct run drifts alike at every code for tens of
    nanoseconds, so the step is read between the two runs at the same time,
    and only once it holds within LOCAL_DRIFT from the window before. The
    switch gives the settling time. The base moves so that the model passes
    through both readings, which the checks keep."""
    coarse, fine, fg = (int(value) for value in codes)
    if int(window) < 1:
        raise ModelError(f"a local window of {window} codes holds no step")
    low_code = int(numpy.clip(fine - int(window), 0, osc.FINE_CODES - 1))
    high_code = int(numpy.clip(fine + int(window), 0, osc.FINE_CODES - 1))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Held and switched runs of one length
    low, high = osc.code_levels(coarse, low_code, fg), osc.code_levels(coarse, high_code, fg)
    runs = {"held": [("low", low, LOCAL_START + LOCAL_SEGMENT)],
            "switched": [("low", low, LOCAL_START), ("high", high, LOCAL_SEGMENT)]}
    readings, waves = {}, {}
    stop = osc.START + LOCAL_START + LOCAL_SEGMENT
    for name, segments in runs.items():
        osc.simulate(segments, folder, f"fit_local_{name}")
        waves[name] = ngspice.read_wrdata(folder / f"fit_local_{name}" / "waves.txt", osc.SAVED)
        try:
            readings[name] = [osc.tank_frequency(waves[name]["time"], waves[name]["outp"], waves[name]["outn"],
                                                 end - LOCAL_WINDOW, end)
                              for end in (stop - LOCAL_WINDOW, stop)]
        except (osc.OscError, measure.MeasureError) as error:
            raise ModelError(str(error)) from error
    steps = numpy.subtract(readings["held"], readings["switched"])
    if not numpy.all(numpy.isfinite(steps)):
        raise ModelError("a local reading is not finite")
    if abs(steps[1] - steps[0]) > LOCAL_DRIFT:
        raise ModelError(f"the local step still moves by {(steps[1] - steps[0]) / 1e6:+.4f} MHz a window "
                         f"before {stop * 1e9:.2f} ns, over the {LOCAL_DRIFT / 1e6:g} MHz allowed")

    switch = osc.START + LOCAL_START
    switched = waves["switched"]
    tau, _, _ = settling_time(switched["time"], switched["outp"], switched["outn"], switch + 0.2e-9,
                              switch - WINDOW, stop)
    low_hz, high_hz = readings["held"][1], readings["switched"][1]
    lsb = local_lsb(low_hz, high_hz, osc.fine_units(low_code), osc.fine_units(high_code))
    local = local_adjust(fitted, codes, low_hz, high_hz, lsb, tau, (low_code, high_code))
    local.checks.update(local_step_drift_hz=float(steps[1] - steps[0]))
    return local


def local_adjust(fitted, codes, low_hz, high_hz, lsb, tau, local_codes):
    """fitted with its fine unit at fg set to lsb, its base through both readings, and tau.

    The checks keep both readings, local_hz by code."""
    coarse, _, fg = codes
    low_code, high_code = local_codes
    local = replace(fitted, unit=lsb - fitted.unit_slope * fg, fine_tau=tau, checks=dict(fitted.checks))
    measured = [1e18 / low_hz ** 2, 1e18 / high_hz ** 2]
    modelled = [local.inverse(coarse, low_code, fg), local.inverse(coarse, high_code, fg)]
    local.base += float(numpy.mean(numpy.subtract(measured, modelled)))
    local.checks.update(local_lsb_hz=(low_hz - high_hz) / (osc.fine_units(high_code) - osc.fine_units(low_code)),
                        local_codes=local_codes, local_fine_tau=tau,
                        local_hz={int(low_code): float(low_hz), int(high_code): float(high_hz)})
    return local


def scaled_lsb(fitted, codes, factor):
    """Copy of fitted with its fine unit scaled by factor at every fg, running at its own frequency at codes.

    The base moves so that the frequency at codes stays, so a run from
    codes starts as the fitted model does and differs only in its LSB."""
    if not numpy.isfinite(factor) or factor <= 0:
        raise ModelError(f"cannot scale the fine unit by {factor}")
    scaled = replace(fitted, unit=fitted.unit * factor, unit_slope=fitted.unit_slope * factor,
                     unit_curve=fitted.unit_curve * factor, checks=dict(fitted.checks))
    scaled.base += fitted.inverse(*codes) - scaled.inverse(*codes)
    if scaled.base <= 0:
        raise ModelError(f"the base of a fine unit scaled by {factor:g} is not positive")
    return scaled


# ------------------------------------------------------------------------------
# Code table from the oscillator bench's method
# ------------------------------------------------------------------------------
GIGA_SQUARED = 1e18                          # 1/Hz^2 to 1/GHz^2
CHECK_CODES  = (0, osc.FINE_CODES // 2, osc.FINE_CODES - 1)


def check_bank(bank):
    """The oscillator bench's band, fg, offset, group weights and coarse step, or ModelError."""
    missing = {"band", "fg", "offset", "coarse", "fine", "step_hz"} - set(bank)
    if missing:
        raise ModelError(f"the oscillator table lacks {', '.join(sorted(missing))}")
    band, fg = bank["band"], bank["fg"]
    if not isinstance(band, (int, numpy.integer)) or not 0 <= band < osc.COARSE_CODES:
        raise ModelError(f"band {band!r} is not a coarse code")
    if not isinstance(fg, (int, numpy.integer)) or not 0 <= fg < 16:
        raise ModelError(f"fg {fg!r} is not a fine-gain code")
    needed = {FG_LOW, FG_HIGH, int(fg)}
    if not needed <= set(bank["fine"]):
        raise ModelError(f"the oscillator table holds fine weights at fg {sorted(bank['fine'])}, "
                         f"not at {sorted(needed)}")
    groups = [("coarse", bank["coarse"], osc.COARSE_LINES)] + \
             [(f"fine at fg {code}", weights, osc.FINE_LINES) for code, weights in bank["fine"].items()]
    for name, weights, lines in groups:
        if set(weights) != set(lines):
            raise ModelError(f"the {name} weights do not name every line of the bank")
        if not all(numpy.isfinite(value) and value > 0 for value in weights.values()):
            raise ModelError(f"every {name} weight must be positive and finite")
    for name in ("offset", "step_hz"):
        if not (numpy.isfinite(bank[name]) and bank[name] > 0):
            raise ModelError(f"the oscillator table's {name} must be positive and finite, not {bank[name]}")


def bank_frequency(bank, coarse, fine, fg):
    """Frequency (Hz) of a code from the oscillator bench's own group weights."""
    inverse = bank["offset"] + \
        sum(bank["coarse"][line] for line, on in osc.coarse_lines(coarse).items() if on) + \
        sum(bank["fine"][fg][line] for line, on in osc.fine_lines(fine).items() if on)
    return float(inverse ** -0.5)


def table_fit(bank):
    """Fit's bank parameters from the oscillator bench's group weights.

    Each coarse bit keeps its own weight. A fine unit is the whole fine
    bank's weight over its 127 units at each fg measured, so fine 0 and
    127 hold exactly, and the unit's law is the curve through those fg codes
    (the line through two), exact at the chosen fg. The table's offset holds
    at every fg, since fine 0 leaves every well at flo."""
    check_bank(bank)
    fg = int(bank["fg"])
    codes = sorted(bank["fine"])
    units = [sum(bank["fine"][code].values()) / osc.fine_units(osc.FINE_CODES - 1) * GIGA_SQUARED
             for code in codes]
    law = numpy.polyfit(numpy.subtract(codes, fg), units, min(2, len(codes) - 1))
    curve, slope, at_fg = [0.0] * (3 - len(law)) + [float(value) for value in law]
    lowest = min(at_fg + slope * (code - fg) + curve * (code - fg) ** 2 for code in range(16))
    if lowest <= 0:
        raise ModelError(f"the fine unit's law through fg {codes} falls to {lowest:.3g} within fg 0 to 15")
    return dict(base=bank["offset"] * GIGA_SQUARED, base_slope=0.0,
                weights=[bank["coarse"][line] * GIGA_SQUARED for line in osc.COARSE_LINES],
                unit=at_fg - slope * fg, unit_slope=slope, unit_curve=curve,
                band=int(bank["band"]), fg=fg, coarse_step=float(bank["step_hz"]))


def table_error(fitted, bank, codes=CHECK_CODES):
    """Largest difference (Hz) of the fitted table from the oscillator bench's on the band at its fg."""
    return max(abs(fitted.frequency(fitted.band, code, fitted.fg) -
                   bank_frequency(bank, fitted.band, code, fitted.fg)) for code in codes)


def check_rule(fitted):
    """The fitted table must give its own fg and coarse step by the fine_cal rule on its band."""
    fg, step = band_gain(fitted.frequency, fitted.band)
    if fg != fitted.fg or abs(step - fitted.coarse_step) > 1e3:
        raise ModelError(f"the fitted table gives fg {fg} and a coarse step of {step / 1e6:.4f} MHz, "
                         f"the oscillator table fg {fitted.fg} and {fitted.coarse_step / 1e6:.4f} MHz")


# ------------------------------------------------------------------------------
# Fine settling run
# ------------------------------------------------------------------------------
def fine_deck(band, fg, vdd, card=".ic", inner=".nodeset"):
    """Direct run from the operating point of band at fine 0 and fg, every fine line on at FINE_START."""
    before = osc.code_levels(band, 0, fg)
    after = osc.code_levels(band, osc.FINE_CODES - 1, fg)
    switch, edge = FINE_START * 1e9, (FINE_START + osc.EDGE) * 1e9
    lines = [".options method=trap noopiter klu", *osc.blocks(vdd), "* code lines through kit inverters"]
    for line in osc.COARSE_LINES + osc.FINE_LINES + osc.GAIN_LINES:
        first, last = (1 - before[line]) * vdd, (1 - after[line]) * vdd
        lines += [f"v{line} in_{line} 0 pwl(0 {first:g} {switch:.4f}n {first:g} {edge:.4f}n {last:g})",
                  f"x{line} in_{line} 0 0 vlogic vlogic {line} sky130_fd_sc_hd__inv_1",
                  f"cw_{line} {line} 0 {osc.LINE_WIRE}"]
    lines += ["", f"ikick outn outp pwl(0 0 20p {osc.KICK} 70p {osc.KICK} 90p 0)",
              osc.well_start("xdco.", vdd, before, None, card, inner), "",
              ".control", "set num_threads=1", "save v(outp) v(outn)",
              f"tran 1p {(FINE_START + FINE_AFTER) * 1e9:.4f}n 0 {ngspice.MAX_STEP * 1e12:g}p",
              "wrdata waves.txt v(outp) v(outn)", "rusage all", ".endc"]
    return "\n".join(lines)


def fine_reading(time_s, outp, outn, switch=FINE_START, stop=FINE_START + FINE_AFTER):
    """Time constant, frequencies before and after, and last drift of a fine switch at switch.

    The frequency after the switch is read only once it moves by at most
    FINE_SHARE of the step from one window to the next."""
    tau, initial, final = settling_time(time_s, outp, outn, switch + 0.2e-9, switch - WINDOW, stop)
    final, drift = settled_frequency(time_s, outp, outn, stop, FINE_SHARE * abs(initial - final))
    return dict(tau=tau, initial_hz=initial, final_hz=final, drift_hz=drift)


def fine_settling(folder, band, fg):
    """Fine settling from one direct run that switches every fine line on, and its CPU seconds."""
    vdd = _vdd()
    folder = Path(folder) / "fit_fine"
    text = osc.run_started("fit_fine", lambda card, inner: fine_deck(band, fg, vdd, card, inner), folder)
    seconds, _ = ngspice.cpu_seconds(text)
    waves = ngspice.read_wrdata(folder / "waves.txt", ["outp", "outn"])
    return {**fine_reading(waves["time"], waves["outp"], waves["outn"]), "cpu": seconds}


# ------------------------------------------------------------------------------
# Divider runs
# ------------------------------------------------------------------------------
def divider_speed(folder, low=3.0e9, high=6.0e9, steps=4):
    """Highest input frequency that ckbuf and divq divide in quadrature, by bisection."""
    vdd = _vdd()

    def divides(frequency):
        stop = divq.SWEEP_CYCLES / frequency + 3e-9
        ngspice.run("fit_divq", divq.deck(frequency, stop, [None], vdd), Path(folder) / "fit_divq")
        data = divq.waves(Path(folder) / "fit_divq", 1)
        return quadrature.divides(data["time"], data["i0"], data["q0"], vdd / 2, stop / 2, 1 / frequency)

    if not divides(low):
        raise ModelError(f"the divider fails at {low / 1e9:.2f} GHz")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if divides(middle):
            low = middle
        else:
            high = middle
    return low


RESTART_DECK = """\
* restart of div16 from the reference pin, one clock phase
vdd    vdd     0       {vdd}
vss    vss     0       0
vref   ref_src 0       pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rref   ref_src ref     50
vclk   clk_src 0       pulse(0 {vdd} {phase} 40p 40p 272.5p 625p)
rclk   clk_src clk_in  100
varm   arm_src 0       pwl(0 0 9n 0 9.1n {vdd} 19n {vdd} 19.1n 0)
rarm   arm_src arm_in  100
xclkb  clk_in  vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_2
xarmb  arm_in  vss vss vdd vdd arm sky130_fd_sc_hd__buf_2
xpd    vdd vss ref fb fbb early refo bbpd
xdiv   vdd vss clk refo arm fb fbb s7 s6 s5 s4 s3 s2 s1 s0 div16
xle    early   vss vss vdd vdd early_n sky130_fd_sc_hd__inv_1
xlr    refo    vss vss vdd vdd logic_ck sky130_fd_sc_hd__inv_1
.ic v(xdiv.j0_s)=0 v(xdiv.j1_s)=0 v(xdiv.j2_s)=0 v(xdiv.j3_s)=0
+   v(xdiv.j4_s)={vdd} v(xdiv.j5_s)={vdd} v(xdiv.j6_s)={vdd} v(xdiv.j7_s)={vdd}
+   v(xdiv.r1_s)={vdd} v(xdiv.r2_s)={vdd}
.options method=trap
.control
set num_threads=1
tran 1p 30n 0 6.25p
wrdata restart.txt v(ref) v(refo) v(clk) v(fb)
rusage all
.endc
"""


def restart_run(folder, phase=375e-12):
    """Capture, count and delay of the div16 restart from one run.

    The clk phase puts the reference edge well clear of the synchroniser's
    setup window, so the capturing edge is the first clk edge after refo and
    capture is taken as the reference pin to refo delay."""
    vdd = _vdd()
    body = f'.include "{SC_HD}"\n' + RESTART_DECK.format(vdd=vdd, phase=f"{phase:.4e}")
    ngspice.run("fit_restart", body, Path(folder) / "fit_restart")
    waves = ngspice.read_wrdata(Path(folder) / "fit_restart" / "restart.txt", ["ref", "refo", "clk", "fb"])
    half = vdd / 2
    ref = measure.crossings(waves["time"], waves["ref"], half)
    refo = measure.crossings(waves["time"], waves["refo"], half)
    clk = measure.crossings(waves["time"], waves["clk"], half)
    fb = measure.crossings(waves["time"], waves["fb"], half)

    edge = ref[ref > 10e-9][0]
    taken = refo[refo > edge][0]
    first = clk[clk > taken][0]
    falls = measure.crossings(waves["time"], waves["fb"], half, edge="fall")
    fall = falls[falls > edge + 2e-9][0]
    rise = fb[fb > fall][0]
    period = float(numpy.median(numpy.diff(clk)))
    count = int(numpy.floor((rise - first) / period)) + 1
    delay = rise - clk[clk <= rise][-1]
    return dict(capture=float(taken - edge), count=count, delay=float(delay),
                first_error=float(rise - edge - REF_PERIOD))


# ------------------------------------------------------------------------------
# Detector run
# ------------------------------------------------------------------------------
BBPD_DECK = """\
* decision, window and delay of the transistor bbpd
.param shift = 0
.param preset = 1
vdd    vdd     0       {vdd}
vss    vss     0       0
vref   ref_src 0       pulse(0 {vdd} 1n 100p 100p 0.9n 2n)
rref   ref_src ref     50
vin    in_src  0       pwl(0 {{vdd*preset}} 1.8n {{vdd*preset}} 1.84n 0 {{3n+shift-20p}} 0 {{3.04n+shift-20p}} {{vdd}})
rin    in_src  in_drv  100
xin    in_drv  vss vss vdd vdd in_n sky130_fd_sc_hd__inv_1
xinb   in_n    vss vss vdd vdd in sky130_fd_sc_hd__inv_1
{detector}
xle    early   vss vss vdd vdd early_n sky130_fd_sc_hd__inv_1
xlr    refo    vss vss vdd vdd logic_ck sky130_fd_sc_hd__inv_1
.options method=trap
.tran 1p 5n 0 1p
.control
set num_threads=1

{body}rusage all
.endc
"""

BBPD_SEARCH = """\
* fb well before and well after the reference edge
foreach side -600e-12 600e-12
  alterparam shift = $side
  alterparam preset = 0
  reset
  run
  let half = v(vdd)[0] / 2
  meas tran lead_level find v(early) at=4.8n
  let fit_side_ps = ($side) / 1p
  let fit_level = lead_level / v(vdd)[0]
  print fit_side_ps fit_level
  if ($side) lt 0
    let lead_high = lead_level gt half
    set polarity_high = "$&lead_high"
  end
end

* bisection on the edge from preset 1 over the whole span, then from
* preset 0 near the first edge
set low = -600e-12
set high = 600e-12
set start = 1
{bisection}
let low_near = middle - {bracket}
let high_near = middle + {bracket}
set low = "$&low_near"
set high = "$&high_near"
set start = 0
{near}
"""

BBPD_BISECTION = """\
repeat {steps}
  let middle = ($low + $high) / 2
  set shifted = "$&middle"
  alterparam shift = $shifted
  alterparam preset = $start
  reset
  run
  let half = v(vdd)[0] / 2
  meas tran decision find v(early) at=4.8n
  let leading = 1 - abs((decision gt half) - $polarity_high)
  if leading gt 0.5
    set low = $shifted
  else
    set high = $shifted
  end
end
let middle = ($low + $high) / 2
let fit_start = $start
let fit_edge_ps = middle / 1p
print fit_start fit_edge_ps"""

BBPD_DELAY = """\
* delay at 5 ps from the threshold, and the fb and ref pin crossings there
alterparam shift = {delay_shift}
alterparam preset = {delay_preset}
reset
run
let half = v(vdd)[0] / 2
meas tran t_ref when v(ref)=half rise=2
meas tran t_fb when v(fb)=half rise=1 td=2n
meas tran t_out when v(early)=half cross=1 td=t_ref
meas tran t_in when v(in)=half rise=1 td=2n
let fit_delay_ps = (t_out - t_ref) / 1p
let fit_fb_ps = (t_fb - t_ref) / 1p
let fit_stage_ps = (t_fb - t_in - (t_ref - 3.05n)) / 1p
print fit_delay_ps fit_fb_ps fit_stage_ps
"""

# ------------------------------------------------------------------------------
# Detector wiring from the top netlist
# ------------------------------------------------------------------------------
TOP_NETLIST = ROOT / "top/ilmlock.spice"
TOP_CELL    = "ilmlock"
STAGE       = "div16_output"
STAGE_PORTS = ["vdd", "vss", "in", "fb", "fbb"]
BBPD_PORTS  = ["vdd", "vss", "ref", "fb", "fbb", "early", "refo"]


@dataclass
class Subcircuit:
    ports:     list
    instances: list                              # (name, nodes, subcircuit) of each x line


def subcircuits(text):
    """Ports and subcircuit instances of every subcircuit in a netlist, by name, in lower case."""
    statements = []
    for raw in text.lower().splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise ModelError("the netlist opens with a continuation line")
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)

    found, inside = {}, None
    for statement in statements:
        words = statement.split()
        if words[0] == ".subckt":
            if inside is not None or len(words) < 2:
                raise ModelError(f"cannot read the subcircuit line {statement[:60]!r}")
            inside = words[1]
            found[inside] = Subcircuit([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            inside = None
        elif inside is not None and words[0].startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            if not positional:
                raise ModelError(f"instance {words[0]} in {inside} names no subcircuit")
            found[inside].instances.append((words[0], positional[:-1], positional[-1]))
    if inside is not None:
        raise ModelError(f"subcircuit {inside} has no .ends")
    return found


def detector_wiring(netlist=None, top=None):
    """Outputs of div16's output stage that reach the bbpd's fb and fbb inputs.

    The instances come from the top netlist and the subcircuits from the
    cell netlist that signoff passes. ("fb", "fbb") is the straight wiring,
    ("fbb", "fb") a swapped one."""
    netlist = Path(netlist or os.environ.get("SIGNOFF_NETLIST", ""))
    top = Path(top or TOP_NETLIST)
    for path in (netlist, top):
        if not path.is_file():
            raise ModelError(f"the netlist {path} does not exist")
    cells = subcircuits(netlist.read_text())
    tops = subcircuits(top.read_text())
    if TOP_CELL not in tops:
        raise ModelError(f"{top} holds no subcircuit {TOP_CELL}")
    for name, ports in (("bbpd", BBPD_PORTS), (STAGE, STAGE_PORTS)):
        if name not in cells:
            raise ModelError(f"{netlist} holds no subcircuit {name}")
        if cells[name].ports != ports:
            raise ModelError(f"{name} has ports {' '.join(cells[name].ports)}, not {' '.join(ports)}")

    def joined(name, nodes, ports, cell):
        if len(nodes) != len(ports):
            raise ModelError(f"{name} gives {cell} {len(nodes)} nodes for its {len(ports)} ports")
        return dict(zip(ports, nodes))

    # Top nets that each output of the stage drives, directly or through one cell
    driven, stages = {}, 0
    for name, nodes, cell in tops[TOP_CELL].instances:
        if cell == STAGE:
            pins = joined(name, nodes, STAGE_PORTS, cell)
            outer = {node: node for node in nodes}
        elif cell in cells:
            inner = [instance for instance in cells[cell].instances if instance[2] == STAGE]
            if not inner:
                continue
            if len(inner) > 1:
                raise ModelError(f"{cell} holds {len(inner)} instances of {STAGE}")
            pins = joined(f"{cell}.{inner[0][0]}", inner[0][1], STAGE_PORTS, STAGE)
            outer = joined(name, nodes, cells[cell].ports, cell)
        else:
            continue
        stages += 1
        for pin in ("fb", "fbb"):
            if pins[pin] not in outer:
                raise ModelError(f"{STAGE}'s {pin} in {cell} leaves on no port of {cell}")
            driven.setdefault(outer[pins[pin]], []).append(pin)
    if stages != 1:
        raise ModelError(f"{top} reaches {stages} instances of {STAGE}, not one")

    detectors = [instance for instance in tops[TOP_CELL].instances if instance[2] == "bbpd"]
    if len(detectors) != 1:
        raise ModelError(f"{top} holds {len(detectors)} instances of bbpd, not one")
    inputs = joined(detectors[0][0], detectors[0][1], BBPD_PORTS, "bbpd")
    wiring = []
    for port in ("fb", "fbb"):
        pins = driven.get(inputs[port], [])
        if len(pins) != 1:
            raise ModelError(f"the bbpd's {port} input, net {inputs[port]}, takes {len(pins)} outputs of {STAGE}")
        wiring.append(pins[0])
    if sorted(wiring) != ["fb", "fbb"]:
        raise ModelError(f"both bbpd inputs take {STAGE}'s {wiring[0]}")
    return tuple(wiring)


def detector_lines(wiring, source, ground):
    """Output stage driven from source and the bbpd, wired as the top netlist wires them."""
    if wiring is None or sorted(wiring) != ["fb", "fbb"]:
        raise ModelError(f"no detector wiring from the top netlist: {wiring}")
    return [f"xout vdd {ground} {source} fb fbb {STAGE}",
            f"xpd vdd {ground} ref {wiring[0]} {wiring[1]} early refo bbpd"]


def bbpd_run(folder, steps=14, near_steps=7, bracket=4e-12):
    """Decision sign, threshold, window, delay and wiring of the transistor bbpd.

    fb and fbb come from div16's output stage, driven from in, and reach the
    bbpd's inputs as the top netlist wires them. fb is the stage's own fb.
    The window is the span between the thresholds found from each preset of
    early. The threshold from preset 0 is searched within bracket of the one
    from preset 1, at a finer step than the first search over 1.2 ns, and an
    edge found at the bracket's end is refused."""
    vdd = _vdd()
    wiring = detector_wiring()
    detector = "\n".join(detector_lines(wiring, "in", "vss"))

    # A first pass finds the threshold, a second the delay 5 ps before it.
    def deck(body):
        return f'.include "{SC_HD}"\n' + BBPD_DECK.format(vdd=vdd, detector=detector, body=body)

    search = BBPD_SEARCH.format(bisection=BBPD_BISECTION.format(steps=steps),
                                near=BBPD_BISECTION.format(steps=near_steps), bracket=f"{bracket:.4e}")
    text = ngspice.run("fit_bbpd", deck(search), Path(folder) / "fit_bbpd", minutes=20)
    found = _printed(text)
    sides = dict(zip(found.get("fit_side_ps", []), found.get("fit_level", [])))
    edges = dict(zip(found.get("fit_start", []), found.get("fit_edge_ps", [])))
    if set(sides) != {-600.0, 600.0} or set(edges) != {0.0, 1.0}:
        raise ModelError("the bbpd run printed too few figures")
    resolution = 2 * bracket / 2 ** near_steps * 1e12
    if abs(abs(edges[0.0] - edges[1.0]) - bracket * 1e12) < resolution:
        raise ModelError(f"the bbpd's threshold from preset 0 lies {bracket * 1e12:g} ps or more from "
                         f"the one from preset 1, outside the search")
    early_when_leading = sides[-600.0] > 0.5
    late_when_lagging = sides[600.0] < 0.5
    if early_when_leading != late_when_lagging:
        raise ModelError("the bbpd gives one decision for fb on either side of the reference")

    # shift is the in edge against the reference edge at the pin; a leading
    # fb has a negative shift.
    threshold_shift = 0.5 * (edges[0.0] + edges[1.0]) * 1e-12
    window = abs(edges[1.0] - edges[0.0]) * 1e-12
    # 5 ps before the threshold fb leads, and fb low at the first edge gives
    # the other decision, so early switches whatever its sign.
    polarity = 1 if early_when_leading else -1
    body = BBPD_DELAY.format(delay_shift=f"{threshold_shift - 5e-12:.4e}", delay_preset=0)
    text = ngspice.run("fit_bbpd_delay", deck(body), Path(folder) / "fit_bbpd", minutes=20)
    found = _printed(text)
    latency = found["fit_delay_ps"][-1] * 1e-12
    fb_at_threshold = found["fit_fb_ps"][-1] * 1e-12 + 5e-12
    return dict(polarity=polarity, threshold=-fb_at_threshold, window=window, latency=latency,
                output_delay=found["fit_stage_ps"][-1] * 1e-12, wiring=wiring)


def _printed(text):
    """Every value printed under each name in a log, in order."""
    found = {}
    for name, value in ngspice.FIGURE.findall(text):
        if ngspice.NUMBER.fullmatch(value):
            found.setdefault(name.lower(), []).append(float(value))
    return found


# ------------------------------------------------------------------------------
# fit()
# ------------------------------------------------------------------------------
def side_runs(folder, divider):
    """Detector, restart and divider-speed runs in turn, and each one's CPU seconds."""
    cpu = {}

    def timed(name, function, *arguments):
        began = _child_cpu()
        result = function(*arguments)
        cpu[name] = _child_cpu() - began
        return result

    detector = timed("fit_bbpd", bbpd_run, folder)
    restart = timed("fit_restart", restart_run, folder)
    speed = timed("fit_divq", divider_speed, folder) if divider else None
    return detector, restart, speed, cpu


def fit(folder, divider=True):
    """Fit at the corner of the environment from short block runs.

    The code table comes from the oscillator bench's method and the fine
    settling time from one direct run. divider=False leaves out the
    divider-speed search, for decks that do not limit band search, and
    leaves divider_hz at None and coarse_floor at 0."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    began = _child_cpu()

    # Run the detector, restart and divider runs in a worker process beside
    # the DCO runs. Each process then reaps only its own ngspice runs, so the
    # CPU seconds of every run are its own.
    with ProcessPoolExecutor(max_workers=WORKERS, mp_context=multiprocessing.get_context("fork")) as pool:
        side = pool.submit(side_runs, folder, divider)
        try:
            bank = osc.dco_fit(folder)
        except osc.OscError as error:
            raise ModelError(f"oscillator table: {error}") from error
        table = table_fit(bank)
        fine = fine_settling(folder, table["band"], table["fg"])
        detector, restart, speed, side_cpu = side.result()

    result = Fit(**table, fine_tau=fine["tau"], capture=restart["capture"], count=restart["count"],
                 delay=restart["delay"], **detector, divider_hz=speed, coarse_floor=0)
    result.coarse_floor = coarse_floor(result)
    check_rule(result)

    cpu = {**bank["cpu"], "fit_fine": fine["cpu"], **side_cpu}
    span = {code: result.frequency(result.band, 0, code) - result.frequency(result.band, 127, code)
            for code in (FG_LOW, FG_HIGH, result.fg)}
    result.checks.update(table_error_hz=table_error(result, bank), span_low_hz=span[FG_LOW],
                         span_high_hz=span[FG_HIGH], span_fit_hz=span[result.fg],
                         span_direct_hz=fine["initial_hz"] - fine["final_hz"],
                         fine_drift_hz=abs(fine["drift_hz"]),
                         restart_first_error_ps=restart["first_error"] * 1e12,
                         fit_cpu_by_run=cpu, fit_cpu_s=_child_cpu() - began)
    return result


def coarse_floor(fitted):
    """Lowest coarse code whose top frequency at any fg the divider still divides, 0 with no divider speed."""
    if fitted.divider_hz is None:
        return 0
    for coarse in range(osc.COARSE_CODES):
        if max(fitted.frequency(coarse, 0, fg) for fg in range(16)) <= fitted.divider_hz:
            return coarse
    raise ModelError(f"no band lies below the divider's {fitted.divider_hz / 1e9:.3f} GHz")


# ==============================================================================
# Loop decks
# ==============================================================================
COARSE_LINES = osc.COARSE_LINES
FINE_LINES   = osc.FINE_LINES
GAIN_LINES   = osc.GAIN_LINES
BANK_LINES   = COARSE_LINES + FINE_LINES + GAIN_LINES
STATE_LINES  = [f"s{bit}" for bit in range(7, -1, -1)]
GEAR_LINES   = [f"gear{bit}" for bit in range(3, -1, -1)]
EDGE_VECTORS = {"transistor": ["ref", "fb", "fbphase"], "model": ["fbphase"]}
SLOW_VECTORS = BANK_LINES + GEAR_LINES + ["locked", "failure", "arm"]


def bits(value, width):
    return [(int(value) >> bit) & 1 for bit in range(width - 1, -1, -1)]


def reference_edges(cycles, phase_error=0.0, first=STEP_EDGE):
    """Rising edge times of the reference source, delayed by phase_error from edge first on."""
    edges = FIRST_EDGE + REF_PERIOD * numpy.arange(cycles + 1, dtype=float)
    edges[first:] += phase_error
    return edges


def modulated_edges(start, cycles, tones, peak=TONE_PEAK, settle=0):
    """Edges with a sinusoidal phase of peak seconds, one tone after another.

    Each tone runs for its own count of cycles, starting from zero phase, and
    the first settle cycles are unmodulated."""
    edges = [FIRST_EDGE + REF_PERIOD * index for index in range(start + settle)]
    spans = []
    for frequency, count in tones:
        first = len(edges)
        for index in range(count):
            nominal = FIRST_EDGE + REF_PERIOD * (first + index)
            edges.append(nominal + peak * numpy.sin(2 * numpy.pi * frequency * (nominal - FIRST_EDGE - REF_PERIOD * first)))
        spans.append((frequency, first, first + count))
    edges += [FIRST_EDGE + REF_PERIOD * len(edges) + REF_PERIOD * index for index in range(cycles)]
    return numpy.asarray(edges), spans


def reference_lines(edges, vdd):
    """Reference pin through 50 ohm and the reference phase, from the same edges."""
    points = [(0.0, 0.0)]
    for rise in edges:
        fall = rise + REF_PERIOD / 2
        points += [(rise - REF_EDGE / 2, 0.0), (rise + REF_EDGE / 2, vdd),
                   (fall - REF_EDGE / 2, vdd), (fall + REF_EDGE / 2, 0.0)]
    pin = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    phase = [(0.0, -edges[0] / REF_PERIOD)] + [(t, index) for index, t in enumerate(edges)]
    phase.append((edges[-1] + REF_PERIOD, len(edges)))
    ramp = " ".join(f"{t:.6e} {v:.9g}" for t, v in phase)
    return [f"vref refsource 0 pwl({pin})", "rref refsource ref 50",
            f"vphase refphase 0 pwl({ramp})"]


def loop_deck(fitted, edges, codes, detector="transistor", use_preset=1, hold_gear=0,
              start_phase=0.0, delay=None, polarity=None, library=logic.LIBRARY, step=None,
              after_tracking=None, after_locked=None):
    """Deck body of the behavioural loop with the logic through d_cosim.

    detector "transistor" drives the transistor bbpd through div16's output
    stage, wired as the fit read it from the top netlist, and logic outputs
    reach the model through kit buffers and model outputs the logic through
    kit inverters. detector "model" takes the fitted behavioural detector
    and joins the logic without boundary cells, the model giving the
    complemented levels itself, because the cells cost most of the run's
    time and add only delays well inside a cycle.

    With after_tracking set, the run stops that many reference cycles after
    the filter reaches the tracking gear, or at the last edge, and with
    after_locked set, that many cycles after the lock flag rises."""
    vdd = _vdd()
    coarse, fine, fg = codes
    stop = edges[-1] + REF_PERIOD / 4
    boundary = detector == "transistor"
    if detector not in ("transistor", "model"):
        raise ModelError(f"no detector {detector!r}")
    if after_tracking is not None and after_locked is not None:
        raise ModelError("a run stops after the tracking gear or after lock, not both")
    after = (("gear3", after_tracking) if after_tracking is not None else
             ("locked", after_locked) if after_locked is not None else None)
    step = step or (SETTLE_STEP if boundary else MODEL_STEP)
    reset = edges[RESET_EDGE] + REF_PERIOD / 2
    reset_wave = f"pwl(0 0 {reset:.6e} 0 {reset + REF_EDGE:.6e} {vdd})"

    lines = [".control", f"pre_osdi {_osdi()}", ".endc", f"vdd vdd 0 {vdd}", *reference_lines(edges, vdd)]
    if boundary:
        lines += [f'.include "{SC_HD}"',
                  f"vreset reset_source 0 {reset_wave}",
                  "xreset reset_source 0 0 vdd vdd reset_n sky130_fd_sc_hd__buf_2",
                  "xtie 0 0 vdd vdd tie_hi tie_lo sky130_fd_sc_hd__conb_1"]
    else:
        lines += [f"vreset reset_n 0 {reset_wave}", f"vhigh tie_hi 0 {vdd}", "vlow tie_lo 0 0"]

    # Model of the DCO and dividers. The transistor output stage and the
    # reference pin add their own delays, which the fitted delay holds already.
    delay = fitted.delay if delay is None else delay
    if boundary:
        delay -= fitted.output_delay
    suffix = "" if boundary else "_n"
    outputs = ["ti", "tq", "fbin", *STATE_LINES]
    ports = [f"{name}{suffix}" if name != "fbin" else name for name in outputs]
    lines += ["", "* DCO and dividers",
              "ndco vdd 0 sleep " + " ".join(BANK_LINES) + " refphase arm " + " ".join(ports[:3])
              + " " + " ".join(ports[3:]) + " fbphase dco_fit",
              fitted.dco_card(start_phase=start_phase, delay=delay) + f" invert={0 if boundary else 1}", ""]

    # Detector
    if boundary:
        lines += ["* Transistor detector through div16's output stage, wired as in the top netlist",
                  *detector_lines(fitted.wiring, "fbin", "0"), ""]
    else:
        lines += ["* Fitted detector", "nbb vdd 0 refphase fbphase early_n refo_n bbpd_fit",
                  fitted.bbpd_card(polarity=polarity) + " invert=1", "rfb fbin fb 1k", "cfb fb 0 1f", ""]

    # Logic and its boundary
    driven = {"coarse": COARSE_LINES, "fine_unary": FINE_LINES[:31], "fine_binary": FINE_LINES[31:],
              "fine_gain": GAIN_LINES, "fast": ["fast"], "arm": ["arm"], "sleep": ["sleep"]}
    if boundary:
        lines.append("* Logic boundary")
        for names in driven.values():
            for name in names:
                lines.append(f"xbuf_{name} logic_{name} 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2")
        for name in ["refo", "early", "ti", "tq", *STATE_LINES]:
            lines.append(f"xinv_{name} {name} 0 0 vdd vdd {name}_n sky130_fd_sc_hd__inv_1")

    # The behavioural DCO has no fhi, so fast drives only its wire.
    lines.append(f"cw_fast fast 0 {osc.LINE_WIRE}")

    tie = {0: "tie_lo", 1: "tie_hi"}
    inputs = {"ref_n": "refo_n", "early_n": "early_n", "reset_n": "reset_n",
              "state_n": [f"{name}_n" for name in STATE_LINES], "ti_n": "ti_n", "tq_n": "tq_n",
              "preset_coarse": [tie[b] for b in bits(coarse, 5)],
              "preset_fine": [tie[b] for b in bits(fine, 7)],
              "preset_gain": [tie[b] for b in bits(fg, 4)],
              "use_preset": tie[use_preset], "hold_gear": tie[hold_gear],
              "coarse_floor": [tie[b] for b in bits(fitted.coarse_floor, 5)]}
    prefix = "logic_" if boundary else ""
    outputs = {port: [f"{prefix}{name}" for name in names] for port, names in driven.items()}
    outputs.update(gear=GEAR_LINES, locked="locked", failure="failure")
    lines += ["", logic.cosim_lines(inputs, outputs, library=library, supply=vdd)]

    # Run
    saved = " ".join(f"v({name})" for name in EDGE_VECTORS[detector] + SLOW_VECTORS)
    edge_vectors = " ".join(f"v({name})" for name in EDGE_VECTORS[detector])
    slow_vectors = " ".join(f"v({name})" for name in SLOW_VECTORS)
    lines += [".options method=trap klu bypass=1",
              f".save {saved}",
              ".control",
              "set num_threads=1",
              *([] if after is None else [f"stop when v({after[0]}) > {vdd / 2}"]),
              f"tran 1n {stop:.6e} 0 {step:.4e}",
              *([] if after is None else [
                  "let reached = time[length(time) - 1]",
                  f"if reached < {stop - REF_PERIOD:.6e}",
                  f"  let ending = reached + {after[1] * REF_PERIOD + REF_PERIOD / 2:.6e}",
                  '  set ending = "$&ending"',
                  "  delete all",
                  "  stop when time > $ending",
                  "  resume",
                  "end"]),
              "rusage all",
              f"wrdata edges.txt {edge_vectors}",
              f"linearize {slow_vectors}",
              f"wrdata slow.txt {slow_vectors}",
              ".endc"]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Run and its series
# ------------------------------------------------------------------------------
@dataclass
class Run:
    edges:    numpy.ndarray      # reference edges at the source
    ref:      numpy.ndarray      # reference pin crossings
    fb:       numpy.ndarray      # fb crossings
    error_ps: numpy.ndarray      # t_fb - t_ref at each reference edge of the phase record
    slow:     dict
    cpu_s:    float
    points:   int


def run_loop(name, body, folder, edges, vdd, detector, minutes=30):
    """Run a loop deck and read its edges, edge errors and slow lines.

    The waveform files are removed once read, since a long run writes tens
    of megabytes."""
    folder = Path(folder)
    text = ngspice.run(name, body, folder, minutes=minutes)
    seconds, points = ngspice.cpu_seconds(text)
    fast = ngspice.read_wrdata(folder / "edges.txt", EDGE_VECTORS[detector])
    slow = ngspice.read_wrdata(folder / "slow.txt", SLOW_VECTORS)
    for wave in ("edges.txt", "slow.txt"):
        (folder / wave).unlink()
    if detector == "transistor":
        ref = measure.crossings(fast["time"], fast["ref"], vdd / 2)
        fb = measure.crossings(fast["time"], fast["fb"], vdd / 2)
    else:
        ref = fb = None
    edges = edges[edges < fast["time"][-1]]
    phase = numpy.interp(edges, fast["time"], fast["fbphase"])
    error = -wrap(phase - numpy.arange(len(edges))) * REF_PERIOD * 1e12
    return Run(edges, ref, fb, error, slow, seconds, points)


def wrap(cycles):
    return (numpy.asarray(cycles) + 0.5) % 1.0 - 0.5


def lines_at(slow, times, vdd):
    """Bank codes, gear and flags at the given times."""
    index = numpy.clip(numpy.searchsorted(slow["time"], times), 0, len(slow["time"]) - 1)
    level = {name: (slow[name][index] > vdd / 2).astype(int) for name in SLOW_VECTORS}
    coarse = sum(level[name] << (4 - position) for position, name in enumerate(COARSE_LINES))
    fine = sum(level[name] * osc.FINE_GROUPS[name] for name in FINE_LINES)
    fg = sum(level[name] << (3 - position) for position, name in enumerate(GAIN_LINES))
    gear = sum(level[name] << (3 - position) for position, name in enumerate(GEAR_LINES))
    return {"coarse": coarse, "fine": fine, "fg": fg, "gear": gear,
            "locked": level["locked"], "failure": level["failure"], "arm": level["arm"]}


def tracking_cycles(gear):
    """Reference cycles at the end of a series spent in the tracking gear."""
    count = 0
    for value in numpy.asarray(gear)[::-1]:
        if value != logic.TRACKING_GEAR:
            break
        count += 1
    return count


# ==============================================================================
# Figures
# ==============================================================================
def lock_time(times, error_ps, band=LOCK_BAND, window=WINDOW_64):
    """Time of the first edge from which every edge error stays within band
    of the mean of the last window edges."""
    times = numpy.asarray(times, dtype=float)
    error_ps = numpy.asarray(error_ps, dtype=float)
    if times.ndim != 1 or times.shape != error_ps.shape or len(times) < window:
        raise measure.MeasureError(f"need equal series of at least {window} edges")
    if not (numpy.all(numpy.isfinite(times)) and numpy.all(numpy.isfinite(error_ps))):
        raise measure.MeasureError("the series hold a non-finite value")
    outside = numpy.nonzero(numpy.abs(error_ps - numpy.mean(error_ps[-window:])) > band)[0]
    if len(outside) and outside[-1] >= len(times) - window:
        return None
    return float(times[outside[-1] + 1] if len(outside) else times[0])


def band_jitter_ps(error_ps, low=JITTER_LOW, high=JITTER_HIGH, rate=1 / REF_PERIOD):
    """rms of an edge-error series (ps) over low to high, from its spectrum.

    The series is sampled once a reference cycle, so high may reach half the
    rate. Bins from low to high are summed by Parseval's relation."""
    error_ps = numpy.asarray(error_ps, dtype=float)
    if error_ps.ndim != 1 or len(error_ps) < 16 or not numpy.all(numpy.isfinite(error_ps)):
        raise measure.MeasureError("the edge error must be a finite series of 16 values or more")
    if not 0 <= low < high <= rate / 2:
        raise measure.MeasureError(f"band {low:g} to {high:g} Hz is empty or above half the rate")
    count = len(error_ps)
    spectrum = numpy.fft.rfft(error_ps - numpy.mean(error_ps))
    power = numpy.abs(spectrum) ** 2 / count ** 2
    power[1:(count + 1) // 2] *= 2
    frequency = numpy.fft.rfftfreq(count, 1 / rate)
    inside = (frequency >= low) & (frequency <= high) & (frequency > 0)
    return float(numpy.sqrt(numpy.sum(power[inside])))


def tone_gain(times, input_s, output_s, frequency):
    """Size of the output tone over the input tone at frequency, by least squares.

    A constant and a slope are fitted beside the tone, so a frequency offset
    and the static phase do not leak into it."""
    times = numpy.asarray(times, dtype=float)
    columns = [numpy.sin(2 * numpy.pi * frequency * times), numpy.cos(2 * numpy.pi * frequency * times),
               numpy.ones_like(times), times - times.mean()]
    basis = numpy.column_stack(columns)
    sizes = []
    for series in (input_s, output_s):
        series = numpy.asarray(series, dtype=float)
        if series.shape != times.shape or not numpy.all(numpy.isfinite(series)):
            raise measure.MeasureError("the tone series must be finite and as long as the times")
        solution = numpy.linalg.lstsq(basis, series, rcond=None)[0]
        sizes.append(numpy.hypot(solution[0], solution[1]))
    if sizes[0] <= 0:
        raise measure.MeasureError("the input holds no tone at that frequency")
    return sizes[1] / sizes[0]


def bandwidth_hz(frequencies, gains):
    """Frequency where the jitter transfer falls through 1/sqrt(2), interpolated in log frequency.

    The crossing taken is the last one from above to below, so a peaking
    response is read past its peak."""
    frequencies = numpy.asarray(frequencies, dtype=float)
    gains = numpy.asarray(gains, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != gains.shape or len(frequencies) < 2:
        raise measure.MeasureError("need equal series of two points or more")
    if numpy.any(numpy.diff(frequencies) <= 0) or numpy.any(frequencies <= 0) or not numpy.all(numpy.isfinite(gains)):
        raise measure.MeasureError("frequencies must rise and gains be finite")
    level = 1 / numpy.sqrt(2)
    above = gains >= level
    falls = numpy.nonzero(above[:-1] & ~above[1:])[0]
    if len(falls) == 0:
        raise measure.MeasureError("the transfer does not fall through -3 dB inside the tones")
    index = falls[-1]
    share = (gains[index] - level) / (gains[index] - gains[index + 1])
    return float(numpy.exp(numpy.log(frequencies[index]) + share * numpy.log(frequencies[index + 1] / frequencies[index])))


# ==============================================================================
# Settling run and step response
# ==============================================================================
def settle(fitted, folder, coarse, fine, fg, phase_error_s, cycles=SETTLE_CYCLES, library=logic.LIBRARY):
    """Settling run from preset codes with the transistor bbpd, until 64 cycles in the tracking gear.

    The reference is delayed by phase_error_s from the first in-step edge on.
    The run ends 65 cycles after the filter reaches the tracking gear, or
    after cycles reference cycles. Figures come from the transistor fb and
    the reference pin."""
    vdd = _vdd()
    folder = Path(folder)
    edges = reference_edges(cycles, phase_error_s)
    body = loop_deck(fitted, edges, (coarse, fine, fg), detector="transistor", library=library,
                     after_tracking=WINDOW_64 + 1)
    run = run_loop("settle", body, folder, edges, vdd, "transistor", minutes=40)

    error = measure.phase_error_series(run.ref, run.fb)
    paired_ref, _ = measure.pair_edges(run.ref, run.fb)
    state = lines_at(run.slow, paired_ref - 1e-9, vdd)
    last = slice(-WINDOW_64, None)
    return {
        "lock_error_ps":   measure.lock_error_ps(run.ref, run.fb, WINDOW_64),
        "freq_error_ppm":  measure.freq_error_ppm(run.ref, run.fb, WINDOW_64),
        "tracking_cycles": tracking_cycles(state["gear"]),
        "coarse":          int(state["coarse"][-1]),
        "fine":            int(state["fine"][-1]),
        "fine_mean":       float(numpy.mean(state["fine"][last])),
        "fg":              int(state["fg"][-1]),
        "locked":          int(state["locked"][-1]),
        "error_ps":        error,
        "cpu_s":           run.cpu_s,
        "time_points":     run.points,
    }


def natural_first_error(fitted, frequency, start_phase=0.0, edge=RESTART_EDGE):
    """First feedback edge after the restart on reference edge edge, less that edge plus one period.

    The DCO runs at frequency from time 0 with its phase at start_phase
    (DCO cycles), as in the model."""
    taken = FIRST_EDGE + REF_PERIOD * edge
    clk = 0.5 * (start_phase + frequency * taken)
    origin = numpy.floor(clk + 0.5 * frequency * fitted.capture) + 1
    rise = (origin + fitted.count - 1 - 0.5 * start_phase) / (0.5 * frequency) + fitted.delay
    return float(rise - taken - REF_PERIOD)


def next_shift(shift, miss):
    """Reference shift for the next placement run from the last shift and its first edge's miss (s).

    Moving the reference from the first edge in step on moves that edge's
    error one for one the other way, since the feedback edge itself comes
    before any decision that the shift could change."""
    if not (numpy.isfinite(shift) and numpy.isfinite(miss)):
        raise ModelError(f"cannot place the first edge from a shift of {shift} s and a miss of {miss} s")
    return float(shift + miss)


def step_edges(cycles, shift_s, step_s, step_cycle):
    """Reference edges moved shift_s from the first edge in step on, and step_s more from step_cycle edges later."""
    edges = reference_edges(cycles, shift_s)
    edges[STEP_EDGE + step_cycle:] += step_s
    return edges


def step_response(fitted, folder, codes, first_error_s, step_s, step_cycle, cycles=10, library=logic.LIBRARY):
    """Model edge errors t_fb - t_ref (s) from the first edge in step, step_cycle + cycles of them.

    The model runs as fitted from codes, and hold_gear = 1 keeps the
    acquisition gear, as in the transistor run. The reference moves from the
    first in-step edge on so that this edge's error is first_error_s, and by
    step_s more at step_cycle, counted in reference edges from the first
    in-step edge, so the first step_cycle values come before the step."""
    vdd = _vdd()
    folder = Path(folder)
    frequency = fitted.frequency(*codes)
    total = STEP_EDGE + step_cycle + cycles + 1

    # A short run to the first edge in step finds the shift. The bank lines
    # settle from their operating-point levels after time 0, so the phase at
    # the restart runs ahead of the steady frequency's (by 400 ps of fb at
    # ff_n40C_1v89), and the prediction alone misses.
    shift = natural_first_error(fitted, frequency) - first_error_s
    for attempt in range(FIRST_RUNS):
        short = attempt == 0
        edges = step_edges(STEP_EDGE + 1 if short else total, shift, step_s, step_cycle)
        body = loop_deck(fitted, edges, codes, detector="transistor", hold_gear=1, library=library,
                         step=STEP_RUN_STEP)
        run = run_loop("place" if short else "step", body, folder, edges, vdd, "transistor", minutes=20)
        paired_ref, paired_fb = measure.pair_edges(run.ref, run.fb)
        error = paired_fb - paired_ref
        first = int(numpy.argmin(numpy.abs(paired_ref - edges[STEP_EDGE])))
        miss = error[first] - first_error_s
        if not short and abs(miss) <= FIRST_TOLERANCE:
            break
        shift = next_shift(shift, miss)
    else:
        raise ModelError(f"the model's first edge in step misses {first_error_s * 1e12:.1f} ps by "
                         f"{miss * 1e12:.1f} ps after {FIRST_RUNS} runs")
    series = error[first:first + step_cycle + cycles]
    if len(series) != step_cycle + cycles:
        raise ModelError(f"the model's step run holds {len(series)} edges from the first in step, "
                         f"not {step_cycle + cycles}")

    # information, not judged
    state = lines_at(run.slow, paired_ref[first:first + step_cycle + cycles] + SAMPLE_DELAY, vdd)
    print(f"* model first edge error in step: {error[first] * 1e12:.1f} ps, asked {first_error_s * 1e12:.1f} ps, "
          f"reference moved {shift * 1e12:.1f} ps")
    print(f"* model DCO at codes {tuple(int(code) for code in codes)}: {frequency / 1e9:.6f} GHz")
    print("* model fine code from the first edge in step: " + " ".join(str(value) for value in state["fine"]))
    return series


# ==============================================================================
# Model bench
# ==============================================================================
def cold_lock(fitted, folder, stop=COLD_STOP, polarity=None, library=logic.LIBRARY):
    """Band search, calibration and lock from reset with the fitted detector and its polarity.

    The run ends COLD_AFTER_LOCK cycles after the lock flag rises, or at stop."""
    vdd = _vdd()
    edges = reference_edges(int(round(stop / REF_PERIOD)))
    body = loop_deck(fitted, edges, (*fitted.preset(), fitted.fg), detector="model", use_preset=0,
                     polarity=polarity, library=library, after_locked=COLD_AFTER_LOCK)
    run = run_loop("cold", body, folder, edges, vdd, "model", minutes=30)
    state = lines_at(run.slow, run.edges - 1e-9, vdd)
    return {"lock_s": lock_time(run.edges, run.error_ps), "error_ps": run.error_ps, "state": state,
            "stop_s": float(run.edges[-1]), "cpu_s": run.cpu_s, "time_points": run.points}


def tones():
    """(frequency, cycles) of each modulation tone."""
    return [(frequency, max(TONE_LEAST, int(numpy.ceil(TONE_PERIODS / (frequency * REF_PERIOD)))))
            for frequency in TONES_HZ]


def tracking(fitted, folder, library=logic.LIBRARY):
    """Limit cycle in the tracking gear, then the jitter transfer at each tone."""
    vdd = _vdd()
    edges, spans = modulated_edges(0, 20, tones(), peak=TONE_PEAK, settle=TRACK_SETTLE + TRACK_CYCLES)
    nominal = FIRST_EDGE + REF_PERIOD * numpy.arange(len(edges))
    body = loop_deck(fitted, edges, (*fitted.preset(), fitted.fg), detector="model", library=library)
    run = run_loop("tracking", body, folder, edges, vdd, "model", minutes=40)
    state = lines_at(run.slow, edges - 1e-9, vdd)

    record = slice(TRACK_SETTLE, TRACK_SETTLE + TRACK_CYCLES)
    if numpy.any(state["gear"][record] != logic.TRACKING_GEAR):
        raise ModelError(f"the loop is not in the tracking gear over cycles {TRACK_SETTLE} to "
                         f"{TRACK_SETTLE + TRACK_CYCLES}")
    limit_cycle = band_jitter_ps(run.error_ps[record])

    gains = []
    for frequency, first, last in spans:
        skip = first + int(numpy.ceil(1 / (frequency * REF_PERIOD)))
        inside = slice(min(skip, last - TONE_LEAST // 2), last)
        moved = edges[inside] - nominal[inside]
        output = moved + run.error_ps[inside] * 1e-12
        gains.append(tone_gain(nominal[inside], moved, output, frequency))
    return {"limit_cycle_ps": limit_cycle, "gains": gains, "state": state,
            "error_ps": run.error_ps, "cpu_s": run.cpu_s, "time_points": run.points}


def random_jitter(fitted, folder, bandwidth):
    """Random jitter of the noise budget on the fitted band and fg (estimate), and its CPU by run.

    The noise module's kick and noise runs are taken at the fitted band and
    fg, which also spares its band run, with NOISE_POINTS bias points."""
    from ilmlock import noise

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    estimate = fitted.frequency(fitted.band, noise.FINE_CODE, fitted.fg)
    waves, isf, period, first_kick, kick_cpu = noise.kick_run(folder, fitted.band, fitted.fg, estimate)
    points = noise.bias_points(waves, period, first_kick, count=NOISE_POINTS)
    parts, transfers, _, noise_cpu = noise.noise_run(folder, fitted.band, fitted.fg, points, 1 / period)
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    budget = noise.assemble(1 / period, isf, numpy.arange(NOISE_POINTS) / NOISE_POINTS, parts, transfers,
                            netlist, cpu=kick_cpu + noise_cpu)
    return budget.random_jitter_ps(bandwidth), {"kicks": kick_cpu, "noise": noise_cpu}


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    began = time.process_time()
    fitted = fit(folder / "fit")
    preset = fitted.preset()
    figures = {"fit_band": fitted.band, "fit_fg": fitted.fg, "fit_fine_tau_ns": fitted.fine_tau * 1e9,
               "fit_coarse_step_mhz": fitted.coarse_step / 1e6, "fit_restart_count": fitted.count,
               "fit_capture_ps": fitted.capture * 1e12, "fit_delay_ps": fitted.delay * 1e12,
               "fit_bbpd_polarity": fitted.polarity, "fit_bbpd_threshold_ps": fitted.threshold * 1e12,
               "fit_bbpd_window_ps": fitted.window * 1e12, "fit_bbpd_latency_ps": fitted.latency * 1e12,
               "fit_divider_ghz": fitted.divider_hz / 1e9, "fit_coarse_floor": fitted.coarse_floor,
               "fit_span_low_mhz": fitted.checks["span_low_hz"] / 1e6,
               "fit_span_high_mhz": fitted.checks["span_high_hz"] / 1e6,
               "fit_output_delay_ps": fitted.output_delay * 1e12,
               "fit_table_error_mhz": fitted.checks["table_error_hz"] / 1e6,
               "fit_drift_mhz": fitted.checks["fine_drift_hz"] / 1e6,
               "fit_cpu_s": fitted.checks["fit_cpu_s"]}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"* fit span at fg {fitted.fg}: {fitted.checks['span_fit_hz'] / 1e6:.3f} MHz in the fitted table, "
          f"{fitted.checks['span_direct_hz'] / 1e6:.3f} MHz in the fine settling run")
    print("* fit CPU by run (s): " + ", ".join(f"{tag} {seconds:.0f}"
                                               for tag, seconds in fitted.checks["fit_cpu_by_run"].items()))
    print(f"* preset for 3.2 GHz: coarse {preset[0]}, fine {preset[1]}, fg {fitted.fg}, "
          f"{fitted.frequency(*preset, fitted.fg) / 1e9:.6f} GHz in the fitted table")

    print(f"* bbpd wiring from the top netlist: its fb input takes {fitted.wiring[0]}, its fbb input "
          f"{fitted.wiring[1]}, and the fitted polarity is {fitted.polarity:+d} (+1 when early means fb leads)")

    # Cold lock with the fitted detector, whatever its polarity
    cold = cold_lock(fitted, folder / "cold")
    print(f"cold_cpu_s = {cold['cpu_s']:.1f}")
    print(f"cold_time_points = {cold['time_points']}")
    print(f"cold_stop_us = {cold['stop_s'] * 1e6:.4g}")
    if cold["lock_s"] is None:
        print(f"* cold lock: the edge error never stays within {LOCK_BAND:g} ps of its final mean "
              f"within {cold['stop_s'] * 1e6:.4g} us, so cold_lock_us is not given")
    else:
        print(f"cold_lock_us = {cold['lock_s'] * 1e6:.4g}")
    last = {name: int(values[-1]) for name, values in cold["state"].items()}
    print("* cold lock ends at coarse {coarse}, fine {fine}, fg {fg}, gear {gear}, "
          "locked {locked}, failure {failure}".format(**last))
    if "--cold" in argv:
        return 0

    # Leave out the tracking and noise runs after a cold lock that never
    # locked, since the jitter rows then fail beside cold_lock and the faults
    # rerun this bench at every corner.
    if cold["lock_s"] is None:
        print("* tracking record, bandwidth and random jitter not run: the loop did not lock from cold, so "
              "limit_cycle_ps, bandwidth_mhz, random_jitter_ps and jitter_ps are not given")
        print(f"bench_cpu_s = {bench_cpu(began):.1f}")
        return 0

    # Tracking gear: limit cycle and jitter transfer
    found = tracking(fitted, folder / "tracking")
    print(f"limit_cycle_ps = {found['limit_cycle_ps']:.4g}")
    for (frequency, _), gain in zip(tones(), found["gains"]):
        print(f"* jitter transfer at {frequency / 1e6:g} MHz: {20 * numpy.log10(gain):+.2f} dB")
    frequencies = [frequency for frequency, _ in tones()]
    if found["gains"][0] < 1 / numpy.sqrt(2):
        bandwidth = None
        print(f"* bandwidth not given: the transfer is already below -3 dB at the lowest tone, "
              f"{frequencies[0] / 1e6:g} MHz")
    elif found["gains"][-1] >= 1 / numpy.sqrt(2):
        bandwidth = None
        print(f"* bandwidth not given: the transfer is still above -3 dB at the highest tone, "
              f"{frequencies[-1] / 1e6:g} MHz")
    else:
        bandwidth = bandwidth_hz(frequencies, found["gains"])
        print(f"bandwidth_mhz = {bandwidth / 1e6:.4g}")
    print(f"tracking_cpu_s = {found['cpu_s']:.1f}")
    print(f"tracking_time_points = {found['time_points']}")

    # The random estimate takes the design bandwidth where none was measured.
    random, random_cpu = random_jitter(fitted, folder / "noise", bandwidth or 2e6)
    print(f"random_jitter_ps = {random:.4g}")
    print(f"random_kicks_cpu_s = {random_cpu['kicks']:.1f}")
    print(f"random_noise_cpu_s = {random_cpu['noise']:.1f}")
    print(f"* random jitter is an estimate from the noise budget at band {fitted.band}, fg {fitted.fg}, "
          f"{NOISE_POINTS} bias points, DCO noise alone")
    jitter = float(numpy.hypot(found["limit_cycle_ps"], random))
    print(f"jitter_ps = {jitter:.4g}")

    print(f"bench_cpu_s = {bench_cpu(began):.1f}")
    return 0


def bench_cpu(began):
    """CPU seconds of the bench and its runs since began (process time)."""
    return time.process_time() - began + _child_cpu()


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (ModelError, logic.LogicError, measure.MeasureError, ngspice.SimulationError, osc.OscError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        sys.exit(1)

# ==============================================================================
# settling.py: DCO frequency drift after a fine-bank switch
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy

from ilmlock import measure, ngspice, osc

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
# One unary group (4 LSB) switches on at mid-bank, on the band and fine gain
# where the slow corner showed the drift.
BAND     = 6
FG       = 9
BEFORE   = 60
AFTER    = 64

SWITCH   = 16e-9            # tank started and its bias settled
SETTLE   = 10e-9            # one reference cycle after the switch
WINDOW   = 3.5e-9           # crossings fitted for one frequency
STOP     = SWITCH + 17.5e-9
MIN_EDGES = 8
MIN_STEP = 10e3             # Hz, a tenth of the smallest LSB

# Save only the tank, so the run writes little.
SAVED    = ["outp", "outn"]


class SettlingError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------
def check_edges(edges):
    """Rising crossing times as a finite, strictly increasing array."""
    try:
        edges = numpy.asarray(edges, dtype=float)
    except (TypeError, ValueError) as error:
        raise SettlingError(f"the edge record is not numeric: {error}") from error
    if edges.ndim != 1 or len(edges) < 2 * MIN_EDGES:
        raise SettlingError("the edge record needs one time per cycle and at least two windows of cycles")
    if not numpy.all(numpy.isfinite(edges)) or numpy.any(numpy.diff(edges) <= 0):
        raise SettlingError("the edge record holds a non-finite time or does not rise")
    return edges


def window_frequency(edges, start, stop):
    """Frequency from a straight-line fit of the edges inside [start, stop]."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < MIN_EDGES:
        raise SettlingError(f"only {len(inside)} edges between {start:.4g} and {stop:.4g} s")
    slope = numpy.polyfit(numpy.arange(len(inside)), inside, 1)[0]
    return 1.0 / slope


def drift_lsb(edges, switch_s, codes, settle_s=SETTLE, window_s=WINDOW):
    """Frequency still to come at settle_s after a switch of codes LSB, in LSB.

    The step is the last window's frequency against the window before the
    switch, and the LSB is that step over the codes switched. The drift is
    the last window against the window that starts settle_s after the
    switch. It is positive when the frequency is still moving in the step's
    direction and negative when it has overshot.
    """
    edges = check_edges(edges)
    if not isinstance(codes, (int, numpy.integer)) or codes == 0:
        raise SettlingError(f"the switch must move a whole number of codes, not {codes!r}")
    settled_start = switch_s + settle_s
    end_start = edges[-1] - window_s
    if end_start < settled_start + window_s:
        raise SettlingError("the record ends before a window after the settled one")

    before = window_frequency(edges, switch_s - window_s, switch_s)
    settled = window_frequency(edges, settled_start, settled_start + window_s)
    end = window_frequency(edges, end_start, edges[-1])
    step = end - before
    if abs(step) < MIN_STEP:
        raise SettlingError(f"the switch moved the frequency by only {step:.4g} Hz")
    return float((end - settled) / step * abs(codes))


def drift_fit(edges, switch_s, start_s=2e-9, window_s=2.5e-9, spacing_s=1e-9,
              taus=numpy.geomspace(0.3e-9, 300e-9, 200)):
    """Final frequency, amplitude and time constant of one exponential after a switch.

    Frequencies in windows of window_s, one every spacing_s from start_s after
    the switch, are fitted with f_end + amplitude exp(-(t - switch) / tau).
    The amplitude is given at the switch.
    """
    edges = check_edges(edges)
    starts = numpy.arange(switch_s + start_s, edges[-1] - window_s, spacing_s)
    if len(starts) < 4:
        raise SettlingError("too few windows after the switch for a fit")
    middle = starts + window_s / 2 - switch_s
    values = numpy.array([window_frequency(edges, start, start + window_s) for start in starts])
    best = None
    for tau in taus:
        basis = numpy.column_stack([numpy.ones_like(middle), numpy.exp(-middle / tau)])
        coefficients, *_ = numpy.linalg.lstsq(basis, values, rcond=None)
        residual = float(numpy.sum((basis @ coefficients - values) ** 2))
        if best is None or residual < best[0]:
            best = (residual, coefficients, tau)
    _, (final, amplitude), tau = best
    return float(final), float(amplitude), float(tau)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def well_start(levels, fhi_v, vdd):
    """Start of every varactor well at its line's level, as .ic.

    A nodeset start overflows the varactor model's cosh at the first step
    under ngbehavior=hsa, and an initial condition does not.
    """
    values = []
    for group in osc.FINE_LINES:
        level = fhi_v if levels[group] else vdd
        for side in "pn":
            values += [f"v(xdco.m{group}{side})={level:g}", f"v(xdco.xv{group}{side}.p2)={level:g}"]
    return ".ic " + " ".join(values)


def line_drivers(first, second, switch_s, vdd):
    """Code lines: tie cells for the lines that hold, kit inverters for those that switch."""
    lines = ["* code lines"]
    for line in osc.COARSE_LINES + osc.FINE_LINES + osc.GAIN_LINES:
        if first[line] == second[line]:
            high, low = (line, f"open_{line}") if first[line] else (f"open_{line}", line)
            lines.append(f"xt{line} 0 0 vlogic vlogic {high} {low} sky130_fd_sc_hd__conb_1")
        else:
            start, stop = (1 - first[line]) * vdd, (1 - second[line]) * vdd
            lines += [f"v{line} in_{line} 0 pwl(0 {start:g} {switch_s * 1e9:.4f}n {start:g} "
                      f"{(switch_s + osc.EDGE) * 1e9:.4f}n {stop:g})",
                      f"x{line} in_{line} 0 0 vlogic vlogic {line} sky130_fd_sc_hd__inv_1"]
        lines.append(f"cw_{line} {line} 0 {osc.LINE_WIRE}")
    return lines


def op_deck(levels, vdd):
    """Operating point at fine code 0 of the run's band, for fhi."""
    start = {**levels, **osc.fine_lines(0)}
    lines = [".options noopiter klu", *osc.blocks(vdd), *line_drivers(start, start, 1e-9, vdd),
             osc.well_nodesets("xdco.", vdd),
             ".control", "set num_threads=1", "op", "let fhi_v = v(fhi)", "print fhi_v", "rusage all", ".endc"]
    return "\n".join(lines)


def settling_deck(first, second, fhi_v, vdd, switch_s=SWITCH, stop_s=STOP, extra=(), saved=SAVED):
    """One transient from the first code levels, switched to the second at switch_s.

    extra holds lines that a probe adds, such as a node held by a source.
    """
    lines = [".options method=trap noopiter klu", *osc.blocks(vdd), *line_drivers(first, second, switch_s, vdd),
             f"ikick outn outp pwl(0 0 20p {osc.KICK} 70p {osc.KICK} 90p 0)",
             well_start(first, fhi_v, vdd), *extra]
    probes = " ".join(f"v({node})" for node in saved)
    lines += [".control", "set num_threads=1", f"save {probes}",
              f"tran 1p {stop_s * 1e9:.4f}n 0 {ngspice.MAX_STEP * 1e12:g}p",
              f"wrdata waves.txt {probes}", "rusage all", ".endc"]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
def fhi_level(levels, folder, vdd):
    text = ngspice.run("settling_op", op_deck(levels, vdd), folder=folder, minutes=10)
    found = ngspice.measures(text)
    if "fhi_v" not in found:
        raise SettlingError("the operating point printed no fhi")
    return found["fhi_v"], ngspice.cpu_seconds(text)[0]


def run(folder=None, band=BAND, before=BEFORE, after=AFTER, fg=FG, extra=(), saved=SAVED, switch_s=SWITCH,
        stop_s=STOP):
    """Drift after 10 ns in LSB, the record's edges and CPU seconds at the current corner."""
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", ".")) / "settling"
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    first, second = osc.code_levels(band, before, fg), osc.code_levels(band, after, fg)

    fhi_v, op_seconds = fhi_level(first, folder, vdd)
    deck = settling_deck(first, second, fhi_v, vdd, switch_s, stop_s, extra, saved)
    text = ngspice.run("settling", deck, folder=folder, minutes=20)
    seconds, _ = ngspice.cpu_seconds(text)
    waves = ngspice.read_wrdata(folder / "waves.txt", saved)
    edges = measure.crossings(waves["time"], waves["outp"] - waves["outn"], 0.0)
    return drift_lsb(edges, switch_s, after - before), edges, waves, op_seconds + seconds


def main():
    try:
        drift, edges, _, seconds = run()
        final, amplitude, tau = drift_fit(edges, SWITCH)
        step = final - window_frequency(edges, SWITCH - WINDOW, SWITCH)
    except (ngspice.SimulationError, measure.MeasureError, osc.OscError, SettlingError) as error:
        print(f"settling run failed: {error}", file=sys.stderr)
        return 1
    print(f"drift_lsb = {drift:.4g}")
    print(f"cpu_s = {seconds:.4g}")
    print(f"* fine {BEFORE} to {AFTER} on band {BAND} at fg {FG}: step {step / 1e6:.4f} MHz, "
          f"fitted drift {amplitude / 1e6:.4f} MHz at the switch with a {tau * 1e9:.3g} ns time constant")
    return 0


if __name__ == "__main__":
    sys.exit(main())

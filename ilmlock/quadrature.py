# ==============================================================================
# quadrature.py: lag, ratio and duty of divider phases
# ==============================================================================

import numpy

from ilmlock.measure import MeasureError, crossings


# ------------------------------------------------------------------------------
# Edges after settling
# ------------------------------------------------------------------------------
def settled_edges(time, wave, level, start, edge="rise", least=3):
    """Crossings of level after start, at least `least` of them."""
    edges = crossings(time, wave, level, edge)
    edges = edges[edges >= start]
    if len(edges) < least:
        raise MeasureError(f"only {len(edges)} {edge} crossings of {level} after {start:g} s")
    return edges


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def quadrature_lags(time, leading, lag, level, start):
    """Delay from each rising edge of leading to the next rising edge of lag.

    Leading edges with no lag edge after them are dropped. A phase that leads
    instead of lagging shows as three quarters of a period, not as a negative
    figure.
    """
    leading_edges = settled_edges(time, leading, level, start)
    lag_edges = settled_edges(time, lag, level, start)

    index = numpy.searchsorted(lag_edges, leading_edges, side="right")
    keep = index < len(lag_edges)
    if numpy.count_nonzero(keep) < 2:
        raise MeasureError("fewer than two leading edges have a lagging edge after them")
    return lag_edges[index[keep]] - leading_edges[keep]


def divide_ratio(time, wave, level, start, input_period):
    """Mean output period over the input period."""
    if not input_period > 0:
        raise MeasureError(f"the input period must be positive, not {input_period}")
    edges = settled_edges(time, wave, level, start)
    return numpy.mean(numpy.diff(edges)) / input_period


def duty(time, wave, level, start):
    """Mean share of each period from a rising to the next falling edge."""
    rise = settled_edges(time, wave, level, start, "rise")
    fall = settled_edges(time, wave, level, start, "fall", least=2)
    index = numpy.searchsorted(fall, rise[:-1], side="right")
    keep = index < len(fall)
    if numpy.count_nonzero(keep) < 2:
        raise MeasureError("fewer than two whole periods after start")
    high = fall[index[keep]] - rise[:-1][keep]
    period = numpy.diff(rise)[keep]
    return numpy.mean(high / period)


def divides(time, leading, lag, level, start, input_period, tolerance=0.02):
    """True when leading runs at half the input rate and lag trails it by a quarter.

    A divider that has stopped, or counts by another ratio, gives False. Too few
    edges count as a failure to divide, since a stalled divider leaves none,
    but a garbled waveform still raises.
    """
    for wave in (leading, lag):
        wave = numpy.asarray(wave, dtype=float)
        if wave.shape != numpy.shape(time) or not numpy.all(numpy.isfinite(wave)):
            raise MeasureError("the waveforms must be finite and as long as the time axis")
    try:
        ratio = divide_ratio(time, leading, level, start, input_period)
        lags = quadrature_lags(time, leading, lag, level, start)
    except MeasureError:
        return False
    quarter = input_period / 2
    return abs(ratio - 2) <= 2 * tolerance and bool(numpy.all(numpy.abs(lags - quarter) <= 0.25 * quarter))

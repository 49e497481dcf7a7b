# ==============================================================================
# measure.py: edge times, frequency and lock figures from waveforms
# ==============================================================================

import numpy


class MeasureError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------
def crossings(time, wave, level, edge="rise"):
    """Times where wave crosses level, linearly interpolated between samples."""
    time = numpy.asarray(time, dtype=float)
    wave = numpy.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or len(time) < 2:
        raise MeasureError("time and wave must be equal one-dimensional arrays of two samples or more")
    if not numpy.all(numpy.isfinite(wave)) or numpy.any(numpy.diff(time) < 0):
        raise MeasureError("the waveform holds a non-finite value or runs backwards in time")

    above = wave > level
    if edge == "rise":
        index = numpy.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = numpy.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"edge must be rise or fall, not {edge}")

    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


def frequency(time, wave, level, start, stop=None):
    """Mean frequency from the first to the last rising crossing inside [start, stop]."""
    edges = crossings(time, wave, level)
    edges = edges[(edges >= start) & (edges <= (numpy.inf if stop is None else stop))]
    if len(edges) < 3:
        raise MeasureError(f"only {len(edges)} rising crossings of {level} in the window")
    return (len(edges) - 1) / (edges[-1] - edges[0])


# ------------------------------------------------------------------------------
# Edge pairing
# ------------------------------------------------------------------------------
def edge_list(edges, name):
    edges = numpy.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < 2:
        raise MeasureError(f"{name} edges must be a one-dimensional array of two edges or more")
    if not numpy.all(numpy.isfinite(edges)):
        raise MeasureError(f"{name} edges hold a non-finite time")
    if numpy.any(numpy.diff(edges) <= 0):
        raise MeasureError(f"{name} edges are not in increasing order")
    return edges


def pair_edges(ref_edges, fb_edges):
    """Each reference edge with the feedback edge nearest to it.

    Reference edges more than half a reference period outside the span of the
    feedback edges are dropped, so a run may start or stop between the two.
    Inside that span every reference edge is kept, so a slipped or missing
    feedback edge shows as an error near half a period."""
    ref = edge_list(ref_edges, "reference")
    fb = edge_list(fb_edges, "feedback")
    period = numpy.median(numpy.diff(ref))

    ref = ref[(ref >= fb[0] - period / 2) & (ref <= fb[-1] + period / 2)]
    if len(ref) == 0:
        raise MeasureError("no reference edge lies within the feedback edges")

    after = numpy.clip(numpy.searchsorted(fb, ref), 1, len(fb) - 1)
    before = after - 1
    nearest = numpy.where(numpy.abs(fb[after] - ref) < numpy.abs(ref - fb[before]), after, before)
    return ref, fb[nearest]


def phase_error_series(ref_edges, fb_edges):
    """Edge error e_k = t_fb - t_ref of every pair, in ps."""
    ref, fb = pair_edges(ref_edges, fb_edges)
    return (fb - ref) * 1e12


def last_pairs(ref_edges, fb_edges, count):
    """The last count pairs, which must hold exactly one feedback edge a reference edge."""
    ref, fb = pair_edges(ref_edges, fb_edges)
    if len(ref) < count:
        raise MeasureError(f"{len(ref)} edge pairs, fewer than the {count} needed")
    ref, fb = ref[-count:], fb[-count:]

    every = numpy.asarray(fb_edges, dtype=float)
    inside = numpy.count_nonzero((every >= fb[0]) & (every <= fb[-1]))
    if inside != count or numpy.any(numpy.diff(fb) <= 0):
        raise MeasureError(f"the last {count} reference cycles hold {inside} feedback edges, "
                           "so the divider count is wrong or an edge slipped")
    return ref, fb


# ------------------------------------------------------------------------------
# Lock figures
# ------------------------------------------------------------------------------
def lock_error_ps(ref_edges, fb_edges, cycles=64):
    """Largest |e_k - mean(e)| over the last cycles pairs, in ps."""
    ref, fb = last_pairs(ref_edges, fb_edges, cycles)
    error = (fb - ref) * 1e12
    return float(numpy.max(numpy.abs(error - numpy.mean(error))))


def frequency_offset_ppm(ref_edges, fb_edges, cycles=64):
    """Signed DCO frequency error over the last cycles reference cycles, in ppm.

    The least-squares slope s of e_k over the cycles + 1 last pairs is the
    feedback period minus the reference period, so the DCO runs at
    T/(T + s) of its target. Positive means the DCO is fast."""
    ref, fb = last_pairs(ref_edges, fb_edges, cycles + 1)
    period = (ref[-1] - ref[0]) / cycles
    slope = numpy.polyfit(numpy.arange(cycles + 1), fb - ref, 1)[0]
    return float((period / (period + slope) - 1) * 1e6)


def freq_error_ppm(ref_edges, fb_edges, cycles=64):
    """Size of the DCO frequency error over the last cycles reference cycles, in ppm."""
    return abs(frequency_offset_ppm(ref_edges, fb_edges, cycles))


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------
def power_mw(time, current, vdd, start, stop):
    """Mean power in mW over [start, stop], trapezoidal.

    current is the current that the supply delivers, positive when it sources
    power (pass -i(vdd) for an ngspice voltage source). vdd is a level or a
    waveform on the same time points. A negative mean power raises, since it
    means the current's sign is swapped."""
    time = numpy.asarray(time, dtype=float)
    current = numpy.asarray(current, dtype=float)
    vdd = numpy.broadcast_to(numpy.asarray(vdd, dtype=float), current.shape) \
        if numpy.ndim(vdd) == 0 else numpy.asarray(vdd, dtype=float)
    if time.ndim != 1 or len(time) < 2 or current.shape != time.shape or vdd.shape != time.shape:
        raise MeasureError("time, current and vdd must be equal one-dimensional arrays of two samples or more")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(current)) and numpy.all(numpy.isfinite(vdd))):
        raise MeasureError("time, current or vdd holds a non-finite value")
    if numpy.any(numpy.diff(time) < 0):
        raise MeasureError("time runs backwards")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start} to {stop} is empty or outside {time[0]} to {time[-1]}")

    inside = (time > start) & (time < stop)
    points = numpy.concatenate([[start], time[inside], [stop]])
    power = numpy.interp(points, time, current * vdd)
    mean = numpy.sum((power[1:] + power[:-1]) / 2 * numpy.diff(points)) / (stop - start)
    if mean < 0:
        raise MeasureError(f"mean power {mean * 1e3:.3g} mW is negative, so the current's sign is swapped")
    return float(mean * 1e3)

# ==============================================================================
# banks.py: band figures of the DCO's coarse and fine banks
# ==============================================================================

import numpy

from ilmlock.measure import MeasureError

COARSE_CODES = 32
FINE_CODES   = 128
MID_CODE     = 64
NEAR_STEPS   = 4


# ------------------------------------------------------------------------------
# Table checks
# ------------------------------------------------------------------------------
def code_table(table):
    """The frequency table as a checked 32 x 128 array in Hz, [coarse][fine]."""
    table = numpy.asarray(table, dtype=float)
    if table.shape != (COARSE_CODES, FINE_CODES):
        raise MeasureError(f"the code table is {table.shape}, not {COARSE_CODES} x {FINE_CODES}")
    if not numpy.all(numpy.isfinite(table)) or numpy.any(table <= 0):
        raise MeasureError("the code table holds a non-finite or non-positive frequency")
    return table


# ------------------------------------------------------------------------------
# Coarse steps
# ------------------------------------------------------------------------------
def coarse_steps(table):
    """Step from each band to the next at mid code, in Hz (31 values)."""
    table = code_table(table)
    return table[:-1, MID_CODE] - table[1:, MID_CODE]


def band_coarse_step(table):
    """Coarse step of each band, the larger of its steps to either neighbour at mid code.

    The fine range must bridge the gap on both sides of a band, so the larger
    gap is the one that counts. The end bands have one neighbour each."""
    steps = coarse_steps(table)
    if numpy.any(steps <= 0):
        raise MeasureError(f"the coarse step at mid code is not positive after band {int(numpy.argmin(steps))}")
    below = numpy.concatenate([steps, [steps[-1]]])
    above = numpy.concatenate([[steps[0]], steps])
    return numpy.maximum(below, above)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def band_figures(table, low=3.12e9, high=3.28e9):
    """Range, overlap, fine step and span figures of a [coarse][fine] table in Hz.

    A band reaches the window when its lowest to highest frequency meets low to
    high. The fine figures are taken over those bands only. The coarse step is
    the mean of the NEAR_STEPS mid-code steps whose midpoints lie nearest the
    window's centre."""
    table = code_table(table)
    if not 0 < low < high:
        raise MeasureError(f"the window {low} to {high} Hz is empty")

    fine = table[:, :-1] - table[:, 1:]
    span = table[:, 0] - table[:, -1]
    overlap = table[1:, 0] - table[:-1, -1]

    reach = (table.min(axis=1) <= high) & (table.max(axis=1) >= low)
    if not numpy.any(reach):
        raise MeasureError(f"no band reaches {low / 1e9:.3f} to {high / 1e9:.3f} GHz")

    steps = coarse_steps(table)
    midpoints = (table[:-1, MID_CODE] + table[1:, MID_CODE]) / 2
    nearest = numpy.argsort(numpy.abs(midpoints - (low + high) / 2), kind="stable")[:NEAR_STEPS]

    return {
        "fmin_ghz":          float(table[-1, -1] / 1e9),
        "fmax_ghz":          float(table[0, 0] / 1e9),
        "overlap_mhz":       float(overlap.min() / 1e6),
        "fine_lsb_mhz":      float(fine[reach].max() / 1e6),
        "fine_step_min_mhz": float(fine[reach].min() / 1e6),
        "fine_span_ratio":   float((span / band_coarse_step(table))[reach].min()),
        "coarse_step_mhz":   float(steps[nearest].mean() / 1e6),
    }

# ==============================================================================
# conftest.py: guard on pytest.approx of small values
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy
import pytest

HERE    = Path(__file__).resolve().parent
SMALL   = 1e-9    # values under this need their own abs
LOOSEST = 0.1     # largest abs as a share of such a value

_approx = pytest.approx


# ------------------------------------------------------------------------------
# Guard
# ------------------------------------------------------------------------------
def magnitudes(expected):
    """Magnitudes of every number in an expected value of pytest.approx."""
    if isinstance(expected, dict):
        for value in expected.values():
            yield from magnitudes(value)
    elif isinstance(expected, numpy.ndarray) and expected.dtype.kind in "iufc":
        yield from numpy.abs(expected).ravel().tolist()
    elif isinstance(expected, (list, tuple, numpy.ndarray)):
        for value in numpy.asarray(expected, dtype=object).ravel():
            yield from magnitudes(value)
    elif not isinstance(expected, (str, bytes, bool)):
        try:
            yield abs(complex(expected))
        except (TypeError, ValueError):
            return


def loose(expected, tolerance):
    """The smallest value that the absolute tolerance could hide, or None."""
    small = [size for size in magnitudes(expected) if 0 < size < SMALL and math.isfinite(size)]
    if not small:
        return None
    if tolerance is None or float(tolerance) > LOOSEST * min(small):
        return min(small)
    return None


def approx(expected, rel=None, abs=None, nan_ok=False):
    """pytest.approx that refuses a small value left to the 1e-12 floor."""
    caller = sys._getframe(1)
    where = Path(caller.f_code.co_filename).resolve()
    value = loose(expected, abs)
    if value is not None:
        name = where.relative_to(HERE.parent) if where.is_relative_to(HERE.parent) else where
        fault = "keeps the absolute tolerance of 1e-12" if abs is None else f"has abs={abs}, over a tenth of it"
        pytest.fail(f"{name}:{caller.f_lineno}: pytest.approx of {value:.4g} {fault}, "
                    f"give abs=0 or compare in ps, fF or dB", pytrace=False)
    return _approx(expected, rel=rel, abs=abs, nan_ok=nan_ok)


# Replace pytest.approx for every test module. It keeps an absolute tolerance
# of 1e-12 when only rel is given, so a time, capacitance or spectral density
# passes any value near it.
pytest.approx = approx

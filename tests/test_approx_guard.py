# ==============================================================================
# test_approx_guard.py: known answers of the guard on pytest.approx
# ==============================================================================

import inspect

import numpy
import pytest

REFUSED = pytest.fail.Exception


def test_small_value_without_abs_is_refused():
    line = inspect.currentframe().f_lineno + 2
    with pytest.raises(REFUSED, match=rf"tests/test_approx_guard.py:{line}: pytest.approx of 4.973e-13"):
        assert 0.4973e-12 == pytest.approx(0.4973e-12, rel=1e-3)


@pytest.mark.parametrize("expected, tolerance", [
    (1e-13,                       1e-12),
    (0.5e-12,                     0.1e-12),
    ([3.2e9, 20e-15],             None),
    (numpy.array([0.0, 8e-21]),   None),
    ({"tail": 1.0, "lsb": 2e-12}, 1e-12),
])
def test_loose_tolerance_is_refused(expected, tolerance):
    with pytest.raises(REFUSED, match="give abs=0"):
        pytest.approx(expected, abs=tolerance)


@pytest.mark.parametrize("expected, tolerance", [
    (0.4973e-12,                  0),
    (0.5e-12,                     0.02e-12),
    (numpy.array([0.0, 8e-21]),   0),
    (3.2e9,                       None),
    (0.0,                         1e-15),
    ({"tail": 1.0, "lsb": 2e-12}, 0),
])
def test_tight_tolerance_passes(expected, tolerance):
    assert expected == pytest.approx(expected, abs=tolerance)


def test_tight_tolerance_fails_a_root_two_error():
    assert 0.4973e-12 * 2 ** 0.5 != pytest.approx(0.4973e-12, rel=1e-3, abs=0)

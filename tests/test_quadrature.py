# ==============================================================================
# test_quadrature.py: known answers of the divider phase figures
# ==============================================================================

import numpy
import pytest

from ilmlock import quadrature
from ilmlock.measure import MeasureError

INPUT  = 312.5e-12
OUTPUT = 2 * INPUT
TIME   = numpy.linspace(0, 20e-9, 200001)


def square(delay, period=OUTPUT, duty=0.5):
    """A 0 to 1.8 V square wave whose rising edges fall at delay + k period."""
    share = numpy.mod(TIME - delay, period) / period
    return numpy.where(share < duty, 1.8, 0.0)


# ------------------------------------------------------------------------------
# Lag
# ------------------------------------------------------------------------------
def test_lag_of_a_quarter_period():
    lags = quadrature.quadrature_lags(TIME, square(50e-12), square(50e-12 + 156.25e-12), 0.9, 2e-9)
    assert lags == pytest.approx(numpy.full(len(lags), 156.25e-12), abs=2e-13)


def test_unequal_lags_in_both_orders():
    short = quadrature.quadrature_lags(TIME, square(0), square(150e-12), 0.9, 2e-9)
    long = quadrature.quadrature_lags(TIME, square(0), square(160e-12), 0.9, 2e-9)
    assert numpy.min(short) == pytest.approx(150e-12, abs=2e-13)
    assert numpy.max(long) == pytest.approx(160e-12, abs=2e-13)


def test_a_leading_phase_shows_as_three_quarters():
    lags = quadrature.quadrature_lags(TIME, square(156.25e-12), square(0), 0.9, 2e-9)
    assert lags == pytest.approx(numpy.full(len(lags), 468.75e-12), abs=2e-13)


def test_lag_refuses_a_flat_wave():
    with pytest.raises(MeasureError):
        quadrature.quadrature_lags(TIME, square(0), numpy.zeros_like(TIME), 0.9, 2e-9)


# ------------------------------------------------------------------------------
# Ratio and duty
# ------------------------------------------------------------------------------
def test_ratio_of_two_and_of_three():
    assert quadrature.divide_ratio(TIME, square(0), 0.9, 2e-9, INPUT) == pytest.approx(2, abs=1e-3)
    assert quadrature.divide_ratio(TIME, square(0, 3 * INPUT), 0.9, 2e-9, INPUT) == pytest.approx(3, abs=1e-3)


def test_ratio_refuses_a_zero_period():
    with pytest.raises(MeasureError):
        quadrature.divide_ratio(TIME, square(0), 0.9, 2e-9, 0)


def test_duty_known_answers():
    assert quadrature.duty(TIME, square(0, duty=0.45), 0.9, 2e-9) == pytest.approx(0.45, abs=1e-3)
    assert quadrature.duty(TIME, square(0, duty=0.55), 0.9, 2e-9) == pytest.approx(0.55, abs=1e-3)


def test_duty_refuses_a_garbled_wave():
    wave = square(0)
    wave[1000] = numpy.nan
    with pytest.raises(MeasureError):
        quadrature.duty(TIME, wave, 0.9, 2e-9)


# ------------------------------------------------------------------------------
# Division check
# ------------------------------------------------------------------------------
def test_divides_in_quadrature():
    assert quadrature.divides(TIME, square(0), square(156.25e-12), 0.9, 2e-9, INPUT)


def test_does_not_divide_with_the_wrong_sign_ratio_or_a_stall():
    assert not quadrature.divides(TIME, square(156.25e-12), square(0), 0.9, 2e-9, INPUT)
    assert not quadrature.divides(TIME, square(0, 3 * INPUT), square(INPUT, 3 * INPUT), 0.9, 2e-9, INPUT)
    assert not quadrature.divides(TIME, numpy.zeros_like(TIME), square(0), 0.9, 2e-9, INPUT)


def test_divides_refuses_a_short_wave():
    with pytest.raises(MeasureError):
        quadrature.divides(TIME, square(0)[:-5], square(156.25e-12), 0.9, 2e-9, INPUT)

# ==============================================================================
# test_banks.py: known answers of the bank figures and tuning plot
# ==============================================================================

import numpy
import pytest

from ilmlock import banks, plots
from ilmlock.measure import MeasureError

COARSE = numpy.arange(32)[:, None]
FINE   = numpy.arange(128)[None, :]


def linear_table(top=3.5e9, coarse=20e6, fine=0.2e6):
    """Bands 20 MHz apart with 0.2 MHz fine steps, spanning 25.4 MHz each."""
    return top - COARSE * coarse - FINE * fine


def group_table(order=(8, 4, 2, 1), unit=0.2e6):
    """Fine bank of seven unary groups of 16 units and binary groups in the given order."""
    units = (FINE >> 4) * 16 + sum(((FINE >> bit) & 1) * weight for bit, weight in zip((3, 2, 1, 0), order))
    return 3.5e9 - COARSE * 20e6 - units * unit


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_linear_table():
    figures = banks.band_figures(linear_table())
    assert figures == pytest.approx({
        "fmin_ghz":          2.8546,
        "fmax_ghz":          3.5,
        "overlap_mhz":       5.4,
        "fine_lsb_mhz":      0.2,
        "fine_step_min_mhz": 0.2,
        "fine_span_ratio":   1.27,
        "coarse_step_mhz":   20.0,
    })


def test_figures_are_exactly_the_named_ones():
    assert set(banks.band_figures(linear_table())) == {
        "fmin_ghz", "fmax_ghz", "overlap_mhz", "fine_lsb_mhz", "fine_step_min_mhz", "fine_span_ratio",
        "coarse_step_mhz"}


def test_bands_that_reach_the_window():
    table = linear_table()
    table[:, 100:] -= 0.3e6
    table[0, 50:] -= 1.0e6
    table[31, 60:] -= 2.0e6
    figures = banks.band_figures(table)
    assert figures["fine_lsb_mhz"] == pytest.approx(0.5)
    assert figures["fine_step_min_mhz"] == pytest.approx(0.2)

    # Band 10 now reaches down to 3.2736 GHz and band 9 to 3.2934 GHz.
    table[10, 70:] -= 0.7e6
    table[9, 70:] -= 0.9e6
    figures = banks.band_figures(table)
    assert figures["fine_lsb_mhz"] == pytest.approx(0.9)
    figures = banks.band_figures(table, high=3.27e9)
    assert figures["fine_lsb_mhz"] == pytest.approx(0.5)


@pytest.mark.parametrize("first, second", [(3e6, 1e6), (1e6, 3e6)])
def test_overlap_takes_the_least_pair(first, second):
    table = linear_table()
    table[5:] -= first
    table[20:] -= second
    assert banks.band_figures(table)["overlap_mhz"] == pytest.approx(5.4 - max(first, second) / 1e6)


def test_negative_overlap_is_a_gap():
    assert banks.band_figures(linear_table(coarse=30e6))["overlap_mhz"] == pytest.approx(-4.6)


@pytest.mark.parametrize("lower, upper", [(2e6, 5e6), (5e6, 2e6)])
def test_span_ratio_uses_the_larger_neighbour_step(lower, upper):
    table = linear_table()
    table[14:] -= upper
    table[15:] -= lower
    step = 20.0 + max(lower, upper) / 1e6
    assert banks.band_figures(table)["fine_span_ratio"] == pytest.approx(25.4 / step)


def test_coarse_step_near_the_centre():
    table = linear_table()
    table[15:] -= 4e6
    assert banks.band_figures(table)["coarse_step_mhz"] == pytest.approx(21.0)
    assert banks.band_figures(table, low=3.0e9, high=3.1e9)["coarse_step_mhz"] == pytest.approx(20.0)


def test_end_band_values():
    table = linear_table()
    table[-1, -1] -= 1e6
    table[0, 0] += 2e6
    figures = banks.band_figures(table)
    assert figures["fmin_ghz"] == pytest.approx(2.8536)
    assert figures["fmax_ghz"] == pytest.approx(3.502)


# ------------------------------------------------------------------------------
# Fine group order
# ------------------------------------------------------------------------------
def test_binary_groups_in_order_are_monotonic():
    figures = banks.band_figures(group_table())
    assert figures["fine_lsb_mhz"] == pytest.approx(0.2)
    assert figures["fine_step_min_mhz"] == pytest.approx(0.2)


def test_reversed_binary_groups_run_backwards():
    figures = banks.band_figures(group_table(order=(1, 2, 4, 8)))
    assert figures["fine_step_min_mhz"] == pytest.approx(-0.2 * 13)
    assert figures["fine_lsb_mhz"] == pytest.approx(0.2 * 8)
    assert figures["fine_span_ratio"] == pytest.approx(1.27)


def test_a_single_backward_step():
    table = linear_table()
    table[13, 64:] += 0.25e6
    assert banks.band_figures(table)["fine_step_min_mhz"] == pytest.approx(-0.05)


# ------------------------------------------------------------------------------
# Garbled tables
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("table", [
    numpy.zeros((0, 0)),
    linear_table()[:, :127],
    linear_table().T,
    linear_table()[:31],
    linear_table().ravel(),
])
def test_wrong_shapes_raise(table):
    with pytest.raises(MeasureError):
        banks.band_figures(table)


@pytest.mark.parametrize("value", [numpy.nan, numpy.inf, 0.0, -3.2e9])
def test_bad_values_raise(value):
    table = linear_table()
    table[7, 33] = value
    with pytest.raises(MeasureError):
        banks.band_figures(table)


def test_no_band_in_the_window_raises():
    with pytest.raises(MeasureError):
        banks.band_figures(linear_table(top=4.5e9))


def test_reversed_coarse_order_raises():
    with pytest.raises(MeasureError):
        banks.band_figures(linear_table()[::-1])


# ------------------------------------------------------------------------------
# Tuning plot
# ------------------------------------------------------------------------------
def test_tuning_plot_is_a_small_png(tmp_path):
    path = plots.tuning_curves(linear_table(), tmp_path / "tuning.png")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert 5e3 < path.stat().st_size < 150e3


def test_tuning_plot_refuses_a_garbled_table(tmp_path):
    with pytest.raises(MeasureError):
        plots.tuning_curves(linear_table()[:, :64], tmp_path / "tuning.png")

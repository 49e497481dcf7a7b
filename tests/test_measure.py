# ==============================================================================
# test_measure.py: known answers of the edge, lock and power figures
# ==============================================================================

import numpy
import pytest

from ilmlock import measure, plots
from ilmlock.measure import MeasureError

PERIOD = 10e-9
CYCLES = numpy.arange(200)
REF    = 1e-9 + CYCLES * PERIOD


def feedback(error_ps):
    """Feedback edges that trail the reference edges by error_ps."""
    return REF + numpy.asarray(error_ps, dtype=float) * 1e-12


# ------------------------------------------------------------------------------
# Crossings and frequency
# ------------------------------------------------------------------------------
def test_crossings_of_a_sine():
    time = numpy.linspace(0, 1e-9, 20001)
    wave = 0.9 + 0.9 * numpy.sin(2 * numpy.pi * 3.2e9 * time - numpy.pi / 4)
    rise = measure.crossings(time, wave, 0.9, "rise")
    fall = measure.crossings(time, wave, 0.9, "fall")
    assert rise[0] == pytest.approx(0.125 / 3.2e9, abs=1e-14)
    assert fall[0] == pytest.approx(0.625 / 3.2e9, abs=1e-14)
    assert measure.frequency(time, wave, 0.9, 0) == pytest.approx(3.2e9, rel=1e-6)


@pytest.mark.parametrize("time, wave", [([], []), ([0, 1, 2], [0, 1]), ([0, 1, 2], [0, numpy.nan, 1])])
def test_crossings_refuse_garbled_waves(time, wave):
    with pytest.raises(MeasureError):
        measure.crossings(time, wave, 0.5)


# ------------------------------------------------------------------------------
# Edge pairing
# ------------------------------------------------------------------------------
def test_pairing_takes_the_nearest_edge_either_side():
    early = feedback(numpy.where(CYCLES % 2, -300.0, 200.0))
    series = measure.phase_error_series(REF, early)
    assert len(series) == len(REF)
    assert series[:4] == pytest.approx([200, -300, 200, -300], abs=1e-6)


def test_pairing_drops_reference_edges_past_the_feedback():
    series = measure.phase_error_series(REF, feedback(numpy.full(len(REF), 40.0))[10:150])
    assert len(series) == 140
    assert series == pytest.approx(numpy.full(140, 40.0), abs=1e-6)


def test_swapped_edges_flip_the_sign():
    fb = feedback(numpy.full(len(REF), 25.0))
    assert measure.phase_error_series(REF, fb)[-1] == pytest.approx(25.0, abs=1e-6)
    assert measure.phase_error_series(fb, REF)[-1] == pytest.approx(-25.0, abs=1e-6)


def test_a_missing_feedback_edge_shows_in_the_series():
    fb = numpy.delete(feedback(numpy.zeros(len(REF))), 180)
    assert numpy.max(numpy.abs(measure.phase_error_series(REF, fb))) > 4000


@pytest.mark.parametrize("function", [measure.lock_error_ps, measure.freq_error_ppm])
def test_a_wrong_count_in_the_window_raises(function):
    fb = feedback(numpy.zeros(len(REF)))
    function(REF, numpy.sort(numpy.append(fb, fb[100] + PERIOD / 2)))
    for wrong in (numpy.delete(fb, 180), numpy.sort(numpy.append(fb, fb[180] + PERIOD / 2)),
                  REF[0] + numpy.arange(2 * len(REF)) * PERIOD / 2):
        with pytest.raises(MeasureError):
            function(REF, wrong)


# ------------------------------------------------------------------------------
# Lock error
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("high, low, answer", [(7.0, -4.0, 7.0), (4.0, -7.0, 7.0), (-7.0, 4.0, 7.0)])
def test_lock_error_takes_the_worst_side(high, low, answer):
    error = numpy.zeros(len(REF))
    error[:136] = 500.0 * numpy.cos(CYCLES[:136])
    error[150] = high
    error[170] = low
    error[136:] += 3.0
    mean = (high + low) / 64
    expected = max(abs(high - mean), abs(low - mean))
    assert measure.lock_error_ps(REF, feedback(error)) == pytest.approx(expected, abs=1e-6)
    assert expected == pytest.approx(answer, rel=0.05)


def test_lock_error_of_a_sine():
    error = 20.0 + 5.0 * numpy.sin(2 * numpy.pi * CYCLES / 16)
    assert measure.lock_error_ps(REF, feedback(error)) == pytest.approx(5.0, rel=1e-3)


def test_lock_error_window_is_the_last_64_pairs():
    error = numpy.zeros(len(REF))
    error[-65] = 80.0
    assert measure.lock_error_ps(REF, feedback(error)) == pytest.approx(0.0, abs=1e-6)
    error[-64] = 80.0
    assert measure.lock_error_ps(REF, feedback(error)) == pytest.approx(80.0 * 63 / 64, abs=1e-6)


# ------------------------------------------------------------------------------
# Frequency error
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("offset_ppm", [30.0, -12.0])
def test_frequency_error_of_a_detuned_dco(offset_ppm):
    fb = REF[0] + 50e-12 + CYCLES * PERIOD / (1 + offset_ppm * 1e-6)
    assert measure.frequency_offset_ppm(REF, fb) == pytest.approx(offset_ppm, rel=1e-3)
    assert measure.frequency_offset_ppm(fb, REF) == pytest.approx(-offset_ppm, rel=1e-3)
    assert measure.freq_error_ppm(REF, fb) == pytest.approx(abs(offset_ppm), rel=1e-3)


def test_frequency_error_uses_the_last_64_cycles():
    error = numpy.where(CYCLES < 135, CYCLES * 2.0, 0.0) + 4.0 * (CYCLES % 2)
    assert measure.freq_error_ppm(REF, feedback(error)) < 1.0


def test_frequency_error_ignores_an_early_drift():
    error = numpy.where(CYCLES < 100, -CYCLES * 1.0, -100.0)
    assert measure.freq_error_ppm(REF, feedback(error)) == pytest.approx(0.0, abs=1e-3)
    assert measure.frequency_offset_ppm(REF[:100], feedback(error)[:100]) == pytest.approx(100.0, rel=1e-3)


# ------------------------------------------------------------------------------
# Garbled edges
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("function", [measure.lock_error_ps, measure.freq_error_ppm, measure.phase_error_series])
@pytest.mark.parametrize("ref, fb", [
    ([], REF),
    (REF, []),
    (REF, numpy.where(CYCLES == 50, numpy.nan, REF)),
    (REF[::-1], REF),
    (REF, REF[:1]),
    (REF.reshape(20, 10), REF),
])
def test_garbled_edges_raise(function, ref, fb):
    with pytest.raises(MeasureError):
        function(ref, fb)


@pytest.mark.parametrize("function, needed", [(measure.lock_error_ps, 64), (measure.freq_error_ppm, 65)])
def test_too_few_edges_raise(function, needed):
    function(REF[:needed], REF[:needed] + 1e-12)
    with pytest.raises(MeasureError):
        function(REF[:needed - 1], REF[:needed - 1] + 1e-12)


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------
def test_power_of_a_square_current():
    time = numpy.linspace(0, 100e-9, 10001)
    current = numpy.where((time % 10e-9) < 2.5e-9, 8e-3, 0.0)
    assert measure.power_mw(time, current, 1.8, 20e-9, 80e-9) == pytest.approx(1.8 * 2e-3 * 1e3, rel=2e-3)


def test_power_window_between_samples():
    time = numpy.array([0.0, 1.0, 2.0, 3.0])
    current = numpy.array([0.0, 2.0, 2.0, 0.0])
    assert measure.power_mw(time, current, 1.0, 0.5, 2.5) == pytest.approx(1.75e3)
    assert measure.power_mw(time, current, numpy.array([1.0, 1.0, 2.0, 2.0]), 1.0, 2.0) == pytest.approx(3e3)


@pytest.mark.parametrize("time, current, vdd, start, stop", [
    ([], [], 1.8, 0, 1),
    ([0, 1, 2], [1, 1], 1.8, 0, 1),
    ([0, 1, 2], [1, numpy.nan, 1], 1.8, 0, 1),
    ([0, 1, 2], [1, 1, 1], [1.8, 1.8], 0, 1),
    ([0, 1, 2], [1, 1, 1], 1.8, 1, 1),
    ([0, 1, 2], [1, 1, 1], 1.8, 0, 3),
    ([0, 2, 1], [1, 1, 1], 1.8, 0, 1),
    ([0, 1, 2], [-1, -1, -1], 1.8, 0, 2),
])
def test_garbled_power_inputs_raise(time, current, vdd, start, stop):
    with pytest.raises(MeasureError):
        measure.power_mw(time, current, vdd, start, stop)


# ------------------------------------------------------------------------------
# Lock plot
# ------------------------------------------------------------------------------
def test_lock_plot_is_a_small_png(tmp_path):
    error = 100 * numpy.exp(-CYCLES / 30.0) + numpy.sin(CYCLES)
    path = plots.lock_transient(error, tmp_path / "lock.png")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert 5e3 < path.stat().st_size < 150e3


@pytest.mark.parametrize("error", [[], [1.0, numpy.nan, 2.0], [[1.0, 2.0]]])
def test_lock_plot_refuses_garbled_series(tmp_path, error):
    with pytest.raises(MeasureError):
        plots.lock_transient(error, tmp_path / "lock.png")

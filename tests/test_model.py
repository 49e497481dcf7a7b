# ==============================================================================
# test_model.py: behavioural loop model and its figures
# ==============================================================================

import shutil
import subprocess

import numpy
import pytest

from ilmlock import measure, model, osc

PERIOD = model.REF_PERIOD


def fitted(**changes):
    values = dict(base=1 / 3.45 ** 2, base_slope=-2e-5, weights=[1.07e-3 * 2 ** bit for bit in range(4, -1, -1)],
                  unit=1.0e-5, unit_slope=1e-6, fine_tau=2e-9, band=12, fg=8, coarse_step=17.5e6,
                  capture=135e-12, count=16, delay=226e-12, polarity=1, threshold=-124e-12,
                  window=4e-12, latency=380e-12, divider_hz=4.5e9, coarse_floor=0)
    values.update(changes)
    return model.Fit(**values)


# ------------------------------------------------------------------------------
# Lock time
# ------------------------------------------------------------------------------
def test_lock_time_is_the_edge_after_the_last_excursion():
    times = PERIOD * numpy.arange(300)
    error = numpy.where(numpy.arange(300) < 40, 200.0, 3.0 * numpy.sin(numpy.arange(300)))
    error[120] = 14.0
    assert model.lock_time(times, error) == pytest.approx(times[121])


def test_lock_time_takes_the_later_of_two_excursions_in_either_order():
    times = PERIOD * numpy.arange(300)
    for first, second in ((30, 150), (150, 30)):
        error = numpy.zeros(300)
        error[first] = -50.0
        error[second] = 25.0
        assert model.lock_time(times, error) == pytest.approx(times[151])


def test_lock_time_against_the_final_mean_not_zero():
    times = PERIOD * numpy.arange(200)
    error = numpy.full(200, 120.0)
    error[:10] = 131.0
    assert model.lock_time(times, error) == pytest.approx(times[10])


def test_lock_time_none_when_the_last_window_wanders():
    times = PERIOD * numpy.arange(200)
    error = numpy.linspace(0, 100, 200)
    assert model.lock_time(times, error) is None


@pytest.mark.parametrize("error", [numpy.full(10, 1.0), numpy.array([numpy.nan] * 100)])
def test_lock_time_refuses_short_or_garbled_series(error):
    with pytest.raises(measure.MeasureError):
        model.lock_time(PERIOD * numpy.arange(len(error)), error)


# ------------------------------------------------------------------------------
# Limit-cycle jitter
# ------------------------------------------------------------------------------
def test_band_jitter_of_a_tone_is_its_rms():
    cycles = numpy.arange(1000)
    error = 2.0 * numpy.sin(2 * numpy.pi * 5e6 * PERIOD * cycles) + 40.0
    assert model.band_jitter_ps(error) == pytest.approx(2 / numpy.sqrt(2), rel=1e-3)


def test_band_jitter_leaves_out_a_tone_below_the_band():
    cycles = numpy.arange(100000)
    inside = 2.0 * numpy.sin(2 * numpy.pi * 5e6 * PERIOD * cycles)
    below = 3.0 * numpy.sin(2 * numpy.pi * 2e3 * PERIOD * cycles)
    assert model.band_jitter_ps(inside + below) == pytest.approx(numpy.sqrt(2), rel=1e-3)


def test_band_jitter_refuses_garbled_input_and_band():
    with pytest.raises(measure.MeasureError):
        model.band_jitter_ps([1.0, numpy.nan] * 20)
    with pytest.raises(measure.MeasureError):
        model.band_jitter_ps(numpy.ones(100), high=80e6)
    with pytest.raises(measure.MeasureError):
        model.band_jitter_ps(numpy.ones(8))


# ------------------------------------------------------------------------------
# Jitter transfer and bandwidth
# ------------------------------------------------------------------------------
def test_tone_gain_reads_a_known_ratio_through_offset_and_slope():
    times = PERIOD * numpy.arange(600)
    tone = 10e-12 * numpy.sin(2 * numpy.pi * 1e6 * times)
    output = 5e-12 * numpy.sin(2 * numpy.pi * 1e6 * times - 0.7) + 30e-12 + 1e-6 * times
    assert model.tone_gain(times, tone, output, 1e6) == pytest.approx(0.5, rel=1e-6)
    assert model.tone_gain(times, output, tone, 1e6) == pytest.approx(2.0, rel=1e-6)


def test_tone_gain_refuses_an_input_without_the_tone():
    times = PERIOD * numpy.arange(100)
    with pytest.raises(measure.MeasureError):
        model.tone_gain(times, numpy.zeros(100), numpy.ones(100), 1e6)


def first_order(frequencies, corner):
    frequencies = numpy.asarray(frequencies)
    return 1 / numpy.sqrt(1 + (frequencies / corner) ** 2)


def test_bandwidth_of_a_first_order_transfer():
    frequencies = numpy.array(model.TONES_HZ)
    found = model.bandwidth_hz(frequencies, first_order(frequencies, 2.5e6))
    assert found == pytest.approx(2.5e6, rel=0.1)
    assert model.bandwidth_hz(frequencies, first_order(frequencies, 6e6)) == pytest.approx(6e6, rel=0.1)


def test_bandwidth_takes_the_last_fall_of_a_response_that_dips_and_peaks():
    frequencies = numpy.array([0.5e6, 1e6, 2e6, 4e6, 8e6, 12e6])
    gains = numpy.array([1.0, 0.6, 1.3, 1.0, 0.5, 0.2])
    found = model.bandwidth_hz(frequencies, gains)
    assert 4e6 < found < 8e6
    assert model.bandwidth_hz(frequencies, gains[::-1].copy()[::-1]) == found


def test_bandwidth_refuses_a_transfer_that_never_falls():
    with pytest.raises(measure.MeasureError):
        model.bandwidth_hz([1e6, 2e6, 4e6], [1.0, 0.9, 0.8])
    with pytest.raises(measure.MeasureError):
        model.bandwidth_hz([2e6, 1e6], [1.0, 0.1])


# ------------------------------------------------------------------------------
# fine_cal rule and bank table
# ------------------------------------------------------------------------------
def test_fine_gain_by_the_rule():
    # span 10 MHz at fg 4 and 30 MHz at fg 12, so 22.5 MHz falls on fg 9
    top = 3.25e9
    fg, step = model.fine_gain(top, top - 10e6, top, top - 30e6, top - 17.5e6)
    assert (fg, step) == (9, pytest.approx(17.5e6))


def test_fine_gain_on_the_last_band_takes_the_lower_neighbour():
    top = 3.25e9
    fg, step = model.fine_gain(top, top - 10e6, top, top - 30e6, top + 17.5e6, last_band=True)
    assert (fg, step) == (9, pytest.approx(17.5e6))
    with pytest.raises(model.ModelError):
        model.fine_gain(top, top - 10e6, top, top - 30e6, top + 17.5e6)


def test_fine_gain_takes_the_larger_neighbouring_step():
    # 12 MHz below and 17.5 MHz above give fg 9, 12 MHz alone fg 7
    top = 3.25e9
    fg, step = model.fine_gain(top, top - 10e6, top, top - 30e6, top - 12e6, above_top_high=top + 17.5e6)
    assert (fg, step) == (9, pytest.approx(17.5e6))
    fg, step = model.fine_gain(top, top - 10e6, top, top - 30e6, top - 12e6)
    assert (fg, step) == (7, pytest.approx(12e6))
    with pytest.raises(model.ModelError):
        model.fine_gain(top, top - 10e6, top, top - 30e6, top - 12e6, above_top_high=numpy.nan)


def test_fine_gain_refuses_garbled_frequencies():
    with pytest.raises(model.ModelError):
        model.fine_gain(3.2e9, numpy.nan, 3.2e9, 3.1e9, 3.18e9)
    with pytest.raises(model.ModelError):
        model.fine_gain(3.2e9, 3.21e9, 3.2e9, 3.17e9, 3.18e9)


def test_fit_table_adds_weights_in_inverse_square():
    fit = fitted()
    inverse = fit.base + fit.base_slope * 8 + fit.weights[0] + fit.weights[4] + (fit.unit + fit.unit_slope * 8) * 127
    assert fit.frequency(17, 127, 8) == pytest.approx(1e9 / numpy.sqrt(inverse), rel=1e-12)
    table = fit.table()
    assert numpy.all(numpy.diff(table, axis=1) < 0)
    assert numpy.all(numpy.diff(table, axis=0) < 0)


def test_coarse_floor_skips_bands_above_the_divider():
    fit = fitted(divider_hz=3.3e9)
    floor = model.coarse_floor(fit)
    assert max(fit.frequency(floor, 0, fg) for fg in range(16)) <= 3.3e9
    assert max(fit.frequency(floor - 1, 0, fg) for fg in range(16)) > 3.3e9
    with pytest.raises(model.ModelError):
        model.coarse_floor(fitted(divider_hz=1e9))


# ------------------------------------------------------------------------------
# Code table from the oscillator bench's weights
# ------------------------------------------------------------------------------
OFFSET   = 1 / 3.45e9 ** 2                                     # 1/Hz^2 at no added capacitance
COARSE   = {f"c{bit}": 1e-21 * 2 ** bit for bit in range(5)}   # 1/Hz^2 a coarse bit
UNIT_LAW = (2e-24, 0.8e-24, 0.02e-24)                          # 1/Hz^2 a unit: constant, per fg, per fg^2


def unit_law(fg):
    constant, slope, curve = UNIT_LAW
    return constant + slope * fg + curve * fg ** 2


def fine_weights(fg, binary=1.0):
    """Fine weights at fg, four units a unary group and binary times the unit's share in fl1 and fl0."""
    unit = unit_law(fg)
    return {**{f"fu{index}": 4 * unit for index in range(31)}, "fl1": 2 * unit * binary, "fl0": unit * binary}


def hand_hz(coarse, fine_weight_sum):
    inverse = OFFSET + sum(COARSE[f"c{bit}"] for bit in range(5) if coarse >> bit & 1) + fine_weight_sum
    return inverse ** -0.5


def bank(band=13, binary=1.0, codes=None):
    """Oscillator table whose fg and coarse step follow from its own weights by fine_cal."""
    whole = {fg: sum(fine_weights(fg, binary).values()) for fg in range(16)}
    fg, step, _, _ = osc.fine_cal(hand_hz(band, 0), hand_hz(band, whole[4]), hand_hz(band, 0),
                                  hand_hz(band, whole[12]), hand_hz(band + 1, 0), above_high=hand_hz(band - 1, 0))
    codes = codes or {4, 12, fg}
    return {"band": band, "fg": fg, "offset": OFFSET, "coarse": dict(COARSE), "step_hz": step, "cpu": {},
            "fine": {code: fine_weights(code, binary) for code in codes}}


def test_table_fit_gives_back_known_weights():
    table = bank()
    assert table["fg"] not in (4, 12)
    params = model.table_fit(table)
    assert params["base"] == pytest.approx(OFFSET * 1e18, rel=1e-12, abs=0)
    assert params["base_slope"] == 0.0
    assert params["weights"] == pytest.approx([COARSE[f"c{bit}"] * 1e18 for bit in range(4, -1, -1)], rel=1e-12, abs=0)
    fit = fitted(**params)
    for fg in range(16):
        assert fit.unit_at(fg) == pytest.approx(unit_law(fg) * 1e18, rel=1e-9, abs=0)

    # band 13 sets c3, c2 and c0; fine 64 sets sixteen unary groups
    fg = table["fg"]
    assert fit.frequency(13, 64, fg) == pytest.approx(hand_hz(13, 64 * unit_law(fg)), rel=1e-12)
    assert fit.frequency(13, 127, fg) == pytest.approx(hand_hz(13, 127 * unit_law(fg)), rel=1e-12)
    assert model.table_error(fit, table) < 1.0
    model.check_rule(fit)


def test_fitted_card_carries_the_unit_curve_about_the_fitted_fg():
    fit = fitted(**model.table_fit(bank()))
    card = fit.dco_card()
    assert f"unit_curve={fit.unit_curve:.9e}" in card and f"curve_fg={fit.fg} " in card
    assert fit.unit_curve == pytest.approx(UNIT_LAW[2] * 1e18, rel=1e-6, abs=0)
    assert fit.unit + fit.unit_slope * fit.fg == pytest.approx(fit.unit_at(fit.fg), rel=1e-12, abs=0)


def test_table_fit_takes_a_line_through_two_fg_codes():
    table = bank(codes={4, 12})
    table["fg"] = 12
    fit = fitted(**model.table_fit(table))
    assert fit.unit_curve == 0.0
    assert fit.unit_at(8) == pytest.approx(0.5 * (unit_law(4) + unit_law(12)) * 1e18, rel=1e-9, abs=0)
    # fg 12 does not follow from these spans, so the rule refuses the table
    with pytest.raises(model.ModelError):
        model.check_rule(fit)


def test_table_fit_refuses_a_unit_law_that_turns_negative():
    table = bank()
    table["fine"][table["fg"]] = fine_weights(12)
    with pytest.raises(model.ModelError, match="falls to"):
        model.table_fit(table)


@pytest.mark.parametrize("binary", [0.5, 1.5])
def test_table_error_of_uneven_binary_groups_either_way(binary):
    table = bank(binary=binary)
    fg = table["fg"]
    fit = fitted(**model.table_fit(table))
    whole = sum(fine_weights(fg, binary).values())
    uniform = hand_hz(13, 64 * whole / 127)
    direct = hand_hz(13, 16 * 4 * unit_law(fg))
    assert abs(uniform - direct) > 10e3
    assert model.table_error(fit, table) == pytest.approx(abs(uniform - direct), rel=1e-3)
    assert model.table_error(fit, table, codes=(127, 64, 0)) == model.table_error(fit, table)
    assert model.table_error(fit, table, codes=(0, 127)) < 1.0


def garbled(change):
    table = bank()
    change(table)
    return table


@pytest.mark.parametrize("change", [
    lambda table: table.pop("offset"),
    lambda table: table["fine"].pop(4),
    lambda table: table["fine"][table["fg"]].pop("fl0"),
    lambda table: table["coarse"].update(c2=-1e-21),
    lambda table: table["fine"][12].update(fu3=numpy.inf),
    lambda table: table.update(offset=numpy.nan),
    lambda table: table.update(step_hz=0.0),
    lambda table: table.update(band=32),
    lambda table: table.update(fg=16),
    lambda table: table.update(fg=7.0),
])
def test_table_fit_refuses_a_missing_or_garbled_table(change):
    with pytest.raises(model.ModelError):
        model.table_fit(garbled(change))


def test_fit_joins_the_table_the_fine_run_and_the_side_runs(tmp_path, monkeypatch):
    table = bank()
    table["cpu"] = {"osc_top": 40.0}
    asked = []

    def fine_settling(folder, band, fg):
        asked.append((band, fg))
        return {"tau": 4.5e-9, "initial_hz": 3.21e9, "final_hz": 3.19e9, "drift_hz": -0.1e6, "cpu": 80.0}

    detector = dict(polarity=1, threshold=6.4e-11, window=3e-14, latency=3.9e-10, output_delay=1.5e-10)
    monkeypatch.setattr(model.osc, "dco_fit", lambda folder: table)
    monkeypatch.setattr(model, "fine_settling", fine_settling)
    monkeypatch.setattr(model, "bbpd_run", lambda folder: detector)
    monkeypatch.setattr(model, "restart_run", lambda folder: dict(capture=1.3e-10, count=16, delay=3.8e-10,
                                                                   first_error=7.8e-11))
    monkeypatch.setattr(model, "divider_speed", lambda folder: 5.6e9)
    fit = model.fit(tmp_path)
    assert asked == [(13, table["fg"])]
    assert (fit.band, fit.fg, fit.fine_tau, fit.count, fit.divider_hz) == (13, table["fg"], 4.5e-9, 16, 5.6e9)
    assert fit.polarity == 1 and fit.latency == 3.9e-10 and fit.coarse_floor == 0
    assert fit.checks["span_direct_hz"] == pytest.approx(20e6)
    assert fit.checks["fine_drift_hz"] == pytest.approx(0.1e6)
    assert set(fit.checks["fit_cpu_by_run"]) == {"osc_top", "fit_fine", "fit_bbpd", "fit_restart", "fit_divq"}
    assert model.fit(tmp_path, divider=False).divider_hz is None

    def refused(folder):
        raise model.ModelError("the bbpd run printed too few figures")

    monkeypatch.setattr(model, "bbpd_run", refused)
    with pytest.raises(model.ModelError, match="too few figures"):
        model.fit(tmp_path)


# ------------------------------------------------------------------------------
# Fine settling
# ------------------------------------------------------------------------------
def tank(tau, switch=20e-9, stop=60e-9):
    """Differential tank whose frequency falls from 3.2 to 3.18 GHz with time constant tau."""
    time = numpy.arange(0, stop, 1e-12)
    hz = 3.2e9 - 20e6 * (time > switch) * (1 - numpy.exp(-(time - switch) / tau))
    phase = 2 * numpy.pi * numpy.cumsum(hz) * 1e-12
    return time, 0.3 * numpy.sin(phase), -0.3 * numpy.sin(phase)


@pytest.mark.parametrize("tau", [2e-9, 4e-9])
def test_settling_time_recovers_the_time_constant(tau):
    time, outp, outn = tank(tau)
    found, initial, final = model.settling_time(time, outp, outn, 20e-9, 5e-9, 60e-9)
    assert found == pytest.approx(tau, rel=0.08)
    assert initial == pytest.approx(3.2e9, rel=1e-4)
    assert final == pytest.approx(3.18e9, rel=1e-4)


def test_settling_time_refuses_a_frequency_that_does_not_move_the_right_way():
    time, outp, outn = tank(2e-9)
    with pytest.raises(model.ModelError):
        model.settling_time(time, outp, outn, 20e-9, 19.5e-9, 60e-9)


@pytest.mark.parametrize("tau", [4e-9, 6e-9])
def test_fine_reading_of_a_settled_switch(tau):
    time, outp, outn = tank(tau, switch=model.FINE_START, stop=model.FINE_START + model.FINE_AFTER)
    found = model.fine_reading(time, outp, outn)
    assert found["tau"] == pytest.approx(tau, rel=0.08)
    assert found["initial_hz"] - found["final_hz"] == pytest.approx(20e6, rel=0.03)
    assert abs(found["drift_hz"]) <= model.FINE_SHARE * 20e6


def test_fine_reading_refuses_a_switch_still_settling():
    time, outp, outn = tank(12e-9, switch=model.FINE_START, stop=model.FINE_START + model.FINE_AFTER)
    with pytest.raises(model.ModelError):
        model.fine_reading(time, outp, outn)


def drifting_tank(step_hz, tau, switch=10e-9, stop=40e-9, base=3.2e9):
    """Differential tank at base that moves by step_hz after switch with time constant tau."""
    time = numpy.arange(0, stop, 2e-12)
    hz = base + step_hz * (time > switch) * (1 - numpy.exp(-(time - switch) / tau))
    phase = 2 * numpy.pi * numpy.cumsum(hz) * 2e-12
    return time, 0.3 * numpy.sin(phase), -0.3 * numpy.sin(phase)


def test_settled_frequency_reads_a_steady_tank():
    time, outp, outn = drifting_tank(0.0, 1e-9)
    hz, drift = model.settled_frequency(time, outp, outn, 40e-9, 0.01e6)
    assert hz == pytest.approx(3.2e9, rel=2e-6)
    assert abs(drift) < 0.01e6


@pytest.mark.parametrize("step_hz", [-2e6, 2e6])
def test_settled_frequency_refuses_a_drift_of_either_sign(step_hz):
    time, outp, outn = drifting_tank(step_hz, 5e-9)
    with pytest.raises(model.ModelError):
        model.settled_frequency(time, outp, outn, 25e-9, 0.02e6)
    hz, _ = model.settled_frequency(time, outp, outn, 40e-9, 0.3e6)
    assert hz == pytest.approx(3.2e9 + step_hz, abs=0.1e6)


def test_settled_frequency_refuses_a_dead_or_garbled_tank():
    time, outp, outn = drifting_tank(0.0, 1e-9)
    with pytest.raises(model.ModelError):
        model.settled_frequency(time, 0 * outp, 0 * outn, 40e-9, 0.01e6)
    garbled = outp.copy()
    garbled[-3000:] = numpy.nan
    with pytest.raises((model.ModelError, measure.MeasureError)):
        model.settled_frequency(time, garbled, outn, 40e-9, 0.01e6)


# ------------------------------------------------------------------------------
# Local fit and base trim
# ------------------------------------------------------------------------------
def test_local_lsb_known_answer_and_swapped_codes():
    low, high = 3.2e9, 3.2e9 - 16 * 0.15e6
    lsb = model.local_lsb(low, high, 56, 72)
    assert lsb == pytest.approx((1e18 / high ** 2 - 1e18 / low ** 2) / 16, rel=1e-12, abs=0)
    assert lsb * 16 * 3.2 ** 3 / 2 * 1e3 == pytest.approx(2.4, rel=0.01)   # MHz over 16 codes
    with pytest.raises(model.ModelError):
        model.local_lsb(high, low, 56, 72)
    with pytest.raises(model.ModelError):
        model.local_lsb(low, high, 72, 56)


def test_local_lsb_refuses_garbled_frequencies():
    with pytest.raises(model.ModelError):
        model.local_lsb(numpy.nan, 3.19e9, 56, 72)
    with pytest.raises(model.ModelError):
        model.local_lsb(3.2e9, -1.0, 56, 72)


def test_local_adjust_passes_through_both_readings():
    fit = fitted()
    low, high = 3.2e9, 3.2e9 - 16 * 0.12e6
    lsb = model.local_lsb(low, high, 56, 72)
    local = model.local_adjust(fit, (12, 64, 8), low, high, lsb, 3e-9, (56, 72))
    assert local.frequency(12, 56, 8) == pytest.approx(low, rel=1e-9)
    assert local.frequency(12, 72, 8) == pytest.approx(high, rel=1e-9)
    assert local.fine_tau == 3e-9
    assert local.checks["local_lsb_hz"] == pytest.approx(0.12e6)
    assert fit.fine_tau == 2e-9 and "local_lsb_hz" not in fit.checks


def test_local_adjust_keeps_both_readings():
    local = model.local_adjust(fitted(), (12, 64, 8), 3.2e9, 3.19e9, model.local_lsb(3.2e9, 3.19e9, 52, 76),
                               3e-9, (52, 76))
    assert local.checks["local_hz"] == {52: 3.2e9, 76: 3.19e9}


def test_scaled_lsb_doubles_the_step_and_keeps_the_frequency_at_the_codes():
    fit = fitted(unit_curve=2e-8)
    for codes in [(12, 64, 8), (12, 30, 5)]:
        double = model.scaled_lsb(fit, codes, 2.0)
        assert double.frequency(*codes) == pytest.approx(fit.frequency(*codes), rel=1e-12)
        coarse, fine, fg = codes
        for fg_code in (fg, 11):
            assert double.unit_at(fg_code) == pytest.approx(2 * fit.unit_at(fg_code), rel=1e-12)
        step = fit.inverse(coarse, fine + 1, fg) - fit.inverse(coarse, fine, fg)
        assert double.inverse(coarse, fine + 1, fg) - double.inverse(*codes) == pytest.approx(2 * step, rel=1e-9)
    assert model.scaled_lsb(fit, (12, 64, 8), 1.0).base == pytest.approx(fit.base, rel=1e-12)
    assert fit.unit == 1.0e-5


@pytest.mark.parametrize("factor", [0.0, -2.0, numpy.nan])
def test_scaled_lsb_refuses_a_garbled_factor(factor):
    with pytest.raises(model.ModelError):
        model.scaled_lsb(fitted(), (12, 64, 8), factor)


def test_coarse_floor_is_zero_without_a_divider_speed():
    assert model.coarse_floor(fitted(divider_hz=None)) == 0


# ------------------------------------------------------------------------------
# Series helpers
# ------------------------------------------------------------------------------
def test_wrap_and_tracking_cycles():
    assert model.wrap([0.2, 0.7, -0.6, 1.1]) == pytest.approx([0.2, -0.3, 0.4, 0.1])
    assert model.tracking_cycles([0, 4, 8, 8, 8]) == 3
    assert model.tracking_cycles([8, 8, 4]) == 0


def test_lines_at_decodes_codes_and_gear():
    vdd = 1.8
    slow = {"time": numpy.array([0.0, 1e-9])}
    levels = {**{name: 0 for name in model.SLOW_VECTORS}, "c4": 1, "c0": 1, "fu0": 1, "fu1": 1, "fl0": 1,
              "fg2": 1, "gear3": 1, "locked": 1}
    for name in model.SLOW_VECTORS:
        slow[name] = numpy.full(2, vdd * levels[name])
    state = model.lines_at(slow, numpy.array([0.5e-9]), vdd)
    assert (state["coarse"][0], state["fine"][0], state["fg"][0], state["gear"][0], state["locked"][0]) == \
           (17, 9, 4, 8, 1)


def test_natural_first_error_by_hand():
    fit = fitted(capture=100e-12, count=16, delay=200e-12)
    # 3.2 GHz from phase 0: restart edge at 45 ns is clk edge 72 exactly, so
    # the capture takes edge 73 (45.625 ns) and fb rises 15 clk later plus delay.
    found = model.natural_first_error(fit, 3.2e9)
    assert found == pytest.approx(45.625e-9 + 15 * 625e-12 + 200e-12 - 55e-9, abs=1e-15)


def test_reference_edges_step_and_modulation():
    edges = model.reference_edges(10, 100e-12, first=5)
    assert numpy.diff(edges)[4] == pytest.approx(PERIOD + 100e-12)
    assert numpy.diff(edges)[3] == pytest.approx(PERIOD)
    assert numpy.diff(edges)[5] == pytest.approx(PERIOD)
    edges, spans = model.modulated_edges(0, 4, [(1e6, 100)], peak=10e-12, settle=10)
    nominal = model.FIRST_EDGE + PERIOD * numpy.arange(len(edges))
    assert spans == [(1e6, 10, 110)]
    assert numpy.max(numpy.abs(edges - nominal)) == pytest.approx(10e-12, rel=1e-3, abs=0)
    assert numpy.all(edges[:10] == nominal[:10])


# ------------------------------------------------------------------------------
# Verilog-A model in ngspice
# ------------------------------------------------------------------------------
LINES = model.BANK_LINES


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    if not shutil.which("openvaf") or not shutil.which("ngspice"):
        pytest.fail("openvaf and ngspice are needed")
    built = tmp_path_factory.mktemp("osdi") / "dco.osdi"
    done = subprocess.run(["openvaf", str(model.SOURCE), "-o", str(built)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return built


def simulate(osdi, folder, card, threshold, stop=120e-9, window=0.0, polarity=1):
    """The model alone at constant lines, restarted on edge 3, with its detector on fb.

    fb lags the reference by 200 ps after the restart, so a threshold of
    -220 ps reads fb 20 ps early."""
    edges = model.FIRST_EDGE + PERIOD * numpy.arange(-1, int(stop / PERIOD) + 2)
    ramp = " ".join(f"{time:.6e} {index - 1}" for index, time in enumerate(edges) if time >= 0)
    deck = "\n".join([
        "model alone", ".control", f"pre_osdi {osdi}", ".endc", "vdd vdd 0 1.8",
        f"vphase refphase 0 pwl(0 {-model.FIRST_EDGE / PERIOD} {ramp})",
        "varm arm 0 pwl(0 0 30n 0 30.1n 1.8 40n 1.8 40.1n 0)", "vsleep sleep 0 0",
        *[f"v{name} {name} 0 0" for name in LINES],
        "ndco vdd 0 sleep " + " ".join(LINES) + " refphase arm ti tq fb "
        + " ".join(model.STATE_LINES) + " fbphase dco", card,
        "nbb vdd 0 refphase fbphase early refo bb",
        f".model bb ilmlock_bbpd threshold={threshold} window={window} polarity={polarity}",
        ".control", "set num_threads=1", f"tran 1n {stop} 0 20p",
        "wrdata out.txt v(fb) v(ti) v(s0) v(early) v(fbphase)", ".endc", ".end", ""])
    (folder / "alone.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "alone.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    data = numpy.loadtxt(folder / "out.txt")
    return {"time": data[:, 0], "fb": data[:, 1], "ti": data[:, 3], "s0": data[:, 5], "early": data[:, 7],
            "fbphase": data[:, 9]}


def integer_crossing(time, phase, after):
    """Time at which a phase first reaches an integer after a given time."""
    inside = time > after
    time, phase = time[inside], phase[inside]
    target = numpy.ceil(phase[0])
    index = numpy.nonzero(phase >= target)[0][0]
    return numpy.interp(target, phase[index - 1:index + 1], time[index - 1:index + 1])


def test_model_frequency_restart_and_detector(osdi, tmp_path):
    fit = fitted(base=1 / 3.2 ** 2, base_slope=0.0, capture=100e-12, delay=200e-12)
    card = fit.dco_card(name="dco")
    found = simulate(osdi, tmp_path, card, threshold=-220e-12)

    ti = measure.crossings(found["time"], found["ti"], 0.9)
    assert 1 / numpy.polyfit(numpy.arange(len(ti)), ti, 1)[0] == pytest.approx(1.6e9, rel=1e-5)
    # restart on the edge at 35 ns, first fb edge in step one period later
    first = integer_crossing(found["time"], found["fbphase"], 40e-9)
    assert first - 45e-9 == pytest.approx(model.natural_first_error(fit, 3.2e9, edge=3), abs=0.1e-12)
    assert first == pytest.approx(45.2e-9, abs=0.1e-12)
    fb = measure.crossings(found["time"], found["fb"], 0.9)
    assert fb[fb > 40e-9][0] == pytest.approx(first, abs=5e-12)
    assert numpy.diff(fb[fb > 40e-9]) == pytest.approx(PERIOD, abs=5e-12)

    # s0 rises seven clk edges before fb
    s0 = measure.crossings(found["time"], found["s0"], 0.9)
    assert first - s0[s0 < first][-1] == pytest.approx(7 * 625e-12, abs=6e-12)

    # fb moved 20 ps early: early high
    assert found["early"][-1] > 1.7


def test_model_detector_sign_window_and_polarity(osdi, tmp_path):
    fit = fitted(base=1 / 3.2 ** 2, base_slope=0.0, capture=100e-12, delay=200e-12)
    card = fit.dco_card(name="dco")
    assert simulate(osdi, tmp_path, card, threshold=-180e-12)["early"][-1] < 0.1
    assert simulate(osdi, tmp_path, card, threshold=-220e-12, polarity=-1)["early"][-1] < 0.1

    # Before the restart fb lags by 4.4 ns, so the decision kept inside the
    # window is late.
    assert simulate(osdi, tmp_path, card, threshold=-220e-12, window=50e-12)["early"][-1] < 0.1
    assert simulate(osdi, tmp_path, card, threshold=-220e-12, window=30e-12)["early"][-1] > 1.7


# ------------------------------------------------------------------------------
# Loop deck
# ------------------------------------------------------------------------------
PORTS = {"inputs": [["ref_n", 1], ["reset_n", 1], ["early_n", 1], ["state_n", 8], ["ti_n", 1], ["tq_n", 1],
                    ["preset_coarse", 5], ["preset_fine", 7], ["preset_gain", 4], ["use_preset", 1],
                    ["hold_gear", 1], ["coarse_floor", 5]],
         "outputs": [["coarse", 5], ["fine_binary", 2], ["fine_gain", 4], ["fast", 1], ["arm", 1], ["sleep", 1],
                     ["gear", 4],
                     ["locked", 1], ["failure", 1], ["fine_unary", 31]]}


@pytest.fixture()
def deck_setting(tmp_path, monkeypatch):
    import json
    library = tmp_path / "ilmlock_cosim.so"
    library.write_text("")
    (tmp_path / "ilmlock_cosim.ports.json").write_text(json.dumps(PORTS))
    built = tmp_path / "dco.osdi"
    built.write_text("")
    monkeypatch.setattr(model, "OSDI", built)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    return library


def test_model_deck_joins_the_logic_without_boundary_cells(deck_setting):
    body = model.loop_deck(fitted(), model.reference_edges(20), (12, 64, 8), detector="model",
                           library=deck_setting)
    assert "sky130_fd_sc_hd" not in body
    assert "invert=1" in body and "polarity=1" in body
    assert "stop when" not in body
    dac = next(line for line in body.splitlines() if line.startswith("alogic_dac "))
    assert "fast" in dac.split("] [")[1].rstrip("] logic_dac").split() and "cw_fast fast 0 20f" in body


def test_settling_deck_has_kit_cells_and_stops_after_the_tracking_gear(deck_setting):
    body = model.loop_deck(fitted(output_delay=30e-12, wiring=("fb", "fbb")), model.reference_edges(20),
                           (12, 64, 8), library=deck_setting, after_tracking=65)
    assert body.count("sky130_fd_sc_hd__buf_2") == 5 + 33 + 4 + 3 + 1
    assert "xbuf_fast logic_fast 0 0 vdd vdd fast sky130_fd_sc_hd__buf_2" in body
    assert "cw_fast fast 0 20f" in body
    assert body.count("sky130_fd_sc_hd__inv_1") == 12
    assert "stop when v(gear3) > 0.9" in body
    assert "delay=1.9600e-10" in body


def test_cold_deck_stops_after_the_lock_flag(deck_setting):
    body = model.loop_deck(fitted(), model.reference_edges(20), (12, 64, 8), detector="model",
                           library=deck_setting, after_locked=80)
    assert "stop when v(locked) > 0.9" in body
    assert "stop when v(gear3)" not in body
    with pytest.raises(model.ModelError):
        model.loop_deck(fitted(), model.reference_edges(20), (12, 64, 8), detector="model",
                        library=deck_setting, after_locked=80, after_tracking=65)


def test_loop_deck_refuses_an_unknown_detector(deck_setting):
    with pytest.raises(model.ModelError):
        model.loop_deck(fitted(), model.reference_edges(20), (12, 64, 8), detector="ideal", library=deck_setting)


def test_stale_model_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "OSDI", tmp_path / "missing.osdi")
    with pytest.raises(model.ModelError):
        model._osdi()


# ------------------------------------------------------------------------------
# First-edge placement of the step run
# ------------------------------------------------------------------------------
def test_next_shift_moves_the_reference_by_the_miss():
    # an edge 3 ps later than asked takes a reference 3 ps later
    assert model.next_shift(500e-12, 3e-12) == pytest.approx(503e-12, abs=0)
    assert model.next_shift(500e-12, -3e-12) == pytest.approx(497e-12, abs=0)
    with pytest.raises(model.ModelError):
        model.next_shift(500e-12, float("nan"))


def test_step_edges_carry_the_shift_and_the_step():
    edges = model.step_edges(12, 0.4e-9, -100e-12, 3)
    nominal = model.FIRST_EDGE + model.REF_PERIOD * numpy.arange(13)
    moved = numpy.zeros(13)
    moved[model.STEP_EDGE:] += 0.4e-9
    moved[model.STEP_EDGE + 3:] -= 100e-12
    assert edges == pytest.approx(nominal + moved, abs=1e-18)


def test_step_response_places_the_first_edge_by_a_short_run(monkeypatch, tmp_path):
    # The model's fb runs 400 ps later than its prediction, and each run's
    # feedback edges follow the nominal edges, whatever the reference does.
    fit = fitted()
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    late = model.natural_first_error(fit, fit.frequency(12, 64, 8)) + 400e-12
    runs = []

    def run_loop(name, body, folder, edges, vdd, detector, minutes=30):
        runs.append((name, len(edges), edges[model.STEP_EDGE]))
        nominal = model.FIRST_EDGE + model.REF_PERIOD * numpy.arange(len(edges))
        fb = nominal + late + 2e-12 * numpy.clip(numpy.arange(len(edges)) - model.STEP_EDGE, 0, None)
        slow = {"time": numpy.array([0.0, edges[-1]]), **{line: numpy.zeros(2) for line in model.SLOW_VECTORS}}
        return model.Run(edges, edges.copy(), fb, None, slow, 1.0, 10)
    monkeypatch.setattr(model, "loop_deck", lambda *arguments, **keywords: "deck")
    monkeypatch.setattr(model, "run_loop", run_loop)

    series = model.step_response(fit, tmp_path, (12, 64, 8), -49e-12, 100e-12, 3, 10)
    assert [name for name, _, _ in runs] == ["place", "step"]
    assert runs[0][1] == model.STEP_EDGE + 2 and runs[1][1] == model.STEP_EDGE + 3 + 10 + 2
    shift = runs[1][2] - (model.FIRST_EDGE + model.STEP_EDGE * model.REF_PERIOD)
    assert shift == pytest.approx(late + 49e-12, abs=1e-15)
    expected = -49e-12 + 2e-12 * numpy.arange(13)
    expected[3:] -= 100e-12
    assert series == pytest.approx(expected, abs=1e-15)

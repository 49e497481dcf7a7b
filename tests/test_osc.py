# ==============================================================================
# test_osc.py: oscillator bench maps, fine-gain rule, table and margins
# ==============================================================================

import numpy
import pytest

from ilmlock import osc


# ------------------------------------------------------------------------------
# Code maps
# ------------------------------------------------------------------------------
def test_fine_lines_thermometer_and_binary():
    lines = osc.fine_lines(0b0110101)
    assert [lines[f"fu{index}"] for index in range(31)] == [1] * 13 + [0] * 18
    assert [lines[f"fl{bit}"] for bit in range(2)] == [1, 0]


def test_fine_units_count_every_code():
    assert [osc.fine_units(code) for code in range(128)] == list(range(128))


def test_coarse_lines_msb_is_c4():
    assert osc.coarse_lines(16) == {"c0": 0, "c1": 0, "c2": 0, "c3": 0, "c4": 1}


def test_group_levels_sets_one_group():
    levels = osc.group_levels(3, "fu6", 5)
    assert sum(levels[line] for line in osc.FINE_LINES) == 1 and levels["fu6"] == 1
    assert (levels["c1"], levels["c0"], levels["fg2"], levels["fg0"]) == (1, 1, 1, 1)


@pytest.mark.parametrize("code", [-1, 128, 3.0, "7", None])
def test_fine_lines_rejects_bad_code(code):
    with pytest.raises(osc.OscError):
        osc.fine_lines(code)


@pytest.mark.parametrize("function, code", [(osc.coarse_lines, 32), (osc.gain_lines, 16), (osc.gain_lines, -1)])
def test_other_maps_reject_bad_code(function, code):
    with pytest.raises(osc.OscError):
        function(code)


def test_group_levels_rejects_unknown_group():
    with pytest.raises(osc.OscError):
        osc.group_levels(0, "fu31", 0)


# ------------------------------------------------------------------------------
# Fine-gain rule
# ------------------------------------------------------------------------------
def test_span_law_is_linear_through_both_codes():
    spans = osc.span_law(numpy.array([4, 12, 0, 8]), 10e6, 30e6)
    assert numpy.allclose(spans, [10e6, 30e6, 0.0, 20e6])


def test_choose_fg_known_answer():
    # span 2.5 MHz a code from 10 MHz at fg 4: 18 + 5 MHz is 13 MHz above, 5.2 codes, so fg 9
    assert osc.choose_fg(10e6, 30e6, 18e6) == 9


def test_choose_fg_catches_factor_of_two():
    assert osc.choose_fg(10e6, 30e6, 36e6) == 15
    assert osc.choose_fg(20e6, 60e6, 18e6) == 5


def test_choose_fg_swapped_spans_fail():
    with pytest.raises(osc.OscError):
        osc.choose_fg(30e6, 10e6, 18e6)


def test_choose_fg_clips_to_the_trim_range():
    assert osc.choose_fg(10e6, 30e6, 100e6) == 15
    assert osc.choose_fg(10e6, 30e6, 1e6) == 2
    assert osc.choose_fg(40e6, 60e6, 1e6) == 0


@pytest.mark.parametrize("low, high, step", [(0.0, 30e6, 18e6), (-10e6, 30e6, 18e6), (10e6, numpy.nan, 18e6),
                                             (10e6, 30e6, 0.0), (10e6, 10e6, 18e6)])
def test_choose_fg_rejects_garbled_input(low, high, step):
    with pytest.raises(osc.OscError):
        osc.choose_fg(low, high, step)


def test_fine_cal_known_answer():
    fg, step, low, high = osc.fine_cal(3.210e9, 3.200e9, 3.210e9, 3.180e9, 3.192e9)
    assert (fg, step, low, high) == (9, pytest.approx(18e6), pytest.approx(10e6), pytest.approx(30e6))


def test_fine_cal_takes_the_larger_step_to_a_neighbour():
    # 12 MHz to the band below, 18 MHz to the band above, in both orders
    fg, step, _, _ = osc.fine_cal(3.210e9, 3.200e9, 3.210e9, 3.180e9, 3.198e9, above_high=3.228e9)
    assert step == pytest.approx(18e6) and fg == 9
    fg, step, _, _ = osc.fine_cal(3.210e9, 3.200e9, 3.210e9, 3.180e9, 3.192e9, above_high=3.222e9)
    assert step == pytest.approx(18e6) and fg == 9
    fg, step, _, _ = osc.fine_cal(3.210e9, 3.200e9, 3.210e9, 3.180e9, 3.198e9)
    assert step == pytest.approx(12e6) and fg == 7
    with pytest.raises(osc.OscError):
        osc.fine_cal(3.010e9, 3.000e9, 3.010e9, 2.980e9, 3.028e9, last=True, above_high=3.040e9)


def test_fine_cal_last_band_takes_the_band_above():
    fg, step, _, _ = osc.fine_cal(3.010e9, 3.000e9, 3.010e9, 2.980e9, 3.028e9, last=True)
    assert step == pytest.approx(18e6) and fg == 9
    with pytest.raises(osc.OscError):
        osc.fine_cal(3.010e9, 3.000e9, 3.010e9, 2.980e9, 3.028e9)


# ------------------------------------------------------------------------------
# Code table from group capacitance
# ------------------------------------------------------------------------------
NODE_F = 3.0e-12
TOP_HZ = 3.5e9
CONSTANT = 1 / (TOP_HZ ** 2 * NODE_F)


def ideal_hz(added_f):
    """Frequency of an ideal tank with added_f more capacitance per side than at the top."""
    return (CONSTANT * (NODE_F + added_f)) ** -0.5


def steps(residual=0.0):
    """Group steps with unequal residuals: each coarse bit and fine group off its ideal size by its own share."""
    coarse = {f"c{bit}": 40e-15 * 2 ** bit * (1 + residual * (bit - 2) / 5) for bit in range(5)}
    fine = {line: 0.33e-15 * units * (1 + residual * ((index % 7) - 3) / 10)
            for index, (line, units) in enumerate(osc.FINE_GROUPS.items())}
    return coarse, fine


def expected(coarse_f, fine_f, coarse, fine):
    return ideal_hz(osc.code_capacitance(coarse_f, fine_f, coarse, fine))


@pytest.mark.parametrize("residual", [0.0, 0.2])
def test_anchored_table_matches_ideal_tank(residual):
    coarse_f, fine_f = steps(residual)
    anchors = [(0, 0, expected(coarse_f, fine_f, 0, 0)), (6, 0, expected(coarse_f, fine_f, 6, 0))]
    table, offset, constant = osc.anchored_table(coarse_f, fine_f, anchors)
    assert table.shape == (32, 128)
    assert constant == pytest.approx(CONSTANT, rel=1e-9, abs=0)
    for coarse, fine in [(0, 0), (0, 127), (17, 64), (31, 127), (6, 63), (6, 64), (5, 2), (5, 1)]:
        assert table[coarse, fine] == pytest.approx(expected(coarse_f, fine_f, coarse, fine), rel=1e-9)


def test_anchored_table_known_lsb():
    # 0.33 fF on 3 pF at 3.5 GHz moves the tank by f/2 x C/C, 0.1925 MHz
    coarse_f, fine_f = steps()
    anchors = [(0, 0, ideal_hz(0)), (31, 127, expected(coarse_f, fine_f, 31, 127))]
    table, _, _ = osc.anchored_table(coarse_f, fine_f, anchors)
    assert table[0, 0] - table[0, 1] == pytest.approx(3.5e9 / 2 * 0.33e-15 / 3e-12, rel=2e-4)


def test_anchored_table_anchors_in_either_order():
    coarse_f, fine_f = steps(0.2)
    anchors = [(0, 0, expected(coarse_f, fine_f, 0, 0)), (9, 0, expected(coarse_f, fine_f, 9, 0))]
    first, _, _ = osc.anchored_table(coarse_f, fine_f, anchors)
    second, _, _ = osc.anchored_table(coarse_f, fine_f, anchors[::-1])
    assert numpy.allclose(first, second, rtol=1e-12)


def test_anchored_table_catches_a_halved_group():
    coarse_f, fine_f = steps()
    anchors = [(0, 0, ideal_hz(0)), (6, 0, expected(coarse_f, fine_f, 6, 0))]
    right, _, _ = osc.anchored_table(coarse_f, fine_f, anchors)
    halved, _, _ = osc.anchored_table(coarse_f, dict(fine_f, fu15=fine_f["fu15"] / 2), anchors)
    # the 63 to 64 step is fu15 less fl1 and fl0, 4 - 2 - 1 units, and -1 with fu15 halved
    assert (halved[6, 63] - halved[6, 64]) / (right[6, 63] - right[6, 64]) == pytest.approx(-1.0, abs=0.01)


def test_anchored_table_catches_reversed_group_order():
    coarse_f, fine_f = steps()
    swapped = dict(fine_f, fl1=fine_f["fl0"], fl0=fine_f["fl1"])
    table, _, _ = osc.anchored_table(coarse_f, swapped, [(0, 0, ideal_hz(0)), (6, 0, expected(coarse_f, fine_f, 6, 0))])
    assert (table[:, :-1] - table[:, 1:]).min() < 0


def test_anchored_table_uses_c4_as_largest_bit():
    coarse_f, fine_f = steps()
    table, _, _ = osc.anchored_table(coarse_f, fine_f, [(0, 0, ideal_hz(0)), (6, 0, expected(coarse_f, fine_f, 6, 0))])
    assert table[16, 0] == pytest.approx(ideal_hz(coarse_f["c4"]), rel=1e-9)
    assert table[1, 0] == pytest.approx(ideal_hz(coarse_f["c0"]), rel=1e-9)


@pytest.mark.parametrize("damage", ["missing", "nan", "negative", "same_anchor", "faster_anchor", "one_anchor"])
def test_anchored_table_rejects_garbled_input(damage):
    coarse_f, fine_f = steps()
    anchors = [(0, 0, ideal_hz(0)), (6, 0, expected(coarse_f, fine_f, 6, 0))]
    if damage == "missing":
        del fine_f["fl1"]
    elif damage == "nan":
        fine_f["fu3"] = numpy.nan
    elif damage == "negative":
        coarse_f["c2"] = -coarse_f["c2"]
    elif damage == "same_anchor":
        anchors[1] = (0, 0, anchors[1][2])
    elif damage == "faster_anchor":
        anchors[1] = (6, 0, 1.01 * ideal_hz(0))
    else:
        anchors = anchors[:1]
    with pytest.raises(osc.OscError):
        osc.anchored_table(coarse_f, fine_f, anchors)


def test_band_nearest_picks_closest_mid_code():
    table = numpy.linspace(3.6e9, 2.9e9, 32)[:, None] - numpy.arange(128)[None, :] * 0.2e6
    chosen = osc.band_nearest(table, 3.2e9)
    distances = numpy.abs(table[:, 64] - 3.2e9)
    assert distances[chosen] == distances.min()


def test_guess_band_known_answer():
    # coarse 0 at 3.5 GHz and 31 at 2.9 GHz, span of 1.3 steps: band 11 has its mid code nearest 3.2 GHz
    band = osc.guess_band(3.5e9, 2.9e9)
    step = (2.9e9 ** -2 - 3.5e9 ** -2) / 31
    mids = (3.5e9 ** -2 + step * (numpy.arange(32) + 1.3 * 64 / 127)) ** -0.5
    assert band == int(numpy.argmin(numpy.abs(mids - 3.2e9)))
    assert 9 <= band <= 13


@pytest.mark.parametrize("top, bottom", [(2.9e9, 3.5e9), (3.5e9, numpy.nan), (3.5e9, 0.0)])
def test_guess_band_rejects_garbled_input(top, bottom):
    with pytest.raises(osc.OscError):
        osc.guess_band(top, bottom)


def test_cal_inputs_take_the_band_and_its_neighbour():
    low = numpy.arange(32 * 128, dtype=float).reshape(32, 128)
    high = -low
    inputs, last, above = osc.cal_inputs(low, high, 6)
    assert inputs == (low[6, 0], low[6, 127], high[6, 0], high[6, 127], high[7, 0]) and not last
    assert above == high[5, 0]
    inputs, last, above = osc.cal_inputs(low, high, 31)
    assert inputs[-1] == high[30, 0] and last and above is None
    assert osc.cal_inputs(low, high, 0)[2] is None


def test_swing_shift_known_answer():
    coarse_f, fine_f = steps()
    offset = CONSTANT * NODE_F
    bank = {line: 40e-15 for line in osc.FINE_LINES}
    stretched = {line: 40e-15 + 0.1e-15 for line in osc.FINE_LINES}
    shift = osc.swing_shift(bank, stretched, offset, CONSTANT, 0.0, 0, coarse_f, fine_f)
    assert shift == pytest.approx(ideal_hz(33 * 0.1e-15) - ideal_hz(0), rel=1e-9)
    assert shift < 0


# ------------------------------------------------------------------------------
# Group capacitance from driven runs
# ------------------------------------------------------------------------------
def driven_waves(hz=3.2e9, stop=8e-9, groups=None, swap=False):
    """Tank nodes on a sine with a second harmonic, and each group's MIM current for a given capacitance."""
    time = numpy.sort(numpy.concatenate([numpy.arange(0, stop, 6.25e-12), numpy.arange(3.1e-12, stop, 9.7e-12)]))
    waves = {"time": time}
    for side, sign in (("p", 1), ("n", -1)):
        waves[f"out{side}"] = 0.7 + sign * 0.3 * numpy.sin(2 * numpy.pi * hz * time) + \
            0.01 * numpy.cos(4 * numpy.pi * hz * time)
        slope = sign * 0.3 * 2 * numpy.pi * hz * numpy.cos(2 * numpy.pi * hz * time) - \
            0.01 * 4 * numpy.pi * hz * numpy.sin(4 * numpy.pi * hz * time)
        for group, pairs in osc.GROUP_MIMS.items():
            size = (groups or {}).get(group, 10e-15) * (1.02 if side == "n" else 0.98)
            for device, node in pairs:
                if node == f"out{side}":
                    waves[f"i:{device}"] = (-1 if swap else 1) * size * slope
    return waves


def test_harmonic_known_sine():
    time = numpy.arange(0, 5e-9, 5e-12)
    wave = 0.2 + 0.3 * numpy.sin(2 * numpy.pi * 3.2e9 * time + 0.4)
    first = osc.harmonic(time, wave, 3.2e9, 1e-9, 10)
    assert abs(first) == pytest.approx(0.3, rel=1e-3)
    assert numpy.angle(first) == pytest.approx(0.4 - numpy.pi / 2 + 2 * numpy.pi * 3.2e9 * 1e-9 - 2 * numpy.pi * 3, abs=2e-3)
    assert osc.harmonic(time, wave, 3.2e9, 1e-9, 10, order=0).real == pytest.approx(0.2, rel=1e-6)
    assert abs(osc.harmonic(time, wave, 3.2e9, 1e-9, 10, order=2)) < 1e-4


@pytest.mark.parametrize("start, cycles", [(4.5e-9, 10), (-1e-9, 4)])
def test_harmonic_rejects_a_window_outside_the_run(start, cycles):
    time = numpy.arange(0, 5e-9, 5e-12)
    with pytest.raises(osc.OscError):
        osc.harmonic(time, numpy.sin(2 * numpy.pi * 3.2e9 * time), 3.2e9, start, cycles)


def test_harmonic_rejects_garbled_wave():
    time = numpy.arange(0, 5e-9, 5e-12)
    wave = numpy.sin(2 * numpy.pi * 3.2e9 * time)
    wave[300] = numpy.nan
    with pytest.raises(osc.OscError):
        osc.harmonic(time, wave, 3.2e9, 1e-9, 4)


def test_whole_cycles_counts_full_periods():
    assert osc.whole_cycles(3.2e9, 5e-9, 8e-9) == 9
    with pytest.raises(osc.OscError):
        osc.whole_cycles(3.2e9, 7e-9, 8e-9)


def test_group_capacitance_known_unequal_groups():
    sizes = {group: (1 + index / 10) * 1e-15 for index, group in enumerate(osc.GROUPS)}
    found = osc.group_capacitance(driven_waves(groups=sizes), 3.2e9, 5e-9, 9)
    for group in osc.GROUPS:
        assert found[group] == pytest.approx(sizes[group], rel=2e-3, abs=0)


def test_capacitance_undoes_trapezoidal_ringing():
    hz, size = 3.2e9, 12e-15
    time = numpy.cumsum(numpy.concatenate([[0.0], numpy.tile([4e-12, 11e-12, 7e-12], 400)]))
    voltage = 0.7 + 0.3 * numpy.sin(2 * numpy.pi * hz * time)

    # a trapezoidal capacitor's current, started 1 mA off, rings from point to point
    current = numpy.zeros_like(time)
    current[0] = 1e-3
    for index in range(1, len(time)):
        step = time[index] - time[index - 1]
        current[index] = 2 * size / step * (voltage[index] - voltage[index - 1]) - current[index - 1]
    assert osc.capacitance(time, current, voltage, hz, 5e-9, 9) == pytest.approx(size, rel=1e-3, abs=0)
    from_current = (osc.harmonic(time, current, hz, 5e-9, 9) / osc.harmonic(time, voltage, hz, 5e-9, 9)).imag
    assert abs(from_current / (2 * numpy.pi * hz) / size - 1) > 3e-3


def test_capacitance_rejects_a_garbled_current():
    waves = driven_waves()
    current = waves["i:xdco.xsfl0p"].copy()
    current[100] = numpy.nan
    with pytest.raises(osc.OscError):
        osc.capacitance(waves["time"], current, waves["outp"], 3.2e9, 5e-9, 9)
    with pytest.raises(osc.OscError):
        osc.capacitance(waves["time"], current[:-1], waves["outp"], 3.2e9, 5e-9, 9)


def test_group_capacitance_of_a_reversed_current_is_negative():
    found = osc.group_capacitance(driven_waves(swap=True), 3.2e9, 5e-9, 9)
    assert all(value < 0 for value in found.values())


def test_group_capacitance_rejects_a_missing_current():
    waves = driven_waves()
    del waves["i:xdco.xsfl0n"]
    with pytest.raises(KeyError):
        osc.group_capacitance(waves, 3.2e9, 5e-9, 9)


def test_group_capacitance_rejects_a_dead_drive():
    waves = driven_waves()
    waves["outp"] = numpy.full_like(waves["time"], 0.7)
    with pytest.raises(osc.OscError):
        osc.group_capacitance(waves, 3.2e9, 5e-9, 9)


def test_group_steps_keep_unequal_residuals_in_both_orders():
    off = {group: 40e-15 + index * 1e-17 for index, group in enumerate(osc.FINE_LINES)}
    on = {group: off[group] + (0.33e-15 * units) * (1 + 0.05 * (-1) ** index)
          for index, (group, units) in enumerate(osc.FINE_GROUPS.items())}
    found = osc.group_steps(on, off)
    for index, (group, units) in enumerate(osc.FINE_GROUPS.items()):
        assert found[group] == pytest.approx(0.33e-15 * units * (1 + 0.05 * (-1) ** index), rel=1e-9, abs=0)
    assert list(osc.group_steps(on, off, ["fl0", "fu30"])) == ["fl0", "fu30"]


def test_group_steps_catch_swapped_runs():
    off = {group: 40e-15 for group in osc.FINE_LINES}
    on = {group: 41e-15 for group in osc.FINE_LINES}
    with pytest.raises(osc.OscError):
        osc.group_steps(off, on)


@pytest.mark.parametrize("damage", ["missing", "nan", "equal"])
def test_group_steps_reject_garbled_input(damage):
    off = {group: 40e-15 for group in osc.FINE_LINES}
    on = {group: 41e-15 for group in osc.FINE_LINES}
    if damage == "missing":
        del off["fu7"]
    elif damage == "nan":
        on["fu7"] = numpy.nan
    else:
        on["fu7"] = off["fu7"]
    with pytest.raises(osc.OscError):
        osc.group_steps(on, off)


def test_drive_lines_rebuild_the_anchor_wave():
    hz = 3.2e9
    time = numpy.arange(0, 5e-9, 2e-12)
    wave = 0.7 + 0.3 * numpy.sin(2 * numpy.pi * hz * time + 0.3) + 0.02 * numpy.sin(4 * numpy.pi * hz * time + 1.1)
    shape = {"outp": [osc.harmonic(time, wave, hz, 1e-9, 10, order) for order in range(osc.HARMONICS + 1)]}
    rebuilt = numpy.full_like(time, 0.0)
    for line in osc.drive_lines(shape, hz, 1.1)[1:]:
        offset, amplitude, frequency, _, _, phase = (float(value) for value in line.split("sin(")[1].rstrip(")").split())
        rebuilt += offset + amplitude * numpy.sin(2 * numpy.pi * frequency * time + numpy.radians(phase))
    shifted = 0.7 + 1.1 * (wave - 0.7)
    # the drive starts at the window's start
    lag = int(round(1e-9 / 2e-12))
    assert numpy.max(numpy.abs(rebuilt[:-lag] - shifted[lag:])) < 2e-3


# ------------------------------------------------------------------------------
# Tank frequency
# ------------------------------------------------------------------------------
def test_tank_frequency_known_sine():
    time = numpy.arange(0, 20e-9, 6.25e-12)
    outp = 0.7 + 0.4 * numpy.sin(2 * numpy.pi * 3.2e9 * time)
    outn = 0.7 - 0.4 * numpy.sin(2 * numpy.pi * 3.2e9 * time)
    assert osc.tank_frequency(time, outp, outn, 5e-9, 20e-9) == pytest.approx(3.2e9, rel=1e-6)


def test_tank_frequency_swapped_sides_same_frequency():
    time = numpy.arange(0, 20e-9, 6.25e-12)
    wave = 0.4 * numpy.sin(2 * numpy.pi * 3.1e9 * time)
    assert osc.tank_frequency(time, -wave, wave, 5e-9, 20e-9) == pytest.approx(3.1e9, rel=1e-6)


def distorted_tank(hz, step=6.25e-12, stop=20e-9):
    """A tank wave with a third harmonic, on a grid that beats with its period."""
    time = numpy.arange(0, stop, step)
    wave = 0.5 * numpy.sin(2 * numpy.pi * hz * time + 0.4) + 0.05 * numpy.sin(6 * numpy.pi * hz * time + 1.0)
    return time, wave


def test_rising_edges_known_crossings():
    hz = 3.2037e9
    time = numpy.arange(0, 20e-9, 6.25e-12)
    wave = 0.5 * numpy.sin(2 * numpy.pi * hz * time + 0.4)
    exact = (2 * numpy.pi - 0.4) / (2 * numpy.pi * hz) + numpy.arange(60) / hz
    cubic = osc.rising_edges(time, wave)[:60]
    linear = osc.measure.crossings(time, wave, 0.0)[:60]
    assert numpy.max(numpy.abs(cubic - exact)) < 1e-16 < numpy.max(numpy.abs(linear - exact))


def test_rising_edges_keep_the_straight_line_at_the_ends():
    time = numpy.array([0.0, 1.0, 2.0])
    wave = numpy.array([-1.0, 1.0, 2.0])
    assert osc.rising_edges(time, wave) == pytest.approx([0.5])


def test_rising_edges_reject_a_garbled_wave():
    time = numpy.arange(0, 1e-9, 1e-11)
    wave = numpy.sin(2 * numpy.pi * 3e9 * time)
    wave[40] = numpy.nan
    with pytest.raises(osc.measure.MeasureError):
        osc.rising_edges(time, wave)


def test_tank_frequency_from_cubics_beats_the_straight_line():
    hz = 3.2037e9
    time, wave = distorted_tank(hz)
    errors = {cubic: abs(osc.tank_frequency(time, wave / 2, -wave / 2, 12e-9, 16e-9, cubic) / hz - 1)
              for cubic in (False, True)}
    assert errors[True] < 3e-7 and errors[False] > 10 * errors[True]


def test_tank_frequency_rejects_a_dead_tank():
    time = numpy.arange(0, 20e-9, 6.25e-12)
    with pytest.raises(osc.OscError):
        osc.tank_frequency(time, numpy.full_like(time, 0.7), numpy.full_like(time, 0.7), 5e-9, 20e-9)


# ------------------------------------------------------------------------------
# Preset code and table error
# ------------------------------------------------------------------------------
def ideal_table():
    coarse_f, fine_f = steps()
    return osc.anchored_table(coarse_f, fine_f, [(0, 0, ideal_hz(0)), (6, 0, expected(coarse_f, fine_f, 6, 0))])[0]


def test_preset_code_prefers_mid_range_band():
    table = ideal_table()
    band, code = osc.preset_code(table, 3.2e9)
    assert abs(table[band, code] - 3.2e9) <= 0.5 * (table[band, 0] - table[band, 1]) + 1
    others = [abs(int(numpy.argmin(numpy.abs(table[c] - 3.2e9))) - 63.5) for c in range(32)
              if table[c].min() <= 3.2e9 <= table[c].max()]
    assert abs(code - 63.5) == min(others)


def test_preset_code_rejects_unreachable_target():
    with pytest.raises(osc.OscError):
        osc.preset_code(ideal_table(), 5e9)


def test_tank_frequency_rejects_a_dying_tank():
    time = numpy.arange(0, 20e-9, 6.25e-12)
    wave = 0.4 * numpy.exp(-time / 1e-9) * numpy.sin(2 * numpy.pi * 3.2e9 * time)
    with pytest.raises(osc.OscError):
        osc.tank_frequency(time, wave, -wave, 10e-9, 20e-9)


def test_table_error_known_answer_both_orders():
    row = 3.2e9 - numpy.arange(128) * 0.2e6
    direct = {63: row[63] + 0.01e6, 64: row[64], 31: row[31], 32: row[32] - 0.03e6}
    assert osc.table_error(row, direct, [(63, 64), (31, 32)]) == pytest.approx(0.03e6)
    assert osc.table_error(row, direct, [(31, 32), (63, 64)]) == pytest.approx(0.03e6)
    direct[64] += 0.05e6
    assert osc.table_error(row, direct, [(63, 64)]) == pytest.approx(0.04e6)


def test_table_error_rejects_missing_runs():
    row = 3.2e9 - numpy.arange(128) * 0.2e6
    with pytest.raises(osc.OscError):
        osc.table_error(row, {63: row[63]}, [(63, 64)])
    with pytest.raises(osc.OscError):
        osc.table_error(row[:64], {63: row[63], 64: row[64]}, [(63, 64)])
    with pytest.raises(osc.OscError):
        osc.table_error(row, {}, [])


def test_table_error_pct_known_answer_both_orders():
    row = 3.2e9 - numpy.arange(128) * 0.2e6
    direct = {63: row[63] + 0.01e6, 64: row[64], 31: row[31], 32: row[32] - 0.03e6}
    # 63 to 64 steps 0.21 MHz direct against 0.2, 31 to 32 steps 0.23
    assert osc.table_error_pct(row, direct, [(63, 64), (31, 32)]) == pytest.approx(100 * 0.03 / 0.23)
    assert osc.table_error_pct(row, direct, [(31, 32), (63, 64)]) == pytest.approx(100 * 0.03 / 0.23)
    assert osc.table_error_pct(row, direct, [(63, 64)]) == pytest.approx(100 * 0.01 / 0.21)


def test_table_error_pct_catches_a_table_twice_the_step():
    row = 3.2e9 - numpy.arange(128) * 0.2e6
    direct = {63: row[63], 64: row[63] - 0.1e6}
    assert osc.table_error_pct(row, direct, [(63, 64)]) == pytest.approx(100.0)


def test_table_error_pct_fails_a_swapped_pair():
    row = 3.2e9 - numpy.arange(128) * 0.2e6
    with pytest.raises(osc.OscError):
        osc.table_error_pct(row, {63: row[64], 64: row[63]}, [(63, 64)])


@pytest.mark.parametrize("damage", ["missing", "nan_run", "nan_row", "short_row", "no_checks", "flat"])
def test_table_error_pct_rejects_garbled_input(damage):
    row = 3.2e9 - numpy.arange(128) * 0.2e6
    direct, checks = {63: row[63], 64: row[64]}, [(63, 64)]
    if damage == "missing":
        del direct[64]
    elif damage == "nan_run":
        direct[63] = numpy.nan
    elif damage == "nan_row":
        row[64] = numpy.nan
    elif damage == "short_row":
        row = row[:64]
    elif damage == "no_checks":
        checks = []
    else:
        direct[64] = direct[63]
    with pytest.raises(osc.OscError):
        osc.table_error_pct(row, direct, checks)


# ------------------------------------------------------------------------------
# Fine scale
# ------------------------------------------------------------------------------
def test_fine_scale_known_answer():
    coarse_f, fine_f = steps(0.2)
    zero = expected(coarse_f, fine_f, 14, 0)
    full = expected(coarse_f, {line: 0.85 * value for line, value in fine_f.items()}, 14, 127)
    assert osc.fine_scale(zero, full, fine_f, CONSTANT) == pytest.approx(0.85, abs=1e-9)


def test_fine_scale_catches_a_factor_of_two():
    coarse_f, fine_f = steps()
    zero = expected(coarse_f, fine_f, 14, 0)
    full = expected(coarse_f, {line: 2 * value for line, value in fine_f.items()}, 14, 127)
    assert osc.fine_scale(zero, full, fine_f, CONSTANT) == pytest.approx(2.0, abs=1e-9)
    assert osc.fine_scale(zero, full, {line: 2 * value for line, value in fine_f.items()}, CONSTANT) == \
        pytest.approx(1.0, abs=1e-9)


def test_fine_scale_fails_a_swapped_pair():
    coarse_f, fine_f = steps()
    zero, full = expected(coarse_f, fine_f, 14, 0), expected(coarse_f, fine_f, 14, 127)
    with pytest.raises(osc.OscError):
        osc.fine_scale(full, zero, fine_f, CONSTANT)


@pytest.mark.parametrize("damage", ["nan_zero", "nan_full", "none_full", "missing_group", "nan_group", "constant"])
def test_fine_scale_rejects_garbled_input(damage):
    coarse_f, fine_f = steps()
    zero, full, constant = expected(coarse_f, fine_f, 14, 0), expected(coarse_f, fine_f, 14, 127), CONSTANT
    if damage == "nan_zero":
        zero = numpy.nan
    elif damage == "nan_full":
        full = numpy.nan
    elif damage == "none_full":
        full = None
    elif damage == "missing_group":
        del fine_f["fu7"]
    elif damage == "nan_group":
        fine_f["fu7"] = numpy.nan
    else:
        constant = -constant
    with pytest.raises(osc.OscError):
        osc.fine_scale(zero, full, fine_f, constant)


def test_scale_at_is_linear_between_the_measured_codes():
    scales = {osc.FG_LOW: 0.8, osc.FG_HIGH: 1.0}
    assert osc.scale_at(scales, osc.FG_LOW) == 0.8
    assert osc.scale_at(scales, 6) == pytest.approx(0.85)
    assert osc.scale_at({**scales, 6: 0.9}, 6) == 0.9
    with pytest.raises(osc.OscError):
        osc.scale_at({osc.FG_HIGH: 1.0}, 6)


@pytest.mark.parametrize("scale", [0.0, -0.9, numpy.nan, numpy.inf])
def test_scaled_steps_reject_a_garbled_scale(scale):
    with pytest.raises(osc.OscError):
        osc.scaled_steps(steps()[1], scale)


# The fake bank: driven group steps whose unit grows with fg, and a tank
# whose true fine weights are TRUE_SCALE times the driven ones at FG_LOW
# and FG_HIGH.
TRUE_SCALE = {osc.FG_LOW: 0.8, osc.FG_HIGH: 0.9}


def driven_fine(fg):
    return {line: 0.33e-15 * units * (0.5 + fg / 8) for line, units in osc.FINE_GROUPS.items()}


def true_fine(fg, scales=TRUE_SCALE):
    return {line: osc.scale_at(scales, fg) * value for line, value in driven_fine(fg).items()}


def levels_code(levels):
    coarse = sum(levels[line] << (4 - index) for index, line in enumerate(osc.COARSE_LINES))
    fg = sum(levels[line] << (3 - index) for index, line in enumerate(osc.GAIN_LINES))
    return coarse, fg


def fake_bank(monkeypatch, anchor_band, scales=TRUE_SCALE):
    coarse_f = steps()[0]
    ran = []

    def hz(levels):
        coarse, fg = levels_code(levels)
        added = sum(coarse_f[line] for line in osc.COARSE_LINES if levels[line]) + \
            sum(true_fine(fg, scales)[line] for line in osc.FINE_LINES if levels[line])
        return ideal_hz(added)

    def settled(folder, tag, levels, high_v, extras=False, run=osc.SETTLED_RUN, window=osc.SETTLED_WINDOW,
                start=None):
        ran.append(tag)
        return {"hz": hz(levels), "drift_hz": 0.0}, 1.0

    def driven(folder, tag, levels, high_v, shape, hz_drive, scale=1.0):
        ran.append(tag)
        fg = levels_code(levels)[1]
        return {line: value + 1e-12 for line, value in driven_fine(fg).items()}, 1.0

    anchor = {"hz": ideal_hz(osc.code_capacitance(coarse_f, driven_fine(0), anchor_band, 0)), "drift_hz": 0.0,
              "start": {}, "shape": {}}

    def bank_runs(folder, cpu, ends=True):
        return {"band": anchor_band, "anchor": anchor, "top": None, "high_v": [1.0] * 16,
                "anchors": [(0, 0, ideal_hz(0)), (anchor_band, 0, anchor["hz"])],
                "off": {line: 1e-12 for line in osc.FINE_LINES}, "on": {}, "coarse_f": coarse_f,
                "fine_f": {fg: driven_fine(fg) for fg in (osc.FG_LOW, osc.FG_HIGH)}, "constant_ac": None}

    monkeypatch.setattr(osc, "bank_runs", bank_runs)
    monkeypatch.setattr(osc, "settled", settled)
    monkeypatch.setattr(osc, "driven", driven)
    return coarse_f, ran


def true_choice(coarse_f, fine):
    anchors = [(0, 0, ideal_hz(0)), (6, 0, expected(coarse_f, fine(0), 6, 0))]
    tables = {fg: osc.anchored_table(coarse_f, fine(fg), anchors)[0] for fg in (osc.FG_LOW, osc.FG_HIGH)}
    band = osc.band_nearest(0.5 * (tables[osc.FG_LOW] + tables[osc.FG_HIGH]))
    inputs, last, above = osc.cal_inputs(tables[osc.FG_LOW], tables[osc.FG_HIGH], band)
    return band, osc.fine_cal(*inputs, last, above)[0]


def test_bank_table_scales_to_the_settled_pair(monkeypatch, tmp_path):
    coarse_f, ran = fake_bank(monkeypatch, anchor_band=10)
    band, fg = true_choice(coarse_f, true_fine)
    assert (band, fg) != true_choice(coarse_f, driven_fine)
    found = osc.bank_table(tmp_path, {})
    assert (found["band"], found["fg"]) == (band, fg)
    assert found["scales"][osc.FG_LOW] == pytest.approx(0.8, abs=1e-9)
    assert found["scales"][osc.FG_HIGH] == pytest.approx(0.9, abs=1e-9)
    for code in (osc.FG_LOW, osc.FG_HIGH, fg):
        table = found["tables"][code][0]
        truth = [expected(coarse_f, true_fine(code), band, fine) for fine in (0, 63, 64, 127)]
        assert table[band, [0, 63, 64, 127]] == pytest.approx(truth, rel=1e-9)
        assert found["driven_f"][code] == pytest.approx(driven_fine(code), rel=1e-9, abs=0)
    # the anchor lies on another band, so fine 0 runs on the searched band
    assert f"osc_pair_{band}_0" in ran and f"osc_pair_{band}_127_{osc.FG_LOW}" in ran


def test_bank_table_takes_the_pair_again_where_the_scale_moves_the_band(monkeypatch, tmp_path):
    # twice the driven weights move the band from 14 to 13
    doubled = {osc.FG_LOW: 2.0, osc.FG_HIGH: 2.0}
    coarse_f, ran = fake_bank(monkeypatch, 10, doubled)
    assert true_choice(coarse_f, driven_fine)[0] == 14
    band, fg = true_choice(coarse_f, lambda code: true_fine(code, doubled))
    assert band == 13
    found = osc.bank_table(tmp_path, {})
    assert (found["band"], found["fg"], found["pair"]["band"]) == (13, fg, 13)
    assert found["scales"][osc.FG_LOW] == pytest.approx(2.0, abs=1e-9)
    assert {"osc_pair_14_0", "osc_pair_13_0", f"osc_pair_13_127_{osc.FG_HIGH}"} <= set(ran)


def test_bank_table_takes_the_anchor_as_fine_0_on_its_band(monkeypatch, tmp_path):
    coarse_f, _ = fake_bank(monkeypatch, anchor_band=0)
    band, _ = true_choice(coarse_f, true_fine)
    coarse_f, ran = fake_bank(monkeypatch, anchor_band=band)
    found = osc.bank_table(tmp_path, {})
    assert found["pair"]["zero"]["hz"] == found["anchor"]["hz"]
    assert not [tag for tag in ran if tag.endswith("_0")]


def test_scale_lines_name_each_span_and_scale():
    report = {"fg": 7, "scales": {4: 0.85, 12: 0.87, 7: 0.8575}, "driven_table": ideal_table(),
              "pair": {"band": 14, "zero": {"hz": 3.2e9}, "full": {12: {"hz": 3.17e9}, 4: {"hz": 3.19e9}}}}
    first, second = osc.scale_lines(report)
    assert "band 14: spans 10.000 MHz at fg 4 (scale 0.8500), 30.000 MHz at fg 12 (scale 0.8700)" in first
    assert first.endswith("scale 0.8575 at fg 7") and second.startswith("* driven weights alone at fg 7")


def test_bank_table_of_a_sample_keeps_the_driven_weights(monkeypatch, tmp_path):
    coarse_f, ran = fake_bank(monkeypatch, anchor_band=10)
    found = osc.bank_table(tmp_path, {}, ends=False)
    assert found["scales"] == {} and found["pair"] is None
    assert (found["band"], found["fg"]) == true_choice(coarse_f, driven_fine)
    assert not [tag for tag in ran if tag.startswith("osc_pair")]


# ------------------------------------------------------------------------------
# Tail, start-up and tank
# ------------------------------------------------------------------------------
VDD_FF = 1.89


def stress_waves(amplitude_p=0.587, amplitude_n=0.5):
    """Bank waves with every coarse bit off and fine code 0 at ff's supply.

    The tank nodes swing about 0.55 V by their own amplitudes, each off
    island follows its tank node and the wells swing 0.1 V about 0.1 V
    under vdd.
    """
    phase = numpy.linspace(0, 4 * numpy.pi, 401)
    waves = {"outp": 0.55 + amplitude_p * numpy.sin(phase), "outn": 0.55 - amplitude_n * numpy.sin(phase)}
    for bit in range(5):
        waves[f"c{bit}"] = numpy.zeros_like(phase)
        waves[f"xdco.c{bit}b"] = numpy.full_like(phase, VDD_FF)
        waves[f"xdco.sp{bit}"] = waves["outp"]
        waves[f"xdco.sn{bit}"] = waves["outn"]
    for group in osc.FINE_LINES:
        waves[group] = numpy.zeros_like(phase)
        waves[f"xdco.{group}b"] = numpy.full_like(phase, VDD_FF)
        waves[f"xdco.k{group}"] = numpy.full_like(phase, VDD_FF)
        for side, sign in (("p", 1), ("n", -1)):
            waves[f"xdco.m{group}{side}"] = VDD_FF - 0.1 + sign * 0.1 * numpy.sin(phase)
    waves["fhi"] = numpy.full_like(phase, VDD_FF - 0.1)
    waves["flo"] = numpy.full_like(phase, VDD_FF)
    return waves


def test_bank_stress_known_answer():
    # outp dips to -0.037 V under a tie gate on 1.89 V
    stress = osc.bank_stress(stress_waves(), numpy.ones(401, dtype=bool), VDD_FF)
    assert set(stress) == set(osc.STRESS_CLASSES)
    assert stress["tie"] == pytest.approx(1.927, abs=1e-4)
    assert stress["switch"] == pytest.approx(1.137, abs=1e-4)
    assert stress["shunt"] == pytest.approx(1.137, abs=1e-4)
    assert stress["varactor"] == pytest.approx(0.2, abs=1e-4)
    assert stress["fine_switch"] == pytest.approx(VDD_FF, abs=1e-9)
    assert stress["inverter"] == pytest.approx(VDD_FF, abs=1e-9)


def test_bank_stress_switch_sees_both_islands():
    # 0.5 V either side of 0.7 V: 1.0 V across the switch, 1.2 V from its gate
    stress = osc.bank_stress({**stress_waves(), "xdco.sp2": numpy.full(401, 1.2), "xdco.sn2": numpy.full(401, 0.2)},
                             numpy.ones(401, dtype=bool), VDD_FF)
    assert stress["switch"] == pytest.approx(1.2, abs=1e-4)
    stress = osc.bank_stress({**stress_waves(0.3, 0.3), "xdco.sp2": numpy.full(401, 1.0),
                              "xdco.sn2": numpy.full(401, -0.3)}, numpy.ones(401, dtype=bool), VDD_FF)
    assert stress["switch"] == pytest.approx(1.3, abs=1e-4)


@pytest.mark.parametrize("amplitudes", [(0.687, 0.5), (0.5, 0.687)])
def test_bank_stress_takes_the_worse_side_in_both_orders(amplitudes):
    stress = osc.bank_stress(stress_waves(*amplitudes), numpy.ones(401, dtype=bool), VDD_FF)
    assert stress["tie"] == pytest.approx(VDD_FF - 0.55 + 0.687, abs=1e-4)


def test_bank_stress_reads_only_the_window():
    # over the outp half cycles below 0.55 V the shunts see outn's crest
    window = numpy.zeros(401, dtype=bool)
    window[100:201] = True
    assert osc.bank_stress(stress_waves(), window, VDD_FF)["shunt"] == pytest.approx(1.05, abs=1e-4)


@pytest.mark.parametrize("damage", ["missing", "nan", "empty"])
def test_bank_stress_rejects_garbled_input(damage):
    waves = stress_waves()
    window = numpy.ones(401, dtype=bool)
    if damage == "missing":
        del waves["xdco.kfl0"]
    elif damage == "nan":
        waves["xdco.sn3"] = waves["xdco.sn3"].copy()
        waves["xdco.sn3"][200] = numpy.nan
    else:
        window[:] = False
    with pytest.raises(osc.OscError):
        osc.bank_stress(waves, window, VDD_FF)


def test_stress_nodes_cover_every_bank_device():
    nodes = set(osc.STRESS_NODES) | set(osc.SAVED_NODES) | {"0", "vdd"}
    devices = osc.bank_devices()
    assert all(node in nodes for pairs in devices.values() for pair in pairs for node in pair)
    # four rated pairs a transistor, two varactors a group
    assert len(devices["tie"]) == 4 * 10 and len(devices["varactor"]) == 2 * len(osc.FINE_LINES)


def test_tail_margin_takes_the_least_device():
    assert osc.tail_margin(1.8, 1.6, 1.35, -0.12, 0.1) == pytest.approx(0.08)
    assert osc.tail_margin(1.8, 1.7, 1.35, -0.05, 0.1) == pytest.approx(0.05)


def test_tail_margin_rejects_nan():
    with pytest.raises(osc.OscError):
        osc.tail_margin(1.8, numpy.nan, 1.35, 0.1, 0.1)


def pair_sweep(gm_n, gds_n, gm_p, gds_p, tank_loss):
    """Real differential admittance of a cross-coupled pair on a tank, from nodal stamps.

    Each side carries one NMOS and one PMOS whose gate is the other side,
    and the tank's loss sits between the sides. A unit current into outp
    and out of outn gives the admittance.
    """
    stamps = numpy.zeros((2, 2))
    for gm, gds in ((gm_n, gds_n), (gm_p, gds_p)):
        for drain, gate in ((0, 1), (1, 0)):
            stamps[drain, drain] += gds
            stamps[drain, gate] += gm
    stamps += tank_loss * numpy.array([[1, -1], [-1, 1]])
    voltages = numpy.linalg.solve(stamps, [1.0, -1.0])
    return 1 / (voltages[0] - voltages[1])


def test_startup_margin_known_answer():
    # gm 40 mS and gds 4 mS in all on 5 mS of tank loss: 10 mS over 6 mS;
    # the /2 form reads 20 over 7 mS
    assert osc.startup_margin(5e-3, 40e-3, 4e-3) == pytest.approx(10 / 6, rel=1e-9)


@pytest.mark.parametrize("gm_n, gds_n, gm_p, gds_p, loss", [(14e-3, 1.5e-3, 9e-3, 0.6e-3, 6.4e-3),
                                                           (9e-3, 0.6e-3, 14e-3, 1.5e-3, 6.4e-3),
                                                           (25e-3, 2e-3, 5e-3, 0.2e-3, 3e-3)])
def test_startup_margin_matches_the_pair_stamps(gm_n, gds_n, gm_p, gds_p, loss):
    # the margin is the admittance that gm takes away over what is left without it
    with_gm = pair_sweep(gm_n, gds_n, gm_p, gds_p, loss)
    without_gm = pair_sweep(0, gds_n, 0, gds_p, loss)
    margin = (without_gm - with_gm) / without_gm
    gm_sum, gds_sum = 2 * (gm_n + gm_p), 2 * (gds_n + gds_p)
    assert osc.startup_margin(loss, gm_sum, gds_sum) == pytest.approx(margin, rel=1e-9)
    assert osc.sweep_margin(with_gm, gm_sum) == pytest.approx(margin, rel=1e-9)
    assert with_gm == pytest.approx(loss + (gds_sum - gm_sum) / 4, rel=1e-9)


def test_startup_margin_catches_a_halved_gm():
    assert osc.startup_margin(5e-3, 20e-3, 4e-3) == pytest.approx(5 / 6, rel=1e-9)


@pytest.mark.parametrize("loss, gm, gds", [(-1e-3, 40e-3, 1e-3), (0.0, 40e-3, 1e-3), (5e-3, 0.0, 1e-3),
                                           (5e-3, 40e-3, numpy.nan), (numpy.nan, 40e-3, 1e-3)])
def test_startup_margin_rejects_garbled_input(loss, gm, gds):
    with pytest.raises(osc.OscError):
        osc.startup_margin(loss, gm, gds)


def test_sweep_margin_known_answer():
    # -4 mS with 40 mS of gm in all: 10 mS over 6 mS
    assert osc.sweep_margin(-4e-3, 40e-3) == pytest.approx(10 / 6, rel=1e-9)


@pytest.mark.parametrize("real, gm", [(-10e-3, 40e-3), (-12e-3, 40e-3), (1e-3, 0.0), (numpy.nan, 40e-3)])
def test_sweep_margin_rejects_garbled_input(real, gm):
    with pytest.raises(osc.OscError):
        osc.sweep_margin(real, gm)


def rlc(frequency, resistance=500.0, capacitance=1.6e-12, inductance=1.5e-9):
    omega = 2 * numpy.pi * frequency
    return 1 / resistance + 1j * omega * capacitance + 1 / (1j * omega * inductance)


def test_resonance_of_a_parallel_tank():
    frequency = numpy.linspace(2.4e9, 4.0e9, 1601)
    f0, real, capacitance = osc.resonance(frequency, rlc(frequency))
    assert f0 == pytest.approx(1 / (2 * numpy.pi * numpy.sqrt(1.5e-9 * 1.6e-12)), rel=1e-4)
    assert real == pytest.approx(1 / 500.0)
    assert capacitance == pytest.approx(1.6e-12, rel=1e-3, abs=0)


@pytest.mark.parametrize("frequency", [numpy.linspace(2.4e9, 2.9e9, 11), numpy.linspace(3.5e9, 4.0e9, 11)])
def test_resonance_outside_the_sweep_fails(frequency):
    with pytest.raises(osc.OscError):
        osc.resonance(frequency, rlc(frequency))


def test_run_started_moves_on_only_after_a_cosh_stop(monkeypatch):
    tried = []

    def run(tag, body, folder=None, minutes=60):
        tried.append(body)
        if len(tried) < 3:
            raise osc.ngspice.SimulationError("deck: exit 1: ['Error: 2927.14 out of range for cosh']")
        return "log"

    monkeypatch.setattr(osc.ngspice, "run", run)
    assert osc.run_started("t", lambda card, inner: f"{card} {inner}", ".") == "log"
    assert tried == [".ic .nodeset", ".ic .ic", ".nodeset .nodeset"]

    def broken(tag, body, folder=None, minutes=60):
        raise osc.ngspice.SimulationError("deck: exit 1: ['timestep too small']")

    monkeypatch.setattr(osc.ngspice, "run", broken)
    with pytest.raises(osc.ngspice.SimulationError):
        osc.run_started("t", lambda card, inner: "", ".")


def test_well_nodesets_cover_every_well():
    text = osc.well_nodesets("xdco.", 1.71)
    assert text.startswith(".nodeset ") and text.count("=1.71") == 132
    assert "v(xdco.mfl0n)=1.71" in text and "v(xdco.xvfu30p.p2)=1.71" in text


def test_well_start_sets_each_group_at_its_level():
    levels = osc.code_levels(6, 5, 9)
    text = osc.well_start("xdco.", 1.71, levels, 1.583)
    initial, nodeset = text.splitlines()
    assert initial.startswith(".ic ") and initial.count("=1.583") == 4 and initial.count("=1.71") == 62
    assert "v(xdco.mfu0p)=1.583" in initial and "v(xdco.mfl0n)=1.583" in initial and "v(xdco.mfl1p)=1.71" in initial
    assert ".p2" not in initial and nodeset.startswith(".nodeset ") and nodeset.count("=1.583") == 4
    assert "v(xdco.xvfl0n.p2)=1.583" in nodeset


def test_well_start_needs_the_high_level_for_an_on_group():
    with pytest.raises(osc.OscError):
        osc.well_start("xdco.", 1.71, osc.code_levels(0, 1, 9))
    with pytest.raises(osc.OscError):
        osc.well_start("xdco.", 1.71, osc.code_levels(0, 1, 9), numpy.nan)
    with pytest.raises(osc.OscError):
        osc.well_start("xdco.", 1.71, card=".option")
    with pytest.raises(osc.OscError):
        osc.well_start("xdco.", 1.71, inner=".option")
    assert osc.well_start("xdco.", 1.71, osc.code_levels(0, 0, 9)).count("=1.71") == 132


# ------------------------------------------------------------------------------
# Run starts and decks
# ------------------------------------------------------------------------------
def test_tank_start_holds_both_sides_at_the_common_mode():
    start = osc.tank_start({"outp": 0.55, "outn": 0.53, "xdco.ptop": 1.08, "xdco.tmid": 1.46})
    assert start == pytest.approx({"outp": 0.54, "outn": 0.54, "xdco.ptop": 1.08})


@pytest.mark.parametrize("damage", ["missing", "nan"])
def test_tank_start_rejects_garbled_means(damage):
    means = {"outp": 0.55, "outn": 0.53, "xdco.ptop": 1.08}
    if damage == "missing":
        del means["outn"]
    else:
        means["xdco.ptop"] = numpy.nan
    with pytest.raises(osc.OscError):
        osc.tank_start(means)


def test_direct_deck_holds_the_start_in_its_operating_point():
    levels = osc.code_levels(7, 63, 8)
    start = {"outp": 0.54, "outn": 0.54, "xdco.ptop": 1.079}
    plain = osc.direct_deck(levels, 1.71, 1.59, 12e-9)
    held = osc.direct_deck(levels, 1.71, 1.59, 12e-9, start=start)
    line = [text for text in held.splitlines() if text.startswith(".ic v(outp)")]
    assert line == [".ic v(outp)=0.54 v(outn)=0.54 v(xdco.ptop)=1.079"]
    assert "v(outp)=" not in plain and "xcoil" in held and "xckbuf" in held


def test_driven_deck_leaves_out_the_tank_load():
    hz = 3.2e9
    shape = {node: [0.54, 0.3j, 0.01, 0.002] for node in ("outp", "outn")}
    text = osc.driven_deck(osc.code_levels(0, 0, 12), 1.71, 1.59, shape, hz, 1.0)
    assert "xdco " in text and "xbias " in text and "vdriveoutp_1" in text
    assert "xcoil" not in text and "xckbuf" not in text and "cdivp" not in text
    assert f"tran 1p {osc.DRIVEN_RUN * 1e9:.4f}n" in text


def test_ac_deck_alters_only_the_lines_that_change():
    cases = [osc.code_levels(0, 0, 12), osc.code_levels(31, 0, 12)]
    text = osc.ac_deck(cases, 1.71, False)
    alters = [line for line in text.splitlines() if line.startswith("alter ")]
    assert alters == [f"alter @vc{bit}[dc] = 0" for bit in range(4, -1, -1)]
    assert text.count("ac lin ") == 2 and "wrdata ac_0.txt" in text and "wrdata ac_1.txt" in text
    assert "print gm_sum_1 gds_sum_1" in text and "\nop\n" not in text
    single = osc.ac_deck(cases[:1], 1.71, True)
    assert "alter " not in single and single.count("ac lin ") == 1


def sweep_log(folder, prints, cases=2):
    for index in range(cases):
        hz = numpy.linspace(2.4e9, 4.0e9, 5)
        rows = [f"{f:.6e} {0.01 * (index + 1):.6e} {f:.6e} {f * 1e-12 - 3:.6e} {f:.6e} 1e-15" for f in hz]
        (folder / f"ac_{index}.txt").write_text("\n".join(rows) + "\n")
    return "\n".join(prints) + f"\nAccepted timepoints = 0\n{osc.ngspice.CPU_LINE} = 2.5\n"


def test_small_signals_read_each_case(monkeypatch, tmp_path):
    prints = ["gm_sum_0 = 4.0e-02", "gds_sum_0 = 3.0e-03", "gm_sum_1 = 5.0e-02", "gds_sum_1 = 2.0e-03"]
    monkeypatch.setattr(osc.ngspice, "run", lambda tag, body, folder, minutes: sweep_log(folder, prints))
    cases = [osc.code_levels(0, 0, 12), osc.code_levels(31, 0, 12)]
    (tmp_path / "osc_resonance").mkdir()
    results, seconds = osc.small_signals(cases, tmp_path, "osc_resonance")
    assert seconds == 2.5 and [r["gm_sum"] for r in results] == [0.04, 0.05]
    assert [r["gds_sum"] for r in results] == [0.003, 0.002]
    assert results[1]["admittance"].real == pytest.approx([0.02] * 5)


def test_small_signals_fail_without_a_case_gm(monkeypatch, tmp_path):
    prints = ["gm_sum_0 = 4.0e-02", "gds_sum_0 = 3.0e-03"]
    monkeypatch.setattr(osc.ngspice, "run", lambda tag, body, folder, minutes: sweep_log(folder, prints))
    cases = [osc.code_levels(0, 0, 12), osc.code_levels(31, 0, 12)]
    (tmp_path / "osc_resonance").mkdir()
    with pytest.raises(osc.OscError):
        osc.small_signals(cases, tmp_path, "osc_resonance")
    with pytest.raises(osc.OscError):
        osc.small_signals([], tmp_path, "osc_resonance")


# ------------------------------------------------------------------------------
# Mismatch samples
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("seed, expected", [("3", True), ("", False), (" ", False), (None, False)])
def test_mismatch_sample_reads_the_seed(monkeypatch, seed, expected):
    if seed is None:
        monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_SEED", seed)
    assert osc.mismatch_sample() is expected


def test_sample_prints_the_table_figures_only(monkeypatch, tmp_path, capsys):
    table = ideal_table()
    calls = []

    def bench(folder, table_only=False):
        calls.append(table_only)
        return {"table": table, "fg": 6, "band": 16, "anchor_band": 15, "cpu": {"osc_off": 10.0}}

    monkeypatch.setattr(osc, "bench", bench)
    monkeypatch.setenv("SIGNOFF_SEED", "2")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert osc.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert calls == [True]
    assert set(printed) == {"fine_lsb_mhz", "fine_step_min_mhz", "fine_span_ratio", "fg_code", "cpu_s"}
    step = table[16, 63] - table[16, 64]
    assert float(printed["fine_lsb_mhz"]) >= step / 1e6 > 0


# ------------------------------------------------------------------------------
# Range ends alone
# ------------------------------------------------------------------------------
def fake_ends(monkeypatch, top_hz, bottom_hz, drift_hz=0.0):
    ran = []

    def settled(folder, tag, levels, high_v, extras=False, run=osc.SETTLED_RUN, window=osc.SETTLED_WINDOW,
                start=None):
        ran.append((tag, levels_code(levels), high_v, start))
        hz = top_hz if tag == "osc_top" else bottom_hz
        return {"hz": hz, "drift_hz": drift_hz, "tail_v": 0.1 if tag == "osc_top" else 0.08,
                "start": {"outp": 0.5}}, 2.0

    monkeypatch.setattr(osc, "high_levels", lambda folder: ([1.0 + fg / 100 for fg in range(16)], 1.0))
    monkeypatch.setattr(osc, "settled", settled)
    return ran


def test_band_ends_known_answer(monkeypatch, tmp_path):
    ran = fake_ends(monkeypatch, 3.31e9, 3.05e9)
    ends = osc.band_ends(tmp_path)
    assert ends["top_hz"] == 3.31e9 and ends["bottom_hz"] == 3.05e9
    assert ends["tail_v"] == pytest.approx(0.08, abs=1e-12)
    assert sum(ends["cpu"].values()) == pytest.approx(5.0, abs=1e-9)
    top, bottom = ran
    assert top[0] == "osc_top" and top[1] == (0, osc.FG_HIGH) and top[3] is None
    assert bottom[0] == "osc_bottom" and bottom[1] == (31, osc.CAL_FG)
    assert bottom[2] == pytest.approx(1.0 + osc.CAL_FG / 100, abs=1e-12) and bottom[3] == {"outp": 0.5}


def test_band_ends_fail_swapped_ends(monkeypatch, tmp_path):
    fake_ends(monkeypatch, 3.05e9, 3.31e9)
    with pytest.raises(osc.OscError):
        osc.band_ends(tmp_path)


@pytest.mark.parametrize("drift", [0.3e6, -0.3e6, numpy.nan])
def test_band_ends_fail_a_drifting_run(monkeypatch, tmp_path, drift):
    fake_ends(monkeypatch, 3.31e9, 3.05e9, drift)
    with pytest.raises(osc.OscError):
        osc.band_ends(tmp_path)


def test_ends_prints_both_ends(monkeypatch, tmp_path, capsys):
    fake_ends(monkeypatch, 3.31e9, 3.05e9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert osc.main(["--ends"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["fmax_ghz"]) == pytest.approx(3.31, abs=1e-6)
    assert float(printed["fmin_ghz"]) == pytest.approx(3.05, abs=1e-6)


def test_ends_fail_a_failed_run(monkeypatch, tmp_path):
    def failed(*args, **kwargs):
        raise osc.ngspice.SimulationError("osc_top: no output")

    monkeypatch.setattr(osc, "high_levels", lambda folder: ([1.0] * 16, 1.0))
    monkeypatch.setattr(osc, "settled", failed)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert osc.main(["--ends"]) == 1
    assert osc.main(["--top"]) == 2


# ------------------------------------------------------------------------------
# Fit inputs
# ------------------------------------------------------------------------------
def test_dco_fit_weights_rebuild_the_table(monkeypatch, tmp_path):
    coarse_f, fine_f = steps(0.2)
    anchors = [(0, 0, ideal_hz(0)), (6, 0, expected(coarse_f, fine_f, 6, 0))]
    tables = {fg: osc.anchored_table(coarse_f, fine_f, anchors) for fg in (4, 6, 12)}

    def bank_table(folder, cpu, ends=True):
        return {"tables": tables, "fg": 6, "band": 6, "fine_f": {fg: fine_f for fg in tables},
                "coarse_f": coarse_f, "anchors": anchors, "step_hz": 18e6}

    monkeypatch.setattr(osc, "bank_table", bank_table)
    fit = osc.dco_fit(tmp_path)
    assert (fit["band"], fit["fg"]) == (6, 6)
    for coarse, fine in [(0, 0), (6, 63), (6, 64), (31, 127)]:
        inverse = fit["offset"] + sum(fit["coarse"][line] for line, on in osc.coarse_lines(coarse).items() if on) + \
            sum(fit["fine"][6][line] for line, on in osc.fine_lines(fine).items() if on)
        assert inverse ** -0.5 == pytest.approx(tables[6][0][coarse, fine], rel=1e-9)
    assert fit["unit"][4] == pytest.approx(sum(fit["fine"][4].values()) / 127, abs=0)


def test_simulate_holds_fg_from_the_start(monkeypatch, tmp_path):
    # fhi follows an fg step only through its filter's bypass, so a run must
    # not step fg at the end of its start segment
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    decks = []

    def capture(tag, build, folder):
        decks.append(build(".ic", ".nodeset"))
        raise osc.OscError("stop after the deck")

    monkeypatch.setattr(osc, "run_started", capture)
    with pytest.raises(osc.OscError):
        osc.simulate([("run", osc.code_levels(12, 56, 6), 20e-9)], tmp_path, "held")
    lines = {line.split()[0]: line for line in decks[0].splitlines() if line.startswith("v")}
    levels = osc.gain_lines(6)
    for line in osc.GAIN_LINES:
        value = f"{(1 - levels[line]) * 1.8:g}"
        assert lines[f"v{line}"] == f"v{line} in_{line} 0 pwl(0.0000n {value} 0.5000n {value} 0.6000n {value})"
    # fine lines still start at code 0 and step at the segment's edge
    assert lines["vfu0"].endswith("0.5000n 1.8 0.6000n 0)")

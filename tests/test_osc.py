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


def test_fine_cal_last_band_takes_the_band_above():
    fg, step, _, _ = osc.fine_cal(3.010e9, 3.000e9, 3.010e9, 2.980e9, 3.028e9, last=True)
    assert step == pytest.approx(18e6) and fg == 9
    with pytest.raises(osc.OscError):
        osc.fine_cal(3.010e9, 3.000e9, 3.010e9, 2.980e9, 3.028e9)


# ------------------------------------------------------------------------------
# Code table
# ------------------------------------------------------------------------------
def synthetic(base=3.5e9, coarse_unit=40e-15, fine_unit=0.4e-15, node=3.0e-12):
    """Frequencies of an ideal tank whose capacitance adds per bit and unit."""
    inductance = 1 / ((2 * numpy.pi * base) ** 2 * node)

    def hz(capacitance):
        return 1 / (2 * numpy.pi * numpy.sqrt(inductance * (node + capacitance)))

    coarse = [hz(coarse_unit * 2 ** (4 - index)) for index in range(5)]
    fine = {line: hz(fine_unit * units) for line, units in osc.FINE_GROUPS.items()}
    return hz, coarse, fine


def test_build_table_matches_ideal_tank():
    hz, coarse, fine = synthetic()
    table = osc.build_table(hz(0), coarse, fine)
    assert table.shape == (32, 128)
    for coarse_code, fine_code in [(0, 0), (0, 127), (17, 64), (31, 127), (5, 15), (5, 16)]:
        expected = hz(40e-15 * coarse_code + 0.4e-15 * fine_code)
        assert table[coarse_code, fine_code] == pytest.approx(expected, rel=1e-9)


def test_build_table_falls_with_both_codes():
    hz, coarse, fine = synthetic()
    table = osc.build_table(hz(0), coarse, fine)
    assert numpy.all(numpy.diff(table, axis=1) < 0)
    assert numpy.all(numpy.diff(table, axis=0) < 0)


def test_build_table_catches_reversed_group_order():
    hz, coarse, fine = synthetic()
    swapped = dict(fine, fl1=fine["fl0"], fl0=fine["fl1"])
    table = osc.build_table(hz(0), coarse, swapped)
    steps = table[:, :-1] - table[:, 1:]
    assert steps.min() < 0


def test_build_table_uses_c4_as_largest_bit():
    hz, coarse, fine = synthetic()
    table = osc.build_table(hz(0), coarse, fine)
    assert table[16, 0] == pytest.approx(coarse[0], rel=1e-12)
    assert table[1, 0] == pytest.approx(coarse[4], rel=1e-12)


def test_move_weights_keeps_capacitance_steps():
    hz, coarse, fine = synthetic()
    band = {line: hz(40e-15 * 9 + 0.4e-15 * units) for line, units in osc.FINE_GROUPS.items()}
    moved = osc.move_weights(band, hz(40e-15 * 9), hz(0))
    for line in osc.FINE_LINES:
        assert moved[line] == pytest.approx(fine[line], rel=1e-9)


@pytest.mark.parametrize("damage", ["missing", "nan", "negative", "short"])
def test_build_table_rejects_garbled_input(damage):
    hz, coarse, fine = synthetic()
    fine = dict(fine)
    if damage == "missing":
        del fine["fl1"]
    elif damage == "nan":
        fine["fu3"] = numpy.nan
    elif damage == "negative":
        coarse = [-value for value in coarse]
    else:
        coarse = coarse[:4]
    with pytest.raises(osc.OscError):
        osc.build_table(hz(0), coarse, fine)


def test_band_nearest_picks_closest_mid_code():
    table = numpy.linspace(3.6e9, 2.9e9, 32)[:, None] - numpy.arange(128)[None, :] * 0.2e6
    chosen = osc.band_nearest(table, 3.2e9)
    distances = numpy.abs(table[:, 64] - 3.2e9)
    assert distances[chosen] == distances.min()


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


def test_tank_frequency_rejects_a_dead_tank():
    time = numpy.arange(0, 20e-9, 6.25e-12)
    with pytest.raises(osc.OscError):
        osc.tank_frequency(time, numpy.full_like(time, 0.7), numpy.full_like(time, 0.7), 5e-9, 20e-9)


# ------------------------------------------------------------------------------
# Preset code
# ------------------------------------------------------------------------------
def test_preset_code_prefers_mid_range_band():
    hz, coarse, fine = synthetic()
    table = osc.build_table(hz(0), coarse, fine)
    band, code = osc.preset_code(table, 3.2e9)
    assert abs(table[band, code] - 3.2e9) <= 0.5 * (table[band, 0] - table[band, 1]) + 1
    others = [abs(int(numpy.argmin(numpy.abs(table[c] - 3.2e9))) - 63.5) for c in range(32)
              if table[c].min() <= 3.2e9 <= table[c].max()]
    assert abs(code - 63.5) == min(others)


def test_preset_code_rejects_unreachable_target():
    hz, coarse, fine = synthetic()
    with pytest.raises(osc.OscError):
        osc.preset_code(osc.build_table(hz(0), coarse, fine), 5e9)


def test_tank_frequency_rejects_a_dying_tank():
    time = numpy.arange(0, 20e-9, 6.25e-12)
    wave = 0.4 * numpy.exp(-time / 1e-9) * numpy.sin(2 * numpy.pi * 3.2e9 * time)
    with pytest.raises(osc.OscError):
        osc.tank_frequency(time, wave, -wave, 10e-9, 20e-9)


# ------------------------------------------------------------------------------
# Thermometer ramp and table error
# ------------------------------------------------------------------------------
def ramp_of(hz, units):
    return {code: hz(0.4e-15 * fine) for code, fine in zip(osc.ramp_codes(), units)}


def test_ramp_codes_cover_every_group():
    codes = osc.ramp_codes()
    assert codes[:3] == [0, 4, 8] and codes[-3:] == [124, 126, 127] and len(codes) == 34


def test_ramp_weights_match_groups_alone():
    hz, coarse, fine = synthetic()
    ramp = {code: hz(0.4e-15 * code) for code in osc.ramp_codes()}
    weights = osc.ramp_weights(ramp)
    for line in osc.FINE_LINES:
        assert weights[line] == pytest.approx(fine[line], rel=1e-12)
    table = osc.build_table(hz(0), coarse, weights)
    assert table[0, 67] == pytest.approx(hz(0.4e-15 * 67), rel=1e-12)


def test_ramp_weights_keep_a_weak_group():
    hz, _, _ = synthetic()
    ramp = {code: hz(0.4e-15 * (code - 2 if code >= 44 else code)) for code in osc.ramp_codes()}
    weights = osc.ramp_weights(ramp)
    assert hz(0) - weights["fu10"] == pytest.approx((hz(0) - hz(0.8e-15)), rel=1e-6)
    assert hz(0) - weights["fu11"] == pytest.approx((hz(0) - hz(1.6e-15)), rel=1e-6)


@pytest.mark.parametrize("damage", ["missing", "nan", "negative"])
def test_ramp_weights_reject_garbled_input(damage):
    hz, _, _ = synthetic()
    ramp = {code: hz(0.4e-15 * code) for code in osc.ramp_codes()}
    if damage == "missing":
        del ramp[64]
    elif damage == "nan":
        ramp[64] = numpy.nan
    else:
        ramp[64] = -ramp[64]
    with pytest.raises(osc.OscError):
        osc.ramp_weights(ramp)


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


# ------------------------------------------------------------------------------
# Tail, start-up and tank
# ------------------------------------------------------------------------------
def test_tail_margin_takes_the_least_device():
    assert osc.tail_margin(1.8, 1.6, 1.35, -0.12, 0.1) == pytest.approx(0.08)
    assert osc.tail_margin(1.8, 1.7, 1.35, -0.05, 0.1) == pytest.approx(0.05)


def test_tail_margin_rejects_nan():
    with pytest.raises(osc.OscError):
        osc.tail_margin(1.8, numpy.nan, 1.35, 0.1, 0.1)


def test_startup_margin_known_answer():
    # gm 40 mS in all, so 20 mS of negative conductance; 5 mS of tank loss
    assert osc.startup_margin(-15e-3, 40e-3, 1e-3) == pytest.approx(4.0)


def test_startup_margin_catches_a_halved_gm():
    assert osc.startup_margin(-5e-3, 20e-3, 1e-3) == pytest.approx(2.0)


@pytest.mark.parametrize("real, gm, gds", [(-25e-3, 40e-3, 1e-3), (0.0, 0.0, 1e-3), (0.0, 40e-3, numpy.nan)])
def test_startup_margin_rejects_garbled_input(real, gm, gds):
    with pytest.raises(osc.OscError):
        osc.startup_margin(real, gm, gds)


def rlc(frequency, resistance=500.0, capacitance=1.6e-12, inductance=1.5e-9):
    omega = 2 * numpy.pi * frequency
    return 1 / resistance + 1j * omega * capacitance + 1 / (1j * omega * inductance)


def test_resonance_of_a_parallel_tank():
    frequency = numpy.linspace(2.4e9, 4.0e9, 1601)
    f0, real, capacitance = osc.resonance(frequency, rlc(frequency))
    assert f0 == pytest.approx(1 / (2 * numpy.pi * numpy.sqrt(1.5e-9 * 1.6e-12)), rel=1e-4)
    assert real == pytest.approx(1 / 500.0)
    assert capacitance == pytest.approx(1.6e-12, rel=1e-3)


@pytest.mark.parametrize("frequency", [numpy.linspace(2.4e9, 2.9e9, 11), numpy.linspace(3.5e9, 4.0e9, 11)])
def test_resonance_outside_the_sweep_fails(frequency):
    with pytest.raises(osc.OscError):
        osc.resonance(frequency, rlc(frequency))


def test_well_nodesets_cover_every_well():
    text = osc.well_nodesets("xdco.", 1.71)
    assert text.startswith(".nodeset ") and text.count("=1.71") == 132
    assert "v(xdco.mfl0n)=1.71" in text and "v(xdco.xvfu30p.p2)=1.71" in text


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
    hz, coarse, fine = synthetic()
    table = osc.build_table(hz(0), coarse, fine)
    calls = []

    def bench(folder, table_only=False):
        calls.append(table_only)
        return {"table": table, "fg": 6, "band": 16, "cpu": {"osc_fine": 10.0}}

    monkeypatch.setattr(osc, "bench", bench)
    monkeypatch.setenv("SIGNOFF_SEED", "2")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert osc.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert calls == [True]
    assert set(printed) == {"fine_lsb_mhz", "fine_step_min_mhz", "fine_span_ratio", "fg_code", "cpu_s"}
    step = table[16, 63] - table[16, 64]
    assert float(printed["fine_lsb_mhz"]) >= step / 1e6 > 0

# ==============================================================================
# test_settling.py: fine-switch drift measurement on synthetic records
# ==============================================================================

import numpy
import pytest

from ilmlock import settling

F0 = 3.2e9
STEP = -0.68e6                  # four LSB of 0.17 MHz, code rising
SWITCH = 15e-9
STOP = 40e-9


def edges_of(frequency, stop=STOP, resolution=0.05e-12):
    """Rising edge times of a tank whose frequency follows frequency(t)."""
    time = numpy.arange(0.0, stop, resolution)
    phase = numpy.concatenate([[0.0], numpy.cumsum(frequency(time[:-1]) * resolution)])
    cycles = numpy.arange(1, int(phase[-1]))
    return numpy.interp(cycles, phase, time)


def held_offset(step, offset, until=SWITCH + 14e-9):
    """Frequency that steps at SWITCH and sits offset away from its end until a set time."""
    def frequency(time):
        after = time >= SWITCH
        late = time >= until
        return F0 + step * after + offset * (after & ~late)
    return frequency


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_drift_still_moving_is_positive():
    edges = edges_of(held_offset(STEP, 0.1e6))
    assert settling.drift_lsb(edges, SWITCH, 4) == pytest.approx(4 * 0.1 / 0.68, rel=0.03)


def test_overshoot_is_negative():
    edges = edges_of(held_offset(STEP, -0.1e6))
    assert settling.drift_lsb(edges, SWITCH, 4) == pytest.approx(-4 * 0.1 / 0.68, rel=0.03)


def test_falling_code_keeps_the_sign_of_the_step():
    edges = edges_of(held_offset(-STEP, -0.1e6))
    assert settling.drift_lsb(edges, SWITCH, -4) == pytest.approx(4 * 0.1 / 0.68, rel=0.03)


def test_settled_switch_reads_zero():
    edges = edges_of(held_offset(STEP, 0.0))
    assert abs(settling.drift_lsb(edges, SWITCH, 4)) < 0.005


def test_one_lsb_switch_scales_the_drift():
    edges = edges_of(held_offset(STEP / 4, 0.1e6))
    assert settling.drift_lsb(edges, SWITCH, 1) == pytest.approx(0.1 / 0.17, rel=0.03)


def test_fit_finds_time_constant_and_amplitude():
    tau, amplitude = 8e-9, 0.2e6

    def frequency(time):
        after = time >= SWITCH
        return F0 + after * (STEP + amplitude * numpy.exp(-(time - SWITCH) / tau))

    final, fitted, fitted_tau = settling.drift_fit(edges_of(frequency, stop=60e-9), SWITCH)
    assert fitted_tau == pytest.approx(tau, rel=0.1)
    assert fitted == pytest.approx(amplitude, rel=0.1)
    assert final == pytest.approx(F0 + STEP, abs=0.01e6)


# ------------------------------------------------------------------------------
# Bad records
# ------------------------------------------------------------------------------
def test_non_finite_edge_fails():
    edges = edges_of(held_offset(STEP, 0.1e6))
    edges[100] = numpy.nan
    with pytest.raises(settling.SettlingError):
        settling.drift_lsb(edges, SWITCH, 4)


def test_edges_out_of_order_fail():
    edges = edges_of(held_offset(STEP, 0.1e6))
    edges[[50, 51]] = edges[[51, 50]]
    with pytest.raises(settling.SettlingError):
        settling.drift_lsb(edges, SWITCH, 4)


@pytest.mark.parametrize("record", [["a", "b"], [[1e-9, 2e-9]] * 20, []])
def test_garbled_record_fails(record):
    with pytest.raises(settling.SettlingError):
        settling.drift_lsb(record, SWITCH, 4)


def test_short_record_fails():
    edges = edges_of(held_offset(STEP, 0.1e6), stop=SWITCH + 12e-9)
    with pytest.raises(settling.SettlingError):
        settling.drift_lsb(edges, SWITCH, 4)


def test_no_step_fails():
    with pytest.raises(settling.SettlingError):
        settling.drift_lsb(edges_of(lambda time: numpy.full_like(time, F0)), SWITCH, 4)


@pytest.mark.parametrize("codes", [0, 1.5, "4"])
def test_codes_must_be_a_whole_move(codes):
    with pytest.raises(settling.SettlingError):
        settling.drift_lsb(edges_of(held_offset(STEP, 0.1e6)), SWITCH, codes)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def test_deck_switches_only_the_changed_lines():
    first = settling.osc.code_levels(6, 60, 9)
    second = settling.osc.code_levels(6, 64, 9)
    deck = settling.settling_deck(first, second, 1.6, 1.8)
    assert "vfu15 in_fu15 0 pwl(" in deck
    assert deck.count("sky130_fd_sc_hd__inv_1") == 1
    assert "v(xdco.mfu14p)=1.6" in deck and "v(xdco.mfu15p)=1.8" in deck
    assert "set num_threads=1" in deck

# ==============================================================================
# test_logic_stand_in.py: figures of the stand-in loop bench
# ==============================================================================

import numpy
import pytest

from ilmlock import measure, stand_in

PERIOD = 10e-9
CYCLES = 100
STEP   = 1e-12
RESTART = 3


def square(time, rises, width=PERIOD / 2, edge=2e-12):
    """Rail-to-rail pulses rising at rises, with linear edges."""
    level = numpy.zeros_like(time)
    for rise in rises:
        level = numpy.maximum(level, numpy.clip((time - rise) / edge, 0, 1)
                              * numpy.clip((rise + width + edge - time) / edge, 0, 1))
    return stand_in.VDD * level


def waves(errors, gear_steps, arm_edges=(RESTART,)):
    """Synthetic run: fb follows ref edge k by errors[k], gear g from cycle gear_steps[g - 1]."""
    time = numpy.arange(0, CYCLES * PERIOD, STEP)
    ref_rises = 5.3e-9 + PERIOD * numpy.arange(CYCLES - 1)
    found = {"time": time,
             "ref": square(time, ref_rises),
             "fb": square(time, ref_rises + numpy.asarray(errors)),
             "arm": square(time, [ref_rises[k] - PERIOD / 2 for k in arm_edges], width=PERIOD)}

    # Gear lines switch 1 ns after the edge of their cycle
    gear = numpy.zeros_like(time, dtype=int)
    for step in gear_steps:
        gear += time >= ref_rises[step] + 1e-9
    for weight, line in zip((8, 4, 2, 1), stand_in.GEAR_LINES):
        found[line] = stand_in.VDD * ((gear // weight) % 2)
    return found


LOG = f"Accepted timepoints = 1000\n{stand_in.ngspice.CPU_LINE} = 12.5\n"


def test_known_run():
    errors = numpy.full(CYCLES - 1, 3e-12)
    errors[RESTART + 1] = 115e-12
    steps = [10, 12, 14, 16, 18, 20, 22, 25]
    found = stand_in.figures(LOG, waves(errors, steps))

    assert found["first_edge_error_ps"] == pytest.approx(115, abs=0.5)
    assert found["lock_error_ps"] == pytest.approx(0, abs=0.5)
    assert found["final_gear"] == 8 and found["lowest_gear_last_64"] == 8
    assert [found[f"cycles_to_gear{gear}"] for gear in range(1, 9)] == [step - RESTART for step in steps]
    assert found["cpu_seconds"] == 12.5 and found["time_points"] == 1000
    assert stand_in.locked(found)


def test_gear_weights_and_early_edge():
    errors = numpy.full(CYCLES - 1, 3e-12)
    errors[RESTART + 1] = -80e-12
    steps = [10, 12, 14, 16, 18]
    found = stand_in.figures(LOG, waves(errors, steps))

    # Gear 5 reads 0101, which swapped weights would read as 10
    assert found["final_gear"] == 5
    assert found["cycles_to_gear6"] == -1
    assert found["first_edge_error_ps"] == pytest.approx(-80, abs=0.5)
    assert not stand_in.locked(found)


def test_drifting_phase_is_not_locked():
    errors = 3e-12 + 0.5e-12 * numpy.arange(CYCLES - 1)
    found = stand_in.figures(LOG, waves(errors, [10, 12, 14, 16, 18, 20, 22, 25]))
    assert found["lock_error_ps"] > stand_in.LOCK_ERROR_LIMIT
    assert not stand_in.locked(found)


def test_arm_must_span_one_edge():
    errors = numpy.full(CYCLES - 1, 3e-12)
    with pytest.raises(measure.MeasureError):
        stand_in.figures(LOG, waves(errors, [10], arm_edges=(3, 4)))
    with pytest.raises(measure.MeasureError):
        stand_in.figures(LOG, waves(errors, [10], arm_edges=()))


def test_log_without_cpu_time_fails():
    errors = numpy.full(CYCLES - 1, 3e-12)
    with pytest.raises(stand_in.ngspice.SimulationError):
        stand_in.figures("no figures here", waves(errors, [10]))

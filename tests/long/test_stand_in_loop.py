# ==============================================================================
# test_stand_in_loop.py: logic closing the loop on stand-ins
# ==============================================================================

from ilmlock import logic, stand_in

BUILD = logic.ROOT / "build/logic/loop_test"

# The decision is fb's level at the rising reference edge. Swapping the
# latch's outputs reverses it.
DECIDE = "adecide feedback reference null null decision decision_bar latch"
REVERSED = "adecide feedback reference null null decision_bar decision latch"


def library():
    return logic.build(BUILD)


def test_stand_in_loop_locks():
    log, waves = stand_in.run(stand_in.deck(library=library()), BUILD / "forward")
    found = stand_in.figures(log, waves)
    print(found)
    assert found["lock_error_ps"] <= stand_in.LOCK_ERROR_LIMIT
    assert found["freq_error_ppm"] <= stand_in.FREQ_ERROR_LIMIT
    assert found["lowest_gear_last_64"] == logic.TRACKING_GEAR
    assert 50 <= found["first_edge_error_ps"] <= 150


def test_reversed_decision_does_not_lock():
    # Deliberate test bug: the stand-in detector's decision is reversed in a
    # copy of the deck, which must then miss lock.
    text = stand_in.deck(library=library(), stop=1e-6)
    assert text.count(DECIDE) == 1
    log, waves = stand_in.run(text.replace(DECIDE, REVERSED), BUILD / "reversed")
    found = stand_in.figures(log, waves)
    print(found)
    assert not stand_in.locked(found)
    assert found["freq_error_ppm"] > 10 * stand_in.FREQ_ERROR_LIMIT

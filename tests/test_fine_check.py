# ==============================================================================
# test_fine_check.py: group order ratio of the fine-bank check
# ==============================================================================

import pytest

from ilmlock import fine_check


def test_known_ratio():
    assert fine_check.ratio(2.0e6, 0.25e6) == pytest.approx(8.0)


def test_swapped_groups_fall_outside():
    found = fine_check.ratio(0.25e6, 2.0e6)
    assert found == pytest.approx(0.125)
    assert not fine_check.RATIO[0] <= found <= fine_check.RATIO[1]


def test_half_weight_is_caught():
    assert not fine_check.RATIO[0] <= fine_check.ratio(2.0e6, 1.0e6) <= fine_check.RATIO[1]


@pytest.mark.parametrize("eight, one", [(2.0e6, 0.0), (2.0e6, -0.2e6), (-2.0e6, 0.2e6), (float("nan"), 0.2e6)])
def test_wrong_sign_or_garbled_fails(eight, one):
    with pytest.raises(ValueError):
        fine_check.ratio(eight, one)

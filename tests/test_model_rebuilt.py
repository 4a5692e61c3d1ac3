import sys

import pytest

from spice import ROOT

sys.path.insert(0, str(ROOT))
from model.rebuilt import rebuilt_ratio  # noqa: E402


def test_known_answers_of_the_equation():
    assert rebuilt_ratio(18, 7) == pytest.approx(0.708, abs=5e-4)
    assert rebuilt_ratio(18, 3) == pytest.approx(0.486, abs=5e-4)
    assert rebuilt_ratio(18, 5) == pytest.approx(0.638, abs=5e-4)


def test_seven_phases_tend_to_three_quarters():
    assert rebuilt_ratio(1e6, 7) == pytest.approx(0.75, abs=1e-5)
    assert rebuilt_ratio(1e3, 7) < rebuilt_ratio(1e4, 7) < 0.75


def test_more_phases_and_more_capacitance_rebuild_more():
    assert rebuilt_ratio(18, 3) < rebuilt_ratio(18, 5) < rebuilt_ratio(18, 7) < rebuilt_ratio(18, 9)
    assert rebuilt_ratio(9, 7) < rebuilt_ratio(18, 7) < rebuilt_ratio(36, 7)


@pytest.mark.parametrize("phases", [6, 2, 1, -3, 7.5, True])
def test_even_small_or_odd_typed_phase_counts_fail(phases):
    with pytest.raises(ValueError):
        rebuilt_ratio(18, phases)


@pytest.mark.parametrize("ratio", [0, -18, float("nan")])
def test_capacitance_ratio_must_be_positive(ratio):
    with pytest.raises(ValueError):
        rebuilt_ratio(ratio, 7)

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parent / "cases" / "rise_regime.py"
spec = importlib.util.spec_from_file_location("rise_regime", SCRIPT)
rise_regime = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rise_regime)


@pytest.mark.parametrize("transitions, pair", [([0.06, 0.07, 0.70, 0.74], (2, 3)), ([0.74, 0.70, 0.07, 0.06], (2, 3)),
                                               ([0.06, 0.65, 0.70, 0.74], (1, 2))])
def test_the_largest_step_is_found_in_either_direction(transitions, pair):
    loads = [1.0, 2.0, 3.0, 4.0]
    first, second, step = rise_regime.largest_step(loads, transitions)
    assert (first, second) == pair
    assert step == pytest.approx(max(abs(b - a) for a, b in zip(transitions, transitions[1:])))


@pytest.mark.parametrize("loads, transitions", [([1.0], [0.1]), ([1.0, 2.0], [0.1])])
def test_unpaired_or_single_points_fail(loads, transitions):
    with pytest.raises(ValueError):
        rise_regime.largest_step(loads, transitions)


def test_the_grid_error_is_the_straight_line_between_the_ends_against_each_measured_value():
    errors = rise_regime.grid_errors([1.0, 2.0, 4.0, 5.0], [0.1, 0.1, 0.8, 0.9])
    assert errors == pytest.approx([100 * (0.3 - 0.1) / 0.1, 100 * (0.7 - 0.8) / 0.8])


def test_the_grid_error_needs_a_load_between_the_ends_and_positive_values():
    with pytest.raises(ValueError):
        rise_regime.grid_errors([1.0, 2.0], [0.1, 0.2])
    with pytest.raises(ValueError):
        rise_regime.grid_errors([1.0, 2.0, 3.0], [0.1, 0.0, 0.2])
    with pytest.raises(ValueError):
        rise_regime.grid_errors([1.0, 2.0, 3.0], [0.1, 0.2])

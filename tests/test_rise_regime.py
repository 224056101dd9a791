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

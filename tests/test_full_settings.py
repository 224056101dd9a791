import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parent / "cases" / "full_settings.py"
spec = importlib.util.spec_from_file_location("full_settings", SCRIPT)
full_settings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(full_settings)

FINE = dict(access=3.0, rise_transition=0.8, fall_delay=0.5, fall_transition=0.02, time3=3.5)


def test_the_bound_is_a_tenth_of_the_arc_bound():
    # 5 % of 3 ns is 150 ps; 5 % of 20 ps is 1 ps, below the 2 ps floor
    assert full_settings.bound_ps(3.0) == pytest.approx(15.0)
    assert full_settings.bound_ps(0.02) == pytest.approx(0.2)


@pytest.mark.parametrize("sign", [1, -1])
def test_a_move_just_past_the_bound_breaks_the_rule_in_either_direction(sign):
    within = dict(FINE, access=FINE["access"] + sign * 0.01499)
    past = dict(FINE, access=FINE["access"] + sign * 0.01501)
    assert full_settings.verdicts(FINE, within)[1]
    assert not full_settings.verdicts(FINE, past)[1]
    floor = dict(FINE, fall_transition=FINE["fall_transition"] + sign * 0.000201)
    assert not full_settings.verdicts(FINE, floor)[1]


def test_a_missing_figure_fails():
    with pytest.raises(KeyError):
        full_settings.verdicts(FINE, {name: value for name, value in FINE.items() if name != "time3"})

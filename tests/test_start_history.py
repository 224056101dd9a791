import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parent / "cases" / "start_history.py"
spec = importlib.util.spec_from_file_location("start_history", SCRIPT)
start_history = importlib.util.module_from_spec(spec)
spec.loader.exec_module(start_history)

LEVELS = dict(bl=1.675, br=1.653, dint=1.581, dint_bar=1.306)


def _figures(access, rise=0.57):
    return dict(access=access, rise_transition=rise, fall_delay=1.5, fall_transition=0.28, time3=3.4,
                levels_at_fall=LEVELS)


def test_each_history_is_set_against_the_full_netlist_with_its_sign():
    run = dict(corner="TT_1p8V_100C", bit="p0_r127_c63", slew=0.005, load=0.00689, run="full",
               timing=dict(high=5.0, low=5.0), figures=_figures(3.0))
    found = [(_figures(3.3), 100.0), (_figures(2.7), 90.0)] + [(_figures(3.0), 1.0)] * 4
    text = start_history.report([run], [found], "test")
    held, idle = [line for line in text.splitlines() if line.startswith(("  held ", "  idle  "))][:2]
    assert "3.3000  +10.00 %" in held and "2.7000  -10.00 %" in idle


def test_the_bit_label_gives_row_column_and_port():
    bit = start_history.bit_of("p1_r0_c0")
    assert (bit.row, bit.column, bit.port) == (0, 0, 1)
    with pytest.raises(ValueError):
        start_history.bit_of("p1_r0")

import importlib.util
from pathlib import Path

import pytest

from ixcor import decks, reference
from ixcor.corners import Corner

SCRIPT = Path(__file__).parent / "cases" / "column_slices.py"
spec = importlib.util.spec_from_file_location("column_slices", SCRIPT)
column_slices = importlib.util.module_from_spec(spec)
spec.loader.exec_module(column_slices)

FULL, STATIC = column_slices.FULL, column_slices.STATIC
READ = dict(access=3.2221, rise_transition=0.7297, fall_delay=1.5446, fall_transition=0.2774, time3=3.6785)
BIT = decks.Bit(127, 63)


def shifted(figure, ps):
    return dict(READ, **{figure: READ[figure] + ps / 1000})


def test_differences_are_in_ps_and_signed_in_both_orders():
    later = shifted("time3", 0.15)
    assert column_slices.differences(READ, later)["time3"] == pytest.approx(0.15)
    assert column_slices.differences(later, READ)["time3"] == pytest.approx(-0.15)
    assert column_slices.differences(READ, later)["access"] == 0.0


@pytest.mark.parametrize("garbled", [{"access": None}, {"access": "fast"}, {"access": float("nan")},
                                     {"time3": float("inf")}])
def test_a_garbled_figure_fails(garbled):
    with pytest.raises(column_slices.SliceReportError):
        column_slices.differences(READ, dict(READ, **garbled))


def test_a_missing_figure_fails():
    partial = {figure: value for figure, value in READ.items() if figure != "fall_delay"}
    with pytest.raises(column_slices.SliceReportError, match="fall_delay"):
        column_slices.differences(READ, partial)


@pytest.mark.parametrize("first, second", [(("access", 0.1), ("fall_delay", -0.3)),
                                           (("fall_delay", -0.3), ("access", 0.1))])
def test_the_largest_difference_is_picked_in_either_order(first, second):
    moved = dict([first, second])
    assert column_slices.largest(moved) == ("fall_delay", -0.3)


def results(moves):
    """Two ports' decks: every column in full, and each band count shifted by its (figure, ps) on each port."""
    found = {}
    for port in (0, 1):
        variants = {FULL: READ, STATIC: shifted("access", 40.0)}
        for count, by_port in moves.items():
            variants[column_slices.merged(count)] = shifted(*by_port[port])
        found[port] = variants
    return found


def test_the_fewest_bands_within_the_bound_are_chosen():
    moves = {1: [("access", 0.5), ("access", 0.0)], 2: [("time3", 0.19), ("rise_transition", -0.19)],
             4: [("time3", 0.01), ("access", 0.0)]}
    assert column_slices.choose_bands(results(moves)) == 2


def test_a_band_count_just_past_the_bound_on_one_port_is_not_chosen():
    moves = {2: [("time3", 0.19), ("fall_transition", -0.21)], 4: [("time3", 0.21), ("access", 0.0)],
             8: [("time3", 0.0), ("access", 0.0)]}
    assert column_slices.choose_bands(results(moves)) == 8


def test_no_band_count_within_the_bound_chooses_none():
    assert column_slices.choose_bands(results({1: [("access", 0.3), ("access", 0.0)]})) is None


def test_no_merged_deck_fails():
    with pytest.raises(column_slices.SliceReportError, match="no merged deck"):
        column_slices.choose_bands(results({}))


def test_the_compared_nets_are_in_the_read_decks_saved_nets():
    nets = column_slices.probes(BIT.port, BIT.bit)
    saved = reference.full_saved(BIT)
    assert sorted(nets) == ["dint", "dint_bar", "p_en_bar0", "s_en0", "sel0_0", "sel0_1"]
    assert all(decks.pin_name(net) in saved for net in nets.values())


def test_the_merged_read_deck_keeps_the_reductions_levels_and_the_far_cells_data():
    # the full netlist runs with these levels, so the slices must not change them
    assert decks.read_reduction(BIT).levels == decks.read_reduction(BIT, slices=False).levels
    text = decks.read_deck(BIT, Corner("TT", 1.8, 100), 0.005, 0.00689, decks.Timing())
    initial = " ".join(line for line in text.splitlines() if line.startswith((".ic ", ".nodeset ")))
    assert "v(xbank0.xbitcell_array.xbitcell_array.xbit_r127_c63.q)=1.8" in initial
    assert "v(xbank0.xbitcell_array.xbitcell_array.xbit_r127_c62.q)=0" in initial
    assert "v(xbank0.xbitcell_array.xbitcell_array.xbit_r127_c0.q)=1.8" in initial
    assert "v(xbank0.xbitcell_array.xbitcell_array.xbit_r127_c0.q_bar)=0" in initial
    assert "v(xbank0.xport_data0.xsense_amp_array0.xsa_d0.dint_bar)=1.8" in initial

import importlib.util
import re
from dataclasses import replace
from pathlib import Path

import pytest

from ixcor import decks, step
from ixcor.corners import Corner

SCRIPT = Path(__file__).parent / "cases" / "step_rule.py"
spec = importlib.util.spec_from_file_location("step_rule", SCRIPT)
step_rule = importlib.util.module_from_spec(spec)
spec.loader.exec_module(step_rule)

CORNER = Corner("TT", 1.8, 25)
BIT = decks.Bit(127, 63)
SLEW = 0.005
LOAD = 0.00689
READ = dict(access=1.8805, rise_transition=1.0483, fall_delay=2.1693, fall_transition=0.3801)


# the step rule on the committed clock is run outside CI by tests/cases/step_policy.py (reports/step_policy.txt)

def test_moves_are_in_ps_and_signed_in_both_orders():
    later = dict(READ, access=READ["access"] + 0.00015)
    assert step_rule.moves(READ, later)["access"] == pytest.approx(0.15)
    assert step_rule.moves(later, READ)["access"] == pytest.approx(-0.15)
    assert step_rule.moves(READ, later)["fall_delay"] == 0.0


@pytest.mark.parametrize("figure", step_rule.FIGURES)
@pytest.mark.parametrize("shift, kept", [(0.00019, True), (0.00021, False), (-0.00019, True), (-0.00021, False)])
def test_the_rule_fails_just_past_the_bound(figure, shift, kept):
    moved = dict(READ, **{figure: READ[figure] + shift})
    assert step_rule.holds(step_rule.moves(READ, moved)) is kept


def test_the_rule_takes_the_largest_move_in_either_order():
    small = dict(READ, access=READ["access"] + 0.00005)
    large = dict(READ, fall_transition=READ["fall_transition"] - 0.00025)
    both = dict(small, fall_transition=large["fall_transition"])
    assert not step_rule.holds(step_rule.moves(READ, both))
    assert not step_rule.holds(step_rule.moves(both, READ))
    assert step_rule.holds(step_rule.moves(READ, small))


@pytest.mark.parametrize("garbled", [{"access": None}, {"access": "fast"}, {"access": float("nan")},
                                     {"fall_delay": float("inf")}])
def test_a_garbled_figure_fails(garbled):
    with pytest.raises(step_rule.StepRuleError):
        step_rule.moves(READ, dict(READ, **garbled))


def test_a_missing_figure_fails():
    partial = {figure: value for figure, value in READ.items() if figure != "rise_transition"}
    with pytest.raises(step_rule.StepRuleError, match="rise_transition"):
        step_rule.moves(partial, READ)


@pytest.mark.parametrize("figures, first, past, within", [
    (step_rule.FIGURES + ("time3",), dict(READ, time3=2.0), dict(READ, time3=2.00021), dict(READ, time3=2.00019)),
    (("time1", "time2"), dict(time1=0.9, time2=0.7), dict(time1=0.9, time2=0.69979), dict(time1=0.9, time2=0.69981)),
])
def test_the_step_drivers_judge_their_own_figures_by_the_same_rule(figures, first, past, within):
    change = step_rule.moves(first, past, figures)
    assert sorted(change) == sorted(figures)
    assert step_rule.largest(change) == pytest.approx(0.21)
    assert not step_rule.holds(change) and not step_rule.holds(step_rule.moves(past, first, figures))
    assert step_rule.holds(step_rule.moves(first, within, figures))
    assert step_rule.holds(step_rule.moves(within, first, figures))


def test_a_driver_figure_that_is_not_measured_fails():
    with pytest.raises(step_rule.StepRuleError, match="time3"):
        step_rule.moves(READ, dict(READ, time3=2.0), step_rule.FIGURES + ("time3",))


def test_no_move_at_all_is_no_verdict():
    with pytest.raises(step_rule.StepRuleError, match="no move"):
        step_rule.holds({})


def test_read_deck_takes_its_step_policy_unless_told_otherwise():
    timing = decks.Timing()
    stop = timing.edges(SLEW)[-1]
    text = decks.read_deck(BIT, CORNER, SLEW, LOAD, timing, lines=decks.Reduced([], []))
    assert f".options {step.READ.options}\n" in text and decks.READ_OPTIONS == step.READ.options
    assert f".tran {step.READ.max_step / 10:g}n {stop:.6g}n 0 {step.READ.max_step:g}n\n" in text
    finer = step.READ.finer(1)
    text = decks.read_deck(BIT, CORNER, SLEW, LOAD, replace(timing, max_step=finer.max_step),
                           lines=decks.Reduced([], []), options=finer.options)
    assert f".options {finer.options}\n" in text
    assert f".tran {finer.max_step / 10:g}n {stop:.6g}n 0 {finer.max_step:g}n\n" in text


def test_read_deck_holds_the_two_cells_and_the_sense_amplifier():
    text = decks.read_deck(BIT, CORNER, SLEW, LOAD)
    for path in ("xbit_r127_c63.x3", "xbit_r127_c62.x3", "xsa_d31.x1008", "xxmux63.xmux_tx1"):
        assert f"$ xbank0." in text and path in text
    assert "cload dout0_31 0 0.00689p" in text


def test_port_1_deck_drives_port_1_and_holds_port_0_idle():
    bit = decks.Bit(0, 0, 1)
    text = decks.read_deck(bit, CORNER, SLEW, LOAD)
    assert "vclk clk1 0 pwl(" in text and "vcsb csb1 0 0" in text
    assert "web0" not in text.split(".ic")[0].split("cload")[0]
    assert "xsa_d0.x1008" in text and "xport_data1" in text
    assert "xbank0.wl_0_" not in text
    assert "cload dout1_0 0 0.00689p" in text


def test_nets_saved_for_a_comparison_are_added_once_and_only_where_they_are_nodes():
    from ixcor import reference

    bit = decks.Bit(127, 63)
    corner = Corner("TT", 1.8, 100)
    lines = decks.reduced_lines(bit)[0]
    own = decks.read_deck(bit, corner, 0.005, 0.00689, decks.Timing(), lines=lines)
    more = decks.read_deck(bit, corner, 0.005, 0.00689, decks.Timing(), lines=lines,
                           saved=reference.full_saved(bit) + ["no_such_net"])
    saved = re.search(r"^\.save (.*)$", more, re.MULTILINE)[1].split()
    assert len(saved) == len(set(saved))
    assert "v(xbank0.xport_data0.xsense_amp_array0.xsa_d31.dint_bar)" in saved and "v(xbank0.sel0_1)" in saved
    # port 1 is tied idle in the read deck of port 0, so its selects are no nodes there
    assert "v(xbank0.sel1_0)" not in saved and "v(no_such_net)" not in saved
    assert own.replace(re.search(r"^\.save .*$", own, re.MULTILINE)[0], "") == \
        more.replace(re.search(r"^\.save .*$", more, re.MULTILINE)[0], "")


def test_the_idle_start_holds_the_cells_and_gives_the_lines_as_hints():
    # the full netlist starts from an operating point with .nodeset on these levels; a held line would
    # start the read deck from another history (architecture, full-netlist reference), and a free cell
    # could settle in the other state
    text = decks.read_deck(decks.Bit(127, 63, 0), CORNER, SLEW, LOAD, start="idle")
    hints = re.search(r"^\.nodeset (.*)$", text, re.MULTILINE)[1]
    held = re.search(r"^\.ic (.*)$", text, re.MULTILINE)[1]
    for line in ("bl_0_63", "br_0_63", "bl_0_62", "br_0_62"):
        assert f"v(xbank0.{line})=1.8" in hints and f"xbank0.{line})" not in held
    assert "v(rbl_bl0)=1.8" in hints and "xsa_d31.dint_bar)=1.8" in hints
    assert "xbit_r127_c63.q)=1.8" in held and "xbit_r127_c63.q_bar)=0" in held
    assert "xbit_r127_c62.q)=0" in held and "xbit_r127_c0.q)=1.8" in held
    assert ".q" not in hints


def test_the_held_start_holds_every_stated_level():
    text = decks.read_deck(decks.Bit(127, 63, 0), CORNER, SLEW, LOAD)
    assert not re.search(r"^\.nodeset ", text, re.MULTILINE)
    held = re.search(r"^\.ic (.*)$", text, re.MULTILINE)[1]
    assert "v(xbank0.bl_0_63)=1.8" in held and "xbit_r127_c63.q)=1.8" in held and "xsa_d31.dint)=0" in held


def test_an_unknown_start_fails():
    with pytest.raises(decks.DeckError, match="no read start 'nokit'"):
        decks.read_deck(decks.Bit(127, 63, 0), CORNER, SLEW, LOAD, start="nokit")


def test_a_read_before_the_first_moves_every_edge_by_one_cycle():
    plain = decks.Timing(1.0, 5.0, 4.0, first_low=8.0)
    early = decks.Timing(1.0, 5.0, 4.0, first_low=8.0, pre_read=True)
    ramp = 0.02 / 0.8
    # the extra cycle's high and low phases are the clock's own, the long first low phase stays after it
    assert [round(b - a, 9) for a, b in zip(plain.edges(0.02), early.edges(0.02))] == [round(2 * ramp + 9.0, 9)] * 7
    points = decks.clock_points(early, 0.02, 1.8)
    rises = [t for (t, v), (_, w) in zip(points, points[1:]) if v == 0.0 and w == 1.8 and t > 0]
    assert rises[0] == 1.0 and rises[1] == early.edges(0.02)[0]
    assert len(points) == len(decks.clock_points(plain, 0.02, 1.8)) + 4

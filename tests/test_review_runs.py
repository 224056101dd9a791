import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from ixcor import characterise
from ixcor.header import read_header
import synthetic

SCRIPT = Path(__file__).parent / "cases" / "review_runs.py"
spec = importlib.util.spec_from_file_location("review_runs", SCRIPT)
review = importlib.util.module_from_spec(spec)
spec.loader.exec_module(review)


@pytest.fixture(scope="module")
def timing():
    return characterise.read_timing(review.CORNER)


@pytest.fixture(scope="module")
def texts(timing):
    return review.build_decks(timing)


def test_every_case_builds_a_deck(texts):
    assert list(texts) == list(review.case_table())
    for key, text in texts.items():
        assert text.startswith("* ixcor port 0 reads"), key
        assert re.search(r"^\.tran ", text, re.MULTILINE), key
        assert "cload dout0_31 0 0.00689p" in text, key


def test_slew_decks_differ_only_by_the_clock(texts):
    for key in ("slew_0.04", "slew_0.3"):
        changed = [line for line in texts[key].splitlines() if line not in texts["base"].splitlines()]
        assert all(line.startswith(("vclk ", "vaddr", ".tran ")) for line in changed), changed


def test_wire_deck_adds_20_ff_on_dout(texts):
    added = [line for line in texts["wire20f"].splitlines() if line not in texts["base"].splitlines()]
    assert added == ["cwire dout0_31 0 0.02p"]


def test_port_1_decks_free_the_bit_lines_and_start_them_high(texts):
    for key in ("port1_row", "port1_follow"):
        initial = next(line for line in texts[key].splitlines() if line.startswith(".ic "))
        for net in review.port1_bitlines(review.FAR):
            assert f"v({net})=1.8" in initial, (key, net)
    # the row's cell sits on a wire section of the bit line
    assert re.search(r" vdd xbank0\.bl_1_63(_s\d+)? ", texts["port1_row"])
    assert re.search(r" wl1_row xbank0\.bl_1_63(_s\d+)? ", texts["port1_follow"])


def test_follow_starts_between_the_first_reset_and_the_read_of_1(texts, timing):
    source = next(line for line in texts["port1_follow"].splitlines() if line.startswith("bwl1 "))
    start = float(re.search(r"time > (\S+) \?", source).group(1)) * 1e9
    plan = review.clock_plan(timing, review.SLEWS[0])
    assert plan["rise_1"] < start < plan["fall_1"]
    assert start == pytest.approx(plan["fall_1"] - review.FOLLOW_LEAD)


def test_wire_edit_refuses_a_deck_without_its_load_line():
    with pytest.raises(review.ReviewError):
        review.add_wire("* title\ncload dout0_31 0 0.0275p\n.end\n", "dout0_31", 0.00689, 0.02)


@pytest.mark.parametrize("count", [0, 2])
def test_card_edits_refuse_a_missing_or_doubled_card(count):
    text = "* title\n" + "cload a 0 1p\n.ic v(a)=0\n" * count + ".end\n"
    with pytest.raises(review.ReviewError):
        review.extend_card(text, ".ic", "v(b)=1", "test")
    with pytest.raises(review.ReviewError):
        review.insert_line(text, "cload", "bwl1 b 0 v = 0", "test")


def test_last_rise_takes_the_crossing_after_a_dip_and_stops_at_the_clock():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0])
    values = np.array([0.0, 1.0, 0.6, 1.0, 1.0, 0.6, 1.0, 1.0])
    assert review.last_rise(time, values, 0.8, 0.0, 4.5) == pytest.approx(2.5)
    assert review.last_rise(time, values, 0.8, 0.0, 6.0) == pytest.approx(5.5)
    assert review.last_rise(time, values, 0.8, 5.5, 6.0) == pytest.approx(5.5)


def test_below_gives_the_first_sample_under_the_level_or_none():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert review.below(time, np.array([1.8, 0.3, 0.1, 0.0]), 0.18) == 2.0
    assert review.below(time, np.array([1.8, 1.8, 0.2, 1.8]), 0.18) is None


def test_change_keeps_its_sign_in_both_orders():
    assert review.change(1.1, 1.0)["ps"] == pytest.approx(100.0)
    assert review.change(1.0, 1.1)["ps"] == pytest.approx(-100.0)
    assert review.change(1.0, 1.1)["percent"] == pytest.approx(-100 / 11)


def test_extrapolation_overstates_a_measured_point_below_the_line():
    runs = {"base": {"access": 1.0}, "slew_0.04": {"access": 1.035}, "slew_0.3": {"access": 1.2}}
    line = review.extrapolation(runs, "access")
    assert line["slope_ps_per_ns"] == pytest.approx(1000.0)
    assert line["extrapolated_ps"] == pytest.approx(1295.0)
    assert line["overstated_ps"] == pytest.approx(95.0)
    runs["slew_0.3"]["access"] = 1.4
    assert review.extrapolation(runs, "access")["overstated_ps"] == pytest.approx(-105.0)


@pytest.fixture(scope="module")
def header():
    return read_header(characterise.shipped_liberty())


def read_of_one(timing, dout_high):
    """dout of the three reads; `dout_high` gives its corner points in the read of 1."""
    plan = review.clock_plan(timing, review.SLEWS[0])
    fall_1, rise_2 = plan["fall_1"], plan["rise_2"]
    return ([(0.0, 0.0), (fall_1 + 0.5, 0.0)] + [(fall_1 + at, value) for at, value in dout_high]
            + [(rise_2 + 0.2, 1.8), (rise_2 + 0.6, 0.0), (plan["stop"], 0.0)])


def test_a_dip_after_the_rise_is_measured_to_its_last_crossing(timing, header, tmp_path):
    dout = read_of_one(timing, [(2.0, 1.7), (2.3, 1.5), (2.6, 1.8)])
    raw = synthetic.write_read_raw(tmp_path / "deck.raw", review.FAR, timing, review.SLEWS[0], 1.8, dout)
    result = review.measure("base", raw, timing, header)
    assert result["function"] == "pass"
    assert result["dout_dip_min"] == pytest.approx(1.5, abs=1e-3)
    # 90 percent is first crossed at 0.5 + 1.62 / (1.7 / 1.5) ns and last at 2.3 + 0.12 / (0.3 / 0.3) ns;
    # the read decks now take the last crossing too, so both figures agree
    assert result["rise_transition_last_crossing"] == pytest.approx(result["rise_transition"])
    assert result["rise_transition"] == pytest.approx(2.42 - (0.5 + 0.18 * 1.5 / 1.7), abs=1e-3)


def test_a_rise_without_a_dip_ends_at_its_only_crossing(timing, header, tmp_path):
    dout = read_of_one(timing, [(2.6, 1.8)])
    raw = synthetic.write_read_raw(tmp_path / "deck.raw", review.FAR, timing, review.SLEWS[0], 1.8, dout)
    result = review.measure("base", raw, timing, header)
    assert result["rise_transition_last_crossing"] == pytest.approx(result["rise_transition"])


def test_a_read_of_1_that_stays_low_fails_the_function_check(timing, header, tmp_path):
    plan = review.clock_plan(timing, review.SLEWS[0])
    dout = synthetic.level(0.0, plan["stop"])
    raw = synthetic.write_read_raw(tmp_path / "deck.raw", review.FAR, timing, review.SLEWS[0], 1.8, dout)
    result = review.measure("base", raw, timing, header)
    assert result["function"].startswith("fail: ")
    assert "access" not in result and "dout_dip_min" not in result
    assert result["cells"]["read_1"]["one_min"] == pytest.approx(1.8)


def test_a_missing_raw_file_gives_an_error_and_no_figures(texts, timing, header, tmp_path):
    result = review.job("base", texts["base"], tmp_path, timing, header, True, {})()
    assert "raw file not found" in result["error"]
    assert "access" not in result and "function" not in result


def test_a_garbled_raw_file_gives_an_error_and_no_figures(texts, timing, header, tmp_path):
    folder = tmp_path / review.deck_name("base")
    folder.mkdir()
    (folder / "deck.raw").write_bytes(b"Title: x\nnot a raw file\n")
    result = review.job("base", texts["base"], tmp_path, timing, header, True, {})()
    assert "error" in result and "access" not in result


def test_reference_budget_counts_the_searches():
    budget = review.reference_budget()
    assert (budget["searches"], budget["transients_per_search"], budget["transients"]) == (20, 6, 120)
    assert (budget["core_hours"], budget["over_budget"], budget["searches_in_budget"]) == (600, 90, 5)

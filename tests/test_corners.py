import math
import re

import pytest

from ixcor.corners import CORNERS, Corner, UsageError, corner_plan, parse_corner


@pytest.mark.parametrize(
    "corner, name",
    [
        (Corner("TT", 1.8, 25), "TT_1p8V_25C"),
        (Corner("TT", 1.2, -40), "TT_1p2V_n40C"),
        (Corner("SS", 1.62, 125), "SS_1p62V_125C"),
        (Corner("FF", 1.0, 0), "FF_1p0V_0C"),
        (Corner("TT", 1.8, -0.0), "TT_1p8V_0C"),
        (Corner("TT", 1.35, -12.5), "TT_1p35V_n12p5C"),
    ],
)
def test_name_and_round_trip(corner, name):
    assert corner.name == name
    assert str(corner) == name
    assert parse_corner(name) == corner


def test_parsed_values():
    corner = parse_corner("TT_1p2V_n40C")
    assert corner.process == "TT"
    assert math.isclose(corner.vdd, 1.2)
    assert corner.temp == -40


@pytest.mark.parametrize(
    "name",
    [
        "",
        "TT_1.8V_25C",
        "TT_1p8V_-40C",
        "TT_1p8_25C",
        "TT_1p8V_25",
        "XX_1p8V_25C",
        "tt_1p8V_25C",
        "TT_1p80V_25C",
        "TT_1p8V_n0C",
        "TT_1p8V_025C",
        "TT_1p8V_25C_extra",
        None,
    ],
)
def test_garbled_name_raises(name):
    with pytest.raises(ValueError, match="corner name"):
        parse_corner(name)


@pytest.mark.parametrize(
    "process, vdd, temp",
    [("XX", 1.8, 25), ("TT", 0.0, 25), ("TT", -1.8, 25), ("TT", math.nan, 25), ("TT", 1.8, math.inf)],
)
def test_bad_corner_raises(process, vdd, temp):
    with pytest.raises(ValueError):
        Corner(process, vdd, temp)


@pytest.mark.parametrize("temp, outside", [(-40, False), (-40.5, True), (125, False), (125.5, True), (25, False)])
def test_model_range(temp, outside):
    assert Corner("TT", 1.8, temp).extrapolated is outside


# corner plan

GOOD = ('name = "TT_1p8V_100C"\nsample = [[2, 2]]\nports = [0]\nfar_only = true\nleave_out_reset = ["dout0"]\n'
        'leave_out_rise = ["dout1"]\n')


def plan_file(tmp_path, text):
    path = tmp_path / "corners.toml"
    path.write_text(text)
    return path


def test_project_plan_reads():
    plan = corner_plan(CORNERS)
    assert set(plan) == {"TT_1p8V_25C", "TT_1p8V_100C", "TT_1p2V_n40C", "TT_1p5V_n40C"}
    assert plan["TT_1p5V_n40C"]["sample"] == "none"
    assert plan["TT_1p8V_100C"]["clock"]["high"] > plan["TT_1p8V_100C"]["clock"]["time4"]
    assert plan["TT_1p2V_n40C"] == {"sample": [[2, 2]], "ports": [0], "far_only": True, "leave_out_reset": [],
                                    "leave_out_rise": [], "clock": None, "reference": None}
    # the gate corner's full runs use its reference clock, at least as long as the committed one
    reference = plan["TT_1p8V_100C"]["reference"]
    assert reference["high"] >= plan["TT_1p8V_100C"]["clock"]["high"]
    assert reference["low"] >= plan["TT_1p8V_100C"]["clock"]["low"]
    assert plan["TT_1p8V_100C"]["far_only"] is False and plan["TT_1p8V_100C"]["ports"] == [0, 1]


def test_full_entry_reads(tmp_path):
    plan = corner_plan(plan_file(tmp_path, "[[corner]]\n" + GOOD))
    assert plan == {"TT_1p8V_100C": {"sample": [[2, 2]], "ports": [0], "far_only": True,
                                     "leave_out_reset": ["dout0"], "leave_out_rise": ["dout1"],
                                     "clock": None, "reference": None}}


def test_defaults(tmp_path):
    plan = corner_plan(plan_file(tmp_path, '[[corner]]\nname = "TT_1p8V_25C"\n'))
    assert plan == {"TT_1p8V_25C": {"sample": "all", "ports": [0, 1], "far_only": False, "leave_out_reset": [],
                                    "leave_out_rise": [], "clock": None, "reference": None}}


CLOCKED = ('[[corner]]\nname = "TT_1p8V_100C"\n'
           'clock = { high = 4.9, low = 5, time4 = 1.1, time4_port = 1, run = "TT_1p8V_100C-20261221" }\n')


def test_a_reference_clock_reads(tmp_path):
    plan = corner_plan(plan_file(tmp_path, CLOCKED + "reference = { high = 5, low = 5 }\n"))
    assert plan["TT_1p8V_100C"]["reference"] == {"high": 5.0, "low": 5.0}


@pytest.mark.parametrize("reference, words", [
    ("{ high = 4, low = 5 }", "committed high phase of 4.9 ns outgrew"),
    ("{ high = 5, low = 4 }", "committed low phase of 5 ns outgrew"),
    ("{ high = 5.5, low = 6 }", "'reference.high' must be a positive whole number"),
    ("{ high = 5, low = -6 }", "'reference.low' must be a positive whole number"),
    ("{ high = 5 }", "key 'reference' must be a table"),
    ("{ high = 5, low = 5, run = 1 }", "key 'reference' must be a table"),
    ('"5"', "key 'reference' must be a table"),
])
def test_a_wrong_reference_clock_fails(tmp_path, reference, words):
    with pytest.raises(UsageError, match=re.escape(words)):
        corner_plan(plan_file(tmp_path, CLOCKED + f"reference = {reference}\n"))


@pytest.mark.parametrize("key, value", [
    ("name", "5"), ("name", '"TT_1.8V_25C"'), ("name", '"TT_1p80V_25C"'),
    ("sample", '"some"'), ("sample", "[]"), ("sample", "[[1]]"), ("sample", "[[1, 2, 0]]"), ("sample", "[[-1, 0]]"),
    ("sample", "[[1.0, 2]]"), ("sample", "[[true, 0]]"), ("sample", '[["1", "2"]]'), ("sample", "[[1, 2], [1, 2]]"),
    ("sample", "2"),
    ("ports", "[2]"), ("ports", "[]"), ("ports", "[true]"), ("ports", '"0"'), ("ports", "0"), ("ports", "[0, 0]"),
    ("ports", "[0.0]"),
    ("far_only", '"false"'), ("far_only", '"true"'), ("far_only", "0"), ("far_only", "1"), ("far_only", "[true]"),
    ("leave_out_reset", '"dout0"'), ("leave_out_reset", '["dout2"]'), ("leave_out_reset", "[0]"),
    ("leave_out_reset", '["dout0", "dout0"]'), ("leave_out_reset", "true"),
    ("leave_out_rise", '"dout1"'), ("leave_out_rise", '["dout2"]'),
    ("leave_out_rise", '["dout1", "dout1"]'),
])
def test_garbled_value_names_the_file_and_the_key(tmp_path, key, value):
    lines = [line for line in GOOD.splitlines() if not line.startswith(key + " ")]
    path = plan_file(tmp_path, "[[corner]]\n" + "\n".join(lines + [f"{key} = {value}"]) + "\n")
    with pytest.raises(UsageError, match=rf"{re.escape(str(path))}: .*key '{key}'"):
        corner_plan(path)


@pytest.mark.parametrize("key", ["far_onyl", "port", "samples", "leave_out_resets", "Name"])
def test_misspelt_key_names_the_file_and_the_key(tmp_path, key):
    path = plan_file(tmp_path, "[[corner]]\n" + GOOD + f"{key} = true\n")
    with pytest.raises(UsageError, match=rf"{re.escape(str(path))}: \[\[corner\]\] TT_1p8V_100C: unknown key '{key}'"):
        corner_plan(path)


def test_entry_without_name_fails(tmp_path):
    path = plan_file(tmp_path, "[[corner]]\nports = [0]\n")
    with pytest.raises(UsageError, match=rf"{re.escape(str(path))}: \[\[corner\]\] number 1: key 'name'"):
        corner_plan(path)


def test_second_corner_of_the_same_name_fails(tmp_path):
    path = plan_file(tmp_path, "[[corner]]\n" + GOOD + '[[corner]]\nname = "TT_1p8V_100C"\nports = [1]\n')
    with pytest.raises(UsageError, match=rf"{re.escape(str(path))}: \[\[corner\]\] TT_1p8V_100C: key 'name' repeats"):
        corner_plan(path)


@pytest.mark.parametrize("text, key", [
    ("[[corners]]\n" + GOOD, "corners"),
    ("[[corner]]\n" + GOOD + "[defaults]\nfar_only = true\n", "defaults"),
    ("note = 1\n[[corner]]\n" + GOOD, "note"),
])
def test_unknown_top_level_key_fails(tmp_path, text, key):
    path = plan_file(tmp_path, text)
    with pytest.raises(UsageError, match=rf"{re.escape(str(path))}: unknown key '{key}'"):
        corner_plan(path)


def test_corner_that_is_not_a_table_fails(tmp_path):
    path = plan_file(tmp_path, 'corner = ["TT_1p8V_25C"]\n')
    with pytest.raises(UsageError, match=rf"{re.escape(str(path))}: key 'corner' must be an array of tables"):
        corner_plan(path)


@pytest.mark.parametrize("text", ["", "# nothing\n"])
def test_plan_without_corner_fails(tmp_path, text):
    path = plan_file(tmp_path, text)
    with pytest.raises(UsageError, match=rf"{re.escape(str(path))}: no corner"):
        corner_plan(path)


def test_garbled_and_missing_plan_fail(tmp_path):
    path = plan_file(tmp_path, "[[corner]\nname = \n")
    with pytest.raises(UsageError, match=re.escape(str(path))):
        corner_plan(path)
    with pytest.raises(UsageError, match="absent.toml"):
        corner_plan(tmp_path / "absent.toml")

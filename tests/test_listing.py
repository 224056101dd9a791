from pathlib import Path

import pytest

from ixcor import characterise as chz
from ixcor.corners import parse_corner
from ixcor.header import read_header
from ixcor.listing import ListingError, check, configured_corners, left_out_key, liberty_problems, read_pending

TT = "TT_1p8V_25C"
COLD = "TT_1p2V_n40C"
LOW = "TT_1p6V_25C"


def written(path, text):
    path.write_text(text)
    return path


# pending list

def test_pending_rows_and_comments(tmp_path):
    path = written(tmp_path / "pending", "\n".join([
        "# left-out checks, one key and its reason a row",
        "",
        f"corner:{COLD}/present   kit median over the limit at 1.2 V",
        "   # indented comment",
        "ixcor:other/check\tstill open  ",
    ]) + "\n")
    assert read_pending(path) == {
        f"corner:{COLD}/present": "kit median over the limit at 1.2 V",
        "ixcor:other/check": "still open",
    }


def test_empty_pending_list(tmp_path):
    assert read_pending(written(tmp_path / "pending", "# nothing left out\n\n")) == {}


@pytest.mark.parametrize("row", [f"corner:{COLD}/present", f"corner:{COLD}/present   "])
def test_row_without_reason_fails(tmp_path, row):
    path = written(tmp_path / "pending", f"# header\n{row}\n")
    with pytest.raises(ListingError, match=rf"pending:2: a row needs a key and a reason"):
        read_pending(path)


def test_duplicate_key_fails(tmp_path):
    path = written(tmp_path / "pending", f"corner:{COLD}/present first\n\ncorner:{COLD}/present again\n")
    with pytest.raises(ListingError, match=rf"pending:3: corner:{COLD}/present is listed twice"):
        read_pending(path)


def test_missing_pending_list_fails(tmp_path):
    path = tmp_path / "absent"
    with pytest.raises(ListingError, match=f"{path}: No such file"):
        read_pending(path)


# configured corners

def test_configured_corners(tmp_path):
    path = written(tmp_path / "ixcor.toml", "\n".join([
        'include = "signoff/ixcor.limits.toml"',
        "[[corner]]",
        f'name = "{TT}"',
        f'lib = ["libs/a_{TT}.lib"]',
        "[[corner]]",
        f'name = "{COLD}"',
        "[library]",
        'cells = ["a"]',
    ]) + "\n")
    assert configured_corners(path) == {TT: [f"libs/a_{TT}.lib"], COLD: []}


def test_no_corner_configured(tmp_path):
    assert configured_corners(written(tmp_path / "ixcor.toml", "[library]\ncells = []\n")) == {}


def test_corner_without_name_fails(tmp_path):
    path = written(tmp_path / "ixcor.toml", '[[corner]]\nlib = ["x.lib"]\n')
    with pytest.raises(ListingError, match="ixcor.toml: a \\[\\[corner\\]\\] has no name"):
        configured_corners(path)


def test_garbled_configuration_fails(tmp_path):
    path = written(tmp_path / "ixcor.toml", "[[corner]\nname = \n")
    with pytest.raises(ListingError, match="ixcor.toml"):
        configured_corners(path)


def test_missing_configuration_fails(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(ListingError, match="absent.toml"):
        configured_corners(path)


# agreement of outcomes, pending list and configuration

def test_consistent_set_has_no_problem():
    statuses = {TT: True, COLD: False}
    pending = {left_out_key(COLD): "kit median over the limit", "plan:other": "open"}
    configured = {TT: [f"libs/a_{TT}.lib"], COLD: []}
    assert check(statuses, pending, configured) == []


def test_written_corner_still_listed():
    problems = check({TT: True}, {left_out_key(TT): "old reason"}, {TT: ["a.lib"]})
    assert problems == [f"{TT} is written but corner:{TT}/present is still listed"]


def test_written_corner_without_its_lib():
    assert check({TT: True}, {}, {TT: []}) == [f"{TT} is written but signoff/ixcor.toml has no [[corner]] with its lib"]
    assert check({TT: True}, {}, {}) == [f"{TT} is written but signoff/ixcor.toml has no [[corner]] with its lib"]


def test_left_out_corner_with_a_lib():
    problems = check({COLD: False}, {left_out_key(COLD): "reason"}, {COLD: ["a.lib"]})
    assert problems == [f"{COLD} is left out but signoff/ixcor.toml still gives it a lib"]


def test_left_out_corner_without_its_entry():
    problems = check({COLD: False}, {left_out_key(COLD): "reason"}, {})
    assert problems == [f"{COLD} is left out but signoff/ixcor.toml has no [[corner]] for it without lib"]


def test_left_out_corner_not_listed():
    problems = check({COLD: False}, {}, {COLD: []})
    assert problems == [f"{COLD} is left out but corner:{COLD}/present is not listed"]


def test_listed_corner_not_characterised():
    problems = check({TT: True}, {left_out_key(LOW): "reason"}, {TT: ["a.lib"]})
    assert problems == [f"corner:{LOW}/present is listed but {LOW} was not characterised"]


def test_configured_corner_not_characterised():
    problems = check({TT: True}, {}, {TT: ["a.lib"], LOW: []})
    assert problems == [f"signoff/ixcor.toml names {LOW}, which was not characterised"]


def test_every_problem_is_reported():
    statuses = {TT: True, COLD: False}
    pending = {left_out_key(TT): "stale", left_out_key(LOW): "stale"}
    configured = {COLD: ["b.lib"], LOW: []}
    assert sorted(check(statuses, pending, configured)) == sorted([
        f"{TT} is written but corner:{TT}/present is still listed",
        f"{TT} is written but signoff/ixcor.toml has no [[corner]] with its lib",
        f"{COLD} is left out but signoff/ixcor.toml still gives it a lib",
        f"{COLD} is left out but corner:{COLD}/present is not listed",
        f"corner:{LOW}/present is listed but {LOW} was not characterised",
        f"signoff/ixcor.toml names {LOW}, which was not characterised",
    ])


def test_left_out_reset_must_be_listed_and_the_other_way_round():
    from ixcor.listing import check_arcs
    left_out = {("TT_1p8V_100C", "dout0", "reset")}
    assert check_arcs(left_out, {"arc:TT_1p8V_100C/dout0/reset": "9% off"}) == []
    assert check_arcs(left_out, {}) == [
        "the reset of dout0 at TT_1p8V_100C is left out but arc:TT_1p8V_100C/dout0/reset is not listed"]
    assert check_arcs(set(), {"arc:TT_1p8V_100C/dout1/reset": "x"}) == [
        "arc:TT_1p8V_100C/dout1/reset is listed but corners.toml does not leave that reset out"]


def test_left_out_rise_must_be_listed_and_the_other_way_round():
    from ixcor.listing import check_arcs
    left_out = {("TT_1p8V_100C", "dout1", "rise"), ("TT_1p8V_100C", "dout1", "reset")}
    listed = {"arc:TT_1p8V_100C/dout1/rise": "39.8% off", "arc:TT_1p8V_100C/dout1/reset": "18% off"}
    assert check_arcs(left_out, listed) == []
    assert check_arcs({("TT_1p8V_100C", "dout1", "reset")}, listed) == [
        "arc:TT_1p8V_100C/dout1/rise is listed but corners.toml does not leave that rise out"]
    assert check_arcs(left_out, {"arc:TT_1p8V_100C/dout1/reset": "x"}) == [
        "the rise of dout1 at TT_1p8V_100C is left out but arc:TT_1p8V_100C/dout1/rise is not listed"]


# a corner's committed Liberty

GOOD = (Path(__file__).parent / "cases" / "outside_ci_TT_1p5V_n40C.lib").read_text()
OUTSIDE = parse_corner("TT_1p5V_n40C")


@pytest.fixture(scope="module")
def shipped():
    return read_header(chz.shipped_liberty())


def problems_of(tmp_path, shipped, text, corner=OUTSIDE):
    path = written(tmp_path / "corner.lib", text)
    return [problem.removeprefix(f"{path}: ") for problem in liberty_problems(path, corner, shipped)]


def changed(old, new):
    assert GOOD.count(old) == 1, old
    return GOOD.replace(old, new)


def test_liberty_of_the_corner_has_no_problem(tmp_path, shipped):
    assert problems_of(tmp_path, shipped, GOOD) == []


def test_shipped_liberty_agrees_with_its_own_corner(shipped):
    assert liberty_problems(chz.shipped_liberty(), parse_corner("TT_1p8V_25C"), shipped) == []


def test_every_problem_names_the_file(tmp_path, shipped):
    path = written(tmp_path / "corner.lib", changed("nom_voltage : 1.5;", "nom_voltage : 1.8;"))
    assert liberty_problems(path, parse_corner("TT_1p8V_n40C"), shipped) == [
        f"{path}: operating_conditions(TT_1p5V_n40C).voltage is 1.5 V, not the supply of TT_1p8V_n40C, 1.8 V",
        f"{path}: voltage_map(VCCD1) is 1.5 V, not the supply of TT_1p8V_n40C, 1.8 V"]


@pytest.mark.parametrize("old, new, problem", [
    ("nom_voltage : 1.5;", "nom_voltage : 1.51;", "nom_voltage is 1.51 V, not the supply of TT_1p5V_n40C, 1.5 V"),
    ("\n    voltage : 1.5;", "\n    voltage : 1.49;",
     "operating_conditions(TT_1p5V_n40C).voltage is 1.49 V, not the supply of TT_1p5V_n40C, 1.5 V"),
    ("voltage_map (VCCD1, 1.5);", "voltage_map (VCCD1, 1.8);",
     "voltage_map(VCCD1) is 1.8 V, not the supply of TT_1p5V_n40C, 1.5 V"),
    ("nom_temperature : -40;", "nom_temperature : -41;",
     "nom_temperature is -41 C, not the temperature of TT_1p5V_n40C, -40 C"),
    ("\n    temperature : -40;", "\n    temperature : 40;",
     "operating_conditions(TT_1p5V_n40C).temperature is 40 C, not the temperature of TT_1p5V_n40C, -40 C"),
])
def test_each_stated_condition_must_be_the_corners(tmp_path, shipped, old, new, problem):
    assert problems_of(tmp_path, shipped, changed(old, new)) == [problem]


@pytest.mark.parametrize("old, new, problem", [
    ("  default_operating_conditions : TT_1p5V_n40C;\n", "", "missing library.default_operating_conditions"),
    ("default_operating_conditions : TT_1p5V_n40C;", "default_operating_conditions : OC;",
     "missing operating_conditions(OC)"),
    ("\n    voltage : 1.5;", "", "missing operating_conditions(TT_1p5V_n40C).voltage"),
    ("\n    voltage : 1.5;", "\n    voltage : high;", "garbled operating_conditions(TT_1p5V_n40C).voltage"),
    ("  voltage_map (VCCD1, 1.5);\n", "", "missing voltage_map(VCCD1)"),
    ("nom_temperature : -40;", "nom_temperature : cold;", "garbled library.nom_temperature"),
])
def test_missing_or_garbled_condition_fails(tmp_path, shipped, old, new, problem):
    assert problems_of(tmp_path, shipped, changed(old, new)) == [problem]


@pytest.mark.parametrize("old, new, problem", [
    ("    pin (web0) {\n      direction : input;\n    }\n", "", "has no pin web0"),
    ("    pin (csb1) {", "    pin (extra) {\n      direction : input;\n    }\n    pin (csb1) {",
     "has pin extra, which the shipped cell does not"),
    ("    pin (clk1) {\n      direction : input;\n      clock : true;",
     "    pin (clk1) {\n      direction : input;", "clk1 is a pin, input, the shipped cell's is a pin, input, a clock"),
    ("    bus (dout1) {\n      bus_type : data;", "    bus (dout1) {\n      bus_type : addr;",
     "dout1 is a bus of 8 bits, output, the shipped cell's is a bus of 32 bits, output"),
    ("    bus (addr1) {\n      bus_type : addr;\n      direction : input;",
     "    bus (addr1) {\n      bus_type : addr;\n      direction : output;",
     "addr1 is a bus of 8 bits, output, the shipped cell's is a bus of 8 bits, input"),
])
def test_pins_must_be_the_shipped_cells(tmp_path, shipped, old, new, problem):
    assert problems_of(tmp_path, shipped, changed(old, new)) == [problem]


def test_power_pins_must_be_the_shipped_cells(tmp_path, shipped):
    problems = problems_of(tmp_path, shipped, changed("pg_pin (vssd1)", "pg_pin (vgnd)"))
    assert problems == ["power pins {'vccd1': ('VCCD1', 'primary_power'), 'vgnd': ('VSSD1', 'primary_ground')}, "
                        "the shipped cell's are {'vccd1': ('VCCD1', 'primary_power'), "
                        "'vssd1': ('VSSD1', 'primary_ground')}"]


@pytest.mark.parametrize("text, problem", [
    ("", "garbled (ExceptionWithLineNum) Liberty syntax"),
    ("library (x) {}\n", "missing library.time_unit"),
    (GOOD.rstrip().removesuffix("}"), "garbled (ExceptionWithLineNum) Liberty syntax"),
])
def test_empty_or_garbled_liberty_fails(tmp_path, shipped, text, problem):
    assert problems_of(tmp_path, shipped, text) == [problem]


def test_missing_liberty_fails_with_its_name(tmp_path, shipped):
    path = tmp_path / "absent.lib"
    assert liberty_problems(path, OUTSIDE, shipped) == [f"{path}: cannot read (No such file or directory) file"]


def test_a_slower_long_high_phase_must_be_listed():
    from ixcor.listing import check_start
    listed = {"start:TT_1p8V_100C": "the long high phase reads 0.52 ps slower"}
    assert check_start("TT_1p8V_100C", 0.52, listed) == []
    assert "start:TT_1p8V_100C is not listed" in check_start("TT_1p8V_100C", 0.52, {})[0]
    assert check_start("TT_1p8V_100C", None, {}) == []
    assert "is listed but" in check_start("TT_1p8V_100C", None, listed)[0]
    assert "is not listed" in check_start("TT_1p8V_25C", 0.52, listed)[0]

import math

import pytest

from ixcor.corners import Corner, parse_corner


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

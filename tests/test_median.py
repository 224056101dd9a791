from pathlib import Path

import numpy as np
import pytest

from ixcor.characterise import shipped_liberty
from ixcor.corners import Corner
from ixcor.header import HeaderError, read_header
from ixcor.liberty import Arc
from ixcor.median import MedianError, Table, compare, histogram, kit_tables, on_grid, passes, report_text

TINY = Path(__file__).parent / "cases" / "tiny_macro.lib"
KEY = ("dout0", "clk0", "cell_rise")


def single(errors, timing_type="falling_edge"):
    shipped = np.full((1, len(errors)), 0.4)
    ours = shipped * (1 + np.asarray(errors, dtype=float) / 100)
    return {KEY: Table("falling_edge", shipped)}, {KEY: Table(timing_type, ours)}


@pytest.mark.parametrize(
    "errors, median, verdict",
    [
        ([24.9], 24.9, True),
        ([25.1], 25.1, False),
        ([-24.9], 24.9, True),
        ([-25.1], 25.1, False),
        ([3.0, 24.9, 80.0], 24.9, True),
        ([80.0, 24.9, 3.0], 24.9, True),
        ([3.0, 25.1, 80.0], 25.1, False),
        ([80.0, -25.1, 3.0], 25.1, False),
    ],
)
def test_limit_both_sides_and_orders(errors, median, verdict):
    result = compare(*single(errors))
    assert result.median_pct == pytest.approx(median)
    assert passes(result, 25) is verdict


def test_error_sign_and_entries():
    shipped = {KEY: Table("falling_edge", [[0.5, 2.0], [1.0, 4.0]])}
    ours = {KEY: Table("falling_edge", [[0.6, 1.0], [1.0, 5.0]])}
    result = compare(shipped, ours)
    assert [entry.point for entry in result.entries] == [(0, 0), (0, 1), (1, 0), (1, 1)]
    assert [entry.error_pct for entry in result.entries] == pytest.approx([20.0, -50.0, 0.0, 25.0])
    assert result.median_pct == pytest.approx(22.5)


def test_apart_tables_are_not_counted():
    shipped, ours = single([10.0, 20.0, 30.0])
    apart = ("dout0", "clk0", "cell_fall")
    shipped[apart] = Table("falling_edge", [[0.1, 0.1, 0.1]])
    ours[apart] = Table("rising_edge", [[5.0, 5.0, 5.0]])
    result = compare(shipped, ours)
    assert result.median_pct == pytest.approx(20.0)
    assert len(result.counted) == 3
    assert len(result.apart) == 3
    assert all(entry.kind == "cell_fall" for entry in result.apart)
    assert sum(count for _, count in result.bins) == 3

    report = report_text(result, "run-7", Corner("TT", 1.8, 25))
    assert "TT_1p8V_25C" in report and "run-7" in report
    apart_section = report.split("Reported apart")[1]
    assert "dout0 from clk0 cell_fall (ours rising_edge, shipped falling_edge)" in apart_section
    assert "cell_rise" not in apart_section
    assert "20.0 %" in report


def test_every_table_apart_raises():
    with pytest.raises(MedianError, match="no median"):
        compare(*single([10.0], timing_type="rising_edge"))


def test_histogram_bins():
    bins, text = histogram([0.0, 4.99, 5.0, -7.0, 24.9, 25.0, 99.0, 100.0, 499.0, 500.0, 2000.0])
    assert bins == [("0-5", 2), ("5-10", 2), ("10-25", 1), ("25-50", 1), ("50-100", 1),
                    ("100-200", 1), ("200-500", 1), (">500", 2)]
    lines = text.splitlines()
    assert len(lines) == 8
    assert lines[0].split() == ["0-5", "%", "2", "##"]
    assert lines[2].split() == ["10-25", "%", "1", "#"]


def test_histogram_scales_long_bars():
    _, text = histogram([1.0] * 200 + [7.0])
    lines = text.splitlines()
    assert lines[0].count("#") == 40
    assert lines[1].count("#") == 1


@pytest.mark.parametrize(
    "shipped, ours, message",
    [
        ({}, {}, "nothing to compare"),
        ({KEY: Table("falling_edge", [[0.4, 0.0]])}, {KEY: Table("falling_edge", [[0.4, 0.4]])}, "is 0"),
        ({KEY: Table("falling_edge", [[0.4, 0.5]])}, {KEY: Table("falling_edge", [[0.4], [0.5]])}, "shape"),
        ({KEY: Table("falling_edge", [[0.4]])}, {}, "no table of ours"),
        ({}, {KEY: Table("falling_edge", [[0.4]])}, "no shipped table"),
        ({KEY: Table("falling_edge", [[np.nan]])}, {KEY: Table("falling_edge", [[0.4]])}, "non-finite"),
        ({KEY: Table("falling_edge", [["x"]])}, {KEY: Table("falling_edge", [[0.4]])}, "not numbers"),
        ({KEY: Table("", [[0.4]])}, {KEY: Table("falling_edge", [[0.4]])}, "timing_type"),
        ({("dout0", "clk0", "cell_rise_power"): Table("falling_edge", [[0.4]])},
         {("dout0", "clk0", "cell_rise_power"): Table("falling_edge", [[0.4]])}, "not one of"),
        ({("dout0", "cell_rise"): Table("falling_edge", [[0.4]])},
         {("dout0", "cell_rise"): Table("falling_edge", [[0.4]])}, "not \\(pin"),
    ],
)
def test_garbled_comparison_raises(shipped, ours, message):
    with pytest.raises(MedianError, match=message):
        compare(shipped, ours)


@pytest.mark.parametrize("limit", [0, -5, float("nan"), float("inf"), "25"])
def test_bad_limit_raises(limit):
    with pytest.raises(MedianError, match="limit"):
        passes(compare(*single([1.0])), limit)


def test_on_grid():
    values = np.arange(12.0).reshape(3, 4)
    picked = on_grid(values, [0.01, 0.05, 0.1], [1, 2, 3, 4], [0.01, 0.1], [2, 4])
    np.testing.assert_array_equal(picked, [[1.0, 3.0], [9.0, 11.0]])
    with pytest.raises(MedianError, match="grid point 0.02 of index_1"):
        on_grid(values, [0.01, 0.05, 0.1], [1, 2, 3, 4], [0.02], [2])
    with pytest.raises(MedianError, match="shape"):
        on_grid(values, [0.01, 0.1], [1, 2, 3, 4], [0.01], [2])


def test_kit_tables_from_arcs():
    header = read_header(TINY)
    arcs = [
        Arc(pin="q", related_pin="ck", timing_type="falling_edge", template="DELAY_GRID",
            index_2=[0.002, 0.01, 0.02, 0.2],
            cell_rise=[[1.0, 9.0, 1.8, 1.95], [2.1, 9.0, 2.25, 2.4]],
            rise_transition=[[0.11, 9.0, 0.12, 0.13], [0.14, 9.0, 0.15, 0.16]]),
        Arc(pin="q", related_pin="ck", timing_type="falling_edge", template="DELAY_GRID", cell_fall=np.ones((2, 3))),
        Arc(pin="q", related_pin="ck", timing_type="falling_edge", template="DELAY_GRID",
            index_2=[0.003, 0.03, 0.3], fall_transition=np.ones((2, 3))),
    ]
    shipped, ours = kit_tables(header, arcs)
    assert set(ours) == {("q", "ck", kind) for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
    np.testing.assert_array_equal(ours[("q", "ck", "cell_rise")].values, [[1.0, 1.8, 1.95], [2.1, 2.25, 2.4]])
    assert shipped[("q", "ck", "cell_fall")].timing_type == "rising_edge"

    result = compare(shipped, ours)
    assert {entry.kind for entry in result.apart} == {"cell_fall", "fall_transition"}
    assert len(result.counted) == 12
    assert result.median_pct == pytest.approx((0.0 + 0.1 / 1.1 * 100) / 2)


def test_kit_tables_need_a_shipped_arc():
    header = read_header(TINY)
    arc = Arc(pin="ready", related_pin="ce", timing_type="falling_edge", template="DELAY_GRID",
              cell_rise=np.ones((2, 3)), rise_transition=np.ones((2, 3)))
    with pytest.raises(HeaderError, match="table ready from ce cell_rise"):
        kit_tables(header, [arc])
    off_grid = Arc(pin="q", related_pin="ck", timing_type="falling_edge", template="DELAY_GRID",
                   index_2=[0.003, 0.02, 0.2], cell_rise=np.ones((2, 3)), rise_transition=np.ones((2, 3)))
    with pytest.raises(MedianError, match="grid point 0.002"):
        kit_tables(header, [off_grid])


def test_kit_tables_refuse_a_repeated_table():
    arc = Arc(pin="q", related_pin="ck", timing_type="falling_edge", template="DELAY_GRID",
              cell_rise=np.ones((2, 3)), rise_transition=np.ones((2, 3)))
    with pytest.raises(MedianError, match="given twice"):
        kit_tables(read_header(TINY), [arc, arc])


def test_kit_median_on_the_kit_file():
    header = read_header(shipped_liberty())
    arcs = []
    for port in "01":
        pin, clock = "dout" + port, "clk" + port
        rise = header.shipped_table(pin, clock, "cell_rise").values
        fall = header.shipped_table(pin, clock, "cell_fall").values
        arcs += [
            Arc(pin=pin, related_pin=clock, timing_type="falling_edge", template="CELL_TABLE",
                cell_rise=rise * 1.2, rise_transition=header.shipped_table(pin, clock, "rise_transition").values * 0.8),
            Arc(pin=pin, related_pin=clock, timing_type="rising_edge", template="CELL_TABLE",
                cell_fall=fall * 9, fall_transition=header.shipped_table(pin, clock, "fall_transition").values * 9),
        ]
    result = compare(*kit_tables(header, arcs))
    assert result.median_pct == pytest.approx(20.0)
    assert passes(result, 25)
    assert len(result.counted) == len(result.apart) == 36

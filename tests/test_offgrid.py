import json

import numpy as np
import pytest

from ixcor import characterise as chz
from ixcor import cli, offgrid
from ixcor.corners import Corner
from ixcor.header import read_header
from ixcor.liberty import Arc, CellFigures, write_library
from ixcor.offgrid import OffGridError, error, midpoints, report, table_rows


def test_midpoint_of_the_last_interval():
    assert midpoints([0.00125, 0.005, 0.04]) == pytest.approx(0.0225)


def test_index_without_interval_fails():
    with pytest.raises(OffGridError):
        midpoints([0.04])


@pytest.mark.parametrize("table, measured, ok", [
    (1.0499, 1.0, True),     # just inside 5 %
    (1.0501, 1.0, False),    # just past 5 % and past 2 ps
    (0.9499, 1.0, False),    # the same below
    (0.0219, 0.020, True),   # 9.5 %, but 1.9 ps
    (0.0221, 0.020, False),  # 10.5 % and 2.1 ps
])
def test_bound_is_the_larger_of_percent_and_picoseconds(table, measured, ok):
    assert error(table, measured, 5, 2)[2] is ok


def test_error_figures():
    percent, picoseconds, _ = error(1.1, 1.0, 5, 2)
    assert percent == pytest.approx(10.0)
    assert picoseconds == pytest.approx(100.0)


def test_non_positive_measurement_fails():
    with pytest.raises(OffGridError):
        error(1.0, 0.0, 5, 2)


# tables missing from the Liberty

def constant(value):
    return np.full((3, 3), value)


RISE = dict(cell_rise=constant(2.0), rise_transition=constant(0.5))
RESET = dict(cell_fall=constant(1.0), fall_transition=constant(0.3))
READ = dict(access=2.0, rise_transition=0.5, fall_delay=1.0, fall_transition=0.3)


def liberty(tmp_path, without_reset=(), without_rise=()):
    header = read_header(chz.shipped_liberty())
    capacitance = {port.name: 0.005 for port in header.cell.ports if port.direction == "input"}
    arcs = []
    for port in "01":
        pin, clock = "dout" + port, "clk" + port
        if pin not in without_rise:
            arcs.append(Arc(pin=pin, related_pin=clock, timing_type="falling_edge", timing_sense="non_unate",
                            template="CELL_TABLE", **RISE))
        if pin not in without_reset:
            arcs.append(Arc(pin=pin, related_pin=clock, timing_type="rising_edge", timing_sense="non_unate",
                            template="CELL_TABLE", **RESET))
    path = tmp_path / f"{chz.decks.MACRO}_TT_1p8V_100C.lib"
    return write_library(path, header, Corner("TT", 1.8, 100), CellFigures(run_id="made-up", capacitance=capacitance, arcs=arcs))


def rows(path, leave_out):
    reads = {0: [dict(READ)], 1: [dict(READ)]}
    return table_rows(read_header(path), path, reads, reads, 0.0225, 0.017225, leave_out, 5, 2)


def failing(rows):
    return [(row["pin"], row["kind"]) for row in rows if not row["ok"]]


def test_complete_liberty_passes(tmp_path):
    result = rows(liberty(tmp_path), [])
    assert len(result) == 8 and failing(result) == []
    assert all(row["error_ps"] == pytest.approx(0.0) for row in result)


def test_reset_left_out_by_the_plan_passes(tmp_path):
    result = rows(liberty(tmp_path, without_reset=["dout0"]), ["dout0"])
    assert failing(result) == []
    left = [(row["pin"], row["kind"]) for row in result if row["timing_type"] == "left out"]
    assert left == [("dout0", "cell_fall"), ("dout0", "fall_transition")]
    assert "dout0  cell_fall        left out of the Liberty by corners.toml, not compared" in report(result, "c", "r")


def test_reset_missing_without_the_plan_fails(tmp_path):
    result = rows(liberty(tmp_path, without_reset=["dout0"]), [])
    assert failing(result) == [("dout0", "cell_fall"), ("dout0", "fall_transition")]
    assert "dout0  cell_fall        missing from the Liberty  MISS" in report(result, "c", "r")


def test_plan_leaving_out_the_other_pin_does_not_cover_a_missing_reset(tmp_path):
    result = rows(liberty(tmp_path, without_reset=["dout0"]), ["dout1"])
    assert failing(result) == [("dout0", "cell_fall"), ("dout0", "fall_transition")]


def test_plan_never_covers_a_missing_access_table(tmp_path):
    result = rows(liberty(tmp_path, without_rise=["dout1"]), ["dout1"])
    assert failing(result) == [("dout1", "cell_rise"), ("dout1", "rise_transition")]


def corners_file(tmp_path, leave_out):
    path = tmp_path / "corners.toml"
    path.write_text(f'[[corner]]\nname = "TT_1p8V_100C"\nleave_out_reset = {json.dumps(leave_out)}\n'
                    'clock = { high = 3.4, low = 3.4, time4 = 0.43, time4_port = 0, run = "r" }\n')
    return path


@pytest.mark.parametrize("leave_out, status", [(["dout0", "dout1"], 0), (["dout1"], 1), ([], 1)])
def test_offgrid_command_takes_the_left_out_resets_from_the_plan(tmp_path, monkeypatch, capsys, leave_out, status):
    liberty(tmp_path, without_reset=["dout0", "dout1"])
    monkeypatch.setattr(chz, "run_read", lambda *args, **kwargs: (dict(READ), None, None))
    argv = ["offgrid", "TT_1p8V_100C", "--libs", str(tmp_path), "--build", str(tmp_path / "build"),
            "--reports", str(tmp_path / "reports"), "--corners", str(corners_file(tmp_path, leave_out)),
            "--workers", "1"]
    assert cli.main(argv) == status
    out = capsys.readouterr().out
    for pin in ("dout0", "dout1"):
        for kind in ("cell_fall", "fall_transition"):
            missing = f"ixcor offgrid: TT_1p8V_100C {pin} {kind} is missing from the Liberty"
            assert (missing in out) == (pin not in leave_out)
    assert "cell_rise is missing" not in out


def test_rise_left_out_by_the_plan_passes_for_that_pin_only(tmp_path):
    path = liberty(tmp_path, without_rise=["dout0", "dout1"])
    reads = {0: [dict(READ)], 1: [dict(READ)]}
    result = table_rows(read_header(path), path, reads, reads, 0.0225, 0.017225, [], 5, 2, ["dout1"])
    assert failing(result) == [("dout0", "cell_rise"), ("dout0", "rise_transition")]
    left = [(row["pin"], row["kind"]) for row in result if row["timing_type"] == "left out"]
    assert left == [("dout1", "cell_rise"), ("dout1", "rise_transition")]


# a corner whose every table is left out

def plan_file(tmp_path, reset, rise):
    path = tmp_path / "corners.toml"
    path.write_text(f'[[corner]]\nname = "TT_1p8V_100C"\nleave_out_reset = {json.dumps(reset)}\n'
                    f'leave_out_rise = {json.dumps(rise)}\n'
                    'clock = { high = 3.4, low = 3.4, time4 = 0.43, time4_port = 0, run = "r" }\n')
    return path


def offgrid_argv(tmp_path, corners):
    return ["offgrid", "TT_1p8V_100C", "--libs", str(tmp_path), "--build", str(tmp_path / "build"),
            "--reports", str(tmp_path / "reports"), "--corners", str(corners), "--workers", "1", "--run-id", "r"]


@pytest.fixture
def no_reads(monkeypatch):
    def refused(*args, **kwargs):
        raise AssertionError("a read deck was started")
    monkeypatch.setattr(chz, "run_read", refused)
    monkeypatch.setattr(offgrid, "run_all", refused)


BOTH = ["dout0", "dout1"]


def test_every_table_left_out_is_not_applicable_and_runs_nothing(tmp_path, capsys, no_reads):
    liberty(tmp_path, without_reset=BOTH, without_rise=BOTH)
    assert cli.main(offgrid_argv(tmp_path, plan_file(tmp_path, BOTH, BOTH))) == 0
    out = capsys.readouterr().out
    assert out.rstrip().splitlines()[-1] == "TT_1p8V_100C off-grid: N/A, nothing compared"
    text = (tmp_path / "reports" / "offgrid_TT_1p8V_100C.txt").read_text()
    assert text.endswith("N/A: corners.toml leaves out every table of dout0 and dout1 (leave_out_reset and "
                         "leave_out_rise), so the Liberty holds none to compare. No read deck was run.\n")
    assert text in out and "MISS" not in text and "not compared" not in text
    saved = json.loads((tmp_path / "build" / "TT_1p8V_100C" / "offgrid.json").read_text())
    assert saved["rows"] == [] and saved["not_applicable"].startswith("corners.toml leaves out every table")
    assert not (tmp_path / "build" / "TT_1p8V_100C" / "offgrid").exists()


@pytest.mark.parametrize("reset, rise, missing", [
    (["dout1"], BOTH, "dout0 cell_fall"),
    (["dout0"], BOTH, "dout1 fall_transition"),
    (BOTH, ["dout1"], "dout0 cell_rise"),
    (BOTH, ["dout0"], "dout1 rise_transition"),
])
def test_one_table_missing_without_being_left_out_fails_without_a_read(tmp_path, capsys, no_reads, reset, rise,
                                                                       missing):
    liberty(tmp_path, without_reset=BOTH, without_rise=BOTH)
    assert cli.main(offgrid_argv(tmp_path, plan_file(tmp_path, reset, rise))) == 1
    out = capsys.readouterr().out
    assert "N/A" not in out
    assert (f"ixcor offgrid: TT_1p8V_100C {missing} is missing from the Liberty, and corners.toml does not leave "
            "it out") in out
    assert out.count("is missing from the Liberty") == 2


def test_table_held_although_every_table_is_left_out_fails(tmp_path, capsys, no_reads):
    path = liberty(tmp_path, without_reset=BOTH, without_rise=["dout0"])
    assert cli.main(offgrid_argv(tmp_path, plan_file(tmp_path, BOTH, BOTH))) == 2
    assert f"{path}: holds the cell_rise table of dout1, which corners.toml leaves out" in capsys.readouterr().err
    assert not (tmp_path / "reports" / "offgrid_TT_1p8V_100C.txt").exists()


@pytest.mark.parametrize("entry, words", [
    ('leave_out_rise = ["dout2"]', "key 'leave_out_rise' must be a list of distinct pins dout0 and dout1"),
    ('leave_out_reset = "dout0"', "key 'leave_out_reset' must be a list of distinct pins dout0 and dout1"),
    ('leave_out_rise = ["dout0", "dout0"]', "key 'leave_out_rise' must be a list of distinct pins"),
    ('leave_out = ["dout0"]', "unknown key 'leave_out'"),
])
def test_garbled_plan_entry_fails(tmp_path, capsys, no_reads, entry, words):
    liberty(tmp_path, without_reset=BOTH, without_rise=BOTH)
    corners = tmp_path / "corners.toml"
    corners.write_text(f'[[corner]]\nname = "TT_1p8V_100C"\n{entry}\n')
    assert cli.main(offgrid_argv(tmp_path, corners)) == 2
    err = capsys.readouterr().err
    assert str(corners) in err and words in err


def test_corner_missing_from_the_plan_fails(tmp_path, capsys, no_reads):
    liberty(tmp_path, without_reset=BOTH, without_rise=BOTH)
    corners = tmp_path / "corners.toml"
    corners.write_text('[[corner]]\nname = "TT_1p8V_25C"\n')
    assert cli.main(offgrid_argv(tmp_path, corners)) == 2
    assert f"{corners}: no [[corner]] TT_1p8V_100C" in capsys.readouterr().err


@pytest.mark.parametrize("text, words", [(None, "cannot read"), ("", "garbled"), ("library (x) {\n", "garbled")])
def test_missing_or_garbled_liberty_fails_with_its_name(tmp_path, capsys, no_reads, text, words):
    path = tmp_path / f"{chz.decks.MACRO}_TT_1p8V_100C.lib"
    if text is not None:
        path.write_text(text)
    assert cli.main(offgrid_argv(tmp_path, plan_file(tmp_path, BOTH, BOTH))) == 2
    err = capsys.readouterr().err
    assert f"the written Liberty cannot be read: {path}: {words}" in err


@pytest.mark.parametrize("left, read", [("dout0", {1}), ("dout1", {0})])
def test_a_port_whose_tables_are_all_left_out_is_not_read(tmp_path, monkeypatch, capsys, left, read):
    liberty(tmp_path, without_reset=[left], without_rise=[left])
    runs = []

    def recorded(bit, *args, others="ones", **kwargs):
        runs.append((bit.port, others))
        return dict(READ), None, None

    monkeypatch.setattr(chz, "run_read", recorded)
    assert cli.main(offgrid_argv(tmp_path, plan_file(tmp_path, [left], [left]))) == 0
    # the far and near cells, each on a read deck for the rise and a reset deck for the reset
    port = read.pop()
    assert sorted(runs) == [(port, "ones"), (port, "ones"), (port, "switching"), (port, "switching")]
    assert "MISS" not in (tmp_path / "reports" / "offgrid_TT_1p8V_100C.txt").read_text()


@pytest.mark.parametrize("reset_fall, verdict", [(0.3, True), (0.2, False)])
def test_reset_tables_are_compared_with_the_reset_decks_and_rise_tables_with_the_read_decks(tmp_path, reset_fall,
                                                                                             verdict):
    path = liberty(tmp_path)
    # the read decks' reset is far from the table, the reset decks' at the table or a third short of it
    reads = {port: [dict(READ, fall_transition=0.6)] for port in (0, 1)}
    resets = {port: [dict(READ, access=9.0, fall_transition=reset_fall)] for port in (0, 1)}
    result = table_rows(read_header(path), path, reads, resets, 0.0225, 0.017225, [], 5, 2)
    by_kind = {(row["pin"], row["kind"]): row for row in result}
    for pin in ("dout0", "dout1"):
        assert by_kind[pin, "fall_transition"]["ngspice"] == reset_fall
        assert by_kind[pin, "fall_transition"]["ok"] is verdict
        assert by_kind[pin, "cell_rise"]["ngspice"] == 2.0 and by_kind[pin, "cell_rise"]["ok"]

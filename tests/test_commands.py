import io
import json
import os
import re
import shutil
import sys

import pytest

import synthetic
from ixcor import characterise as chz
from ixcor import cli, cycle, decks, pins
from ixcor.characterise import CornerResult
from ixcor.corners import parse_corner
from ixcor.decks import Bit
from ixcor.header import read_header
from ixcor.run import Run

COLD = "TT_1p2V_n40C"
FAR = "p0_r127_c63"
POINT = f"{FAR}_s0.04_c0.02756"
STANDINS = {
    "exits": ("echo 'Error: unknown model'\nexit 1\n", "ngspice exited with 1"),
    "timestep": ("echo 'doAnalyses: TRAN:  Timestep too small; time = 1.2e-09'\nexit 0\n",
                 "ngspice reported 'Timestep too small'"),
    "no_raw": ("exit 0\n", "ngspice wrote no raw file"),
    "garbled_raw": ("printf 'Title: x\\nnot a header\\n' > \"$3\"\nexit 0\n", "garbled header"),
}


def combined(monkeypatch):
    """stdout and stderr in one buffer, in writing order; called in the test body, where pytest resets its capture."""
    buffer = io.StringIO()
    monkeypatch.setattr(sys, "stdout", buffer)
    monkeypatch.setattr(sys, "stderr", buffer)
    return buffer


@pytest.fixture(autouse=True)
def small_decks(monkeypatch):
    # the decks' devices do not matter to a stand-in simulator, and reading the netlist takes seconds
    monkeypatch.setattr(decks, "reduced_lines", lambda bit, group=None, others="ones": (decks.Reduced([], []), 0, 0))


@pytest.fixture(params=sorted(STANDINS))
def standin(request, tmp_path, monkeypatch):
    """An ngspice on PATH that fails as named; returns the failure as run_deck words it."""
    script, words = STANDINS[request.param]
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").write_text("#!/bin/sh\n" + script)
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    return words


def paths(tmp_path):
    return {name: tmp_path / name for name in ("build", "libs", "reports")}


def plan(tmp_path):
    path = tmp_path / "corners.toml"
    path.write_text(f'[[corner]]\nname = "{COLD}"\nsample = [[2, 2]]\nports = [0]\nfar_only = true\n'
                    'clock = { high = 15.0, low = 15.0, time4 = 9.5, time4_port = 0, run = "r" }\n\n'
                    '[[corner]]\nname = "TT_1p8V_100C"\n'
                    'clock = { high = 3.4, low = 3.5, time4 = 0.43, time4_port = 0, run = "r" }\n')
    return path


def corner_argv(tmp_path, name=COLD, measure=False):
    folders = paths(tmp_path)
    return ["corner", name, "--points", "2,2", "--ports", "0", "--far-only", "--workers", "1",
            "--corners", str(plan(tmp_path)), "--build", str(folders["build"]), "--libs", str(folders["libs"]),
            "--reports", str(folders["reports"])] + ([] if measure else ["--committed-clock"])


def check_argv(tmp_path, listed=True):
    pending = tmp_path / "pending"
    pending.write_text(f"corner:{COLD}/present  void at every grid point\n" if listed else "# none\n")
    config = tmp_path / "ixcor.toml"
    config.write_text(f'[[corner]]\nname = "{COLD}"\nvdd = 1.2\ntemp = -40\n\n[library]\ncells = []\n')
    cold = tmp_path / "cold.toml"
    cold.write_text(plan(tmp_path).read_text().split("\n\n")[0] + "\n")
    return ["check", "--build", str(tmp_path / "build"), "--corners", str(cold),
            "--pending", str(pending), "--config", str(config)]


def last_line(output):
    return output.getvalue().rstrip("\n").splitlines()[-1]


# a deck that ngspice cannot run stops every command

def test_failed_deck_stops_the_corner(tmp_path, standin, monkeypatch):
    output = combined(monkeypatch)
    status_path = tmp_path / "build" / COLD / "status.json"
    status_path.parent.mkdir(parents=True)
    status_path.write_text(json.dumps({"corner": COLD, "written": False, "miss": True, "reasons": ["old"]}))
    assert cli.main(corner_argv(tmp_path)) == 1
    deck = tmp_path / "build" / COLD / POINT
    assert last_line(output).startswith(f"{COLD}: stopped, deck {deck} failed: {standin}")
    status = json.loads(status_path.read_text())
    assert status["stopped"].startswith(f"deck {deck} failed: {standin}")
    assert status["written"] is False and status["miss"] is False
    assert not (tmp_path / "build" / COLD / "results.json").exists()
    assert not (tmp_path / "libs").exists()


def test_failed_deck_fails_the_check(tmp_path, standin, monkeypatch):
    output = combined(monkeypatch)
    assert cli.main(corner_argv(tmp_path)) == 1
    assert cli.main(check_argv(tmp_path)) == 1
    deck = tmp_path / "build" / COLD / POINT
    assert f"ixcor check: {COLD}: its characterisation stopped (deck {deck} failed: {standin}" in output.getvalue()


def test_failed_deck_stops_the_sample(tmp_path, standin, monkeypatch):
    output = combined(monkeypatch)
    folders = paths(tmp_path)
    argv = ["sample", "--corners", str(plan(tmp_path)), "--build", str(folders["build"]),
            "--libs", str(folders["libs"]), "--reports", str(folders["reports"])]
    assert cli.main(argv) == 1
    assert last_line(output).startswith(f"{COLD}: stopped, deck ")


def test_failed_deck_stops_the_span(tmp_path, standin, monkeypatch):
    output = combined(monkeypatch)
    argv = ["span", "--supplies", "1.8", "--temps", "25", "--workers", "1", "--build", str(tmp_path / "build"),
            "--reports", str(tmp_path / "reports")]
    assert cli.main(argv) == 1
    assert re.match(rf"span: stopped, deck {re.escape(str(tmp_path))}/build/span/TT_1p8V_25C/p[01]_\w+ failed: "
                    f"{re.escape(standin)}", last_line(output))
    assert not (tmp_path / "reports" / "span_TT.txt").exists()


def test_failed_deck_stops_the_offgrid_gate(tmp_path, standin, monkeypatch):
    output = combined(monkeypatch)
    libs = tmp_path / "libs"
    libs.mkdir()
    shutil.copy(chz.shipped_liberty(), libs / f"{decks.MACRO}_TT_1p8V_100C.lib")
    # every table of the shipped file is compared, so none is left out
    argv = ["offgrid", "TT_1p8V_100C", "--libs", str(libs), "--build", str(tmp_path / "build"), "--workers", "1",
            "--reports", str(tmp_path / "reports"), "--corners", str(plan(tmp_path))]
    assert cli.main(argv) == 1
    assert last_line(output).startswith(f"TT_1p8V_100C off-grid: stopped, deck {tmp_path}/build/TT_1p8V_100C/")
    assert not (tmp_path / "reports" / "offgrid_TT_1p8V_100C.txt").exists()


def test_failed_pin_deck_stops_the_corner(tmp_path, monkeypatch):
    output = combined(monkeypatch)
    monkeypatch.setattr(chz, "run_deck", wrong_read(COLD, stuck=False))

    def failing(corner, folder, workers=None):
        raise chz.SimulationError(f"{folder}/clk0/deck.sp: ngspice exited with 1")
    monkeypatch.setattr(pins, "measure_capacitances", failing)
    assert cli.main(corner_argv(tmp_path)) == 1
    pins_folder = tmp_path / "build" / COLD / "pins"
    assert last_line(output) == (f"{COLD}: stopped, deck {pins_folder} failed: {pins_folder}/clk0/deck.sp: "
                                 "ngspice exited with 1")


# a read that measured wrong data voids the corner and is listed

def wrong_read(name, stuck=True):
    """A run_deck that writes a read of `name`'s clock plan, with dout left at 0 V when `stuck`."""
    corner = parse_corner(name)
    timing = cycle.table_timing(15.0, 15.0)
    vdd = corner.vdd

    def run(text, folder, name="deck"):
        port, row, column = map(int, re.match(r"p(\d)_r(\d+)_c(\d+)", folder.name).groups())
        bit = Bit(row, column, port)
        _, _, _, fall_1, rise_2, _, stop = timing.edges(0.04)
        if stuck:
            dout = synthetic.level(0.0, stop)
        else:
            dout = [(0.0, 0.0), (fall_1 + 0.5, 0.0), (fall_1 + 0.6, vdd), (rise_2 + 0.3, vdd), (rise_2 + 0.4, 0.0),
                    (stop, 0.0)]
        folder.mkdir(parents=True, exist_ok=True)
        raw = synthetic.write_read_raw(folder / f"{name}.raw", bit, timing, 0.04, vdd, dout)
        return Run(folder, raw, 1.0, 10.0, 1.0)
    return run


@pytest.fixture
def no_pins(monkeypatch):
    monkeypatch.setattr(pins, "measure_capacitances",
                        lambda corner, folder, workers=None: ({"clk0": 0.002}, {"core_seconds": 0.0, "peak_mb": 0.0}))


def test_wrong_read_voids_the_corner_and_is_listed(tmp_path, monkeypatch, no_pins):
    output = combined(monkeypatch)
    monkeypatch.setattr(chz, "run_deck", wrong_read(COLD))
    assert cli.main(corner_argv(tmp_path)) == 0
    raw = tmp_path / "build" / COLD / POINT / "deck.raw"
    assert re.fullmatch(rf"{COLD}: not written \(void: {FAR} slew 0.04 ns load 0.02756 pF: {re.escape(str(raw))}: "
                        r"dout after the read of 1 is 0\.000 V at [\d.]+ ns, expected 1\.2 V\)", last_line(output))
    status = json.loads((tmp_path / "build" / COLD / "status.json").read_text())
    assert (status["miss"], status["written"], status["errors"]) == (True, False, 1)
    function = (paths(tmp_path)["reports"] / f"function_{COLD}.txt").read_text()
    assert "1 of 1 reads measured wrong data" in function and "dout after the read of 1 is 0.000 V" in function
    assert cli.main(check_argv(tmp_path)) == 0
    assert cli.main(check_argv(tmp_path, listed=False)) == 1


# the last line of the corner command

def whole_corner(name):
    header = read_header(chz.shipped_liberty())
    template = header.templates["CELL_TABLE"]
    bits = ["p0_r127_c63", "p0_r0_c0", "p1_r0_c0", "p1_r127_c63"]
    corner = parse_corner(name)
    result = CornerResult(name, corner.vdd, corner.temp, "made-up", list(template.index_1), list(template.index_2),
                          bits)
    for bit in bits:
        for slew in result.slews:
            for load in result.loads:
                result.reads.append(dict(bit=bit, slew=slew, load=load, access=2.0, rise_transition=0.5,
                                         fall_edge="rising_edge", fall_delay=1.0, fall_transition=0.3,
                                         core_seconds=1.0, peak_mb=10.0, points=100))
    result.capacitance = {port.name: 0.005 for port in header.cell.ports if port.direction == "input"}
    return result


@pytest.mark.parametrize("leave_out", [[], ["dout0", "dout1"]])
def test_written_corner_ends_with_its_liberty(tmp_path, monkeypatch, leave_out):
    output = combined(monkeypatch)
    monkeypatch.setattr(chz, "characterise", lambda corner, folder, **options: whole_corner(corner.name))
    (tmp_path / "build" / "TT_1p8V_100C").mkdir(parents=True)
    corners = tmp_path / "plan.toml"
    corners.write_text(f'[[corner]]\nname = "TT_1p8V_100C"\nleave_out_reset = {json.dumps(leave_out)}\n'
                       'clock = { high = 3.4, low = 3.5, time4 = 0.43, time4_port = 0, run = "r" }\n')
    argv = corner_argv(tmp_path, "TT_1p8V_100C") + ["--corners", str(corners)]
    assert cli.main(argv) == 0
    liberty = tmp_path / "libs" / f"{decks.MACRO}_TT_1p8V_100C.lib"
    assert last_line(output) == f"TT_1p8V_100C: written to {liberty}"
    assert liberty.exists()
    assert ("reset tables of dout0 are left out" in output.getvalue()) == bool(leave_out)
    text = liberty.read_text()
    assert text.count("timing_type : min_pulse_width;") == text.count("timing_type : minimum_period;") == 2
    assert 'rise_constraint (scalar)' in text and '"3.4"' in text and '"3.5"' in text and '"6.9"' in text


def test_partial_corner_ends_with_its_reason(tmp_path, monkeypatch):
    output = combined(monkeypatch)
    result = whole_corner("TT_1p8V_100C")
    result.reads.pop()
    monkeypatch.setattr(chz, "characterise", lambda corner, folder, **options: result)
    (tmp_path / "build" / "TT_1p8V_100C").mkdir(parents=True)
    assert cli.main(corner_argv(tmp_path, "TT_1p8V_100C")) == 0
    assert last_line(output) == "TT_1p8V_100C: not written (partial grid)"


@pytest.mark.parametrize("extra, leave_out, expected", [
    ([], [], [0, 1]), ([], ["dout0"], [1]), ([], ["dout0", "dout1"], []), (["--points", "2,2"], [], []),
    (["--far-only"], [], []), (["--ports", "1"], [], []),
])
def test_reset_decks_run_for_each_reset_that_the_corner_can_write(tmp_path, monkeypatch, extra, leave_out, expected):
    asked = []

    def characterise(corner, folder, **kwargs):
        asked.append(kwargs["reset_ports"])
        raise chz.DeckFailure(folder, "stopped by the test")

    monkeypatch.setattr(chz, "characterise", characterise)
    corners = tmp_path / "corners.toml"
    corners.write_text('[[corner]]\nname = "TT_1p8V_100C"\n'
                       f'leave_out_reset = {json.dumps(leave_out)}\n'
                       'clock = { high = 3.4, low = 3.5, time4 = 0.43, time4_port = 0, run = "r" }\n')
    folders = paths(tmp_path)
    argv = ["corner", "TT_1p8V_100C", "--workers", "1", "--corners", str(corners), "--committed-clock",
            "--build", str(folders["build"]), "--libs", str(folders["libs"]), "--reports", str(folders["reports"])]
    assert cli.main(argv + extra) == 1
    assert asked == [expected]

import json
from pathlib import Path

import pytest

from ixcor import characterise as chz
from ixcor import cli, cycle, decks

NAME = "TT_1p8V_100C"
CLOCK = 'clock = { high = 3.4, low = 3.4, time4 = 0.43, time4_port = 1, run = "r" }\n'


def plan(tmp_path, clock=True):
    path = tmp_path / "corners.toml"
    path.write_text(f'# kept\n[[corner]]\nname = "{NAME}"\nsample = [[2, 2]]\n' + (CLOCK if clock else ""))
    return path


def argv(tmp_path, *extra):
    return ["corner", NAME, "--points", "2,2", "--ports", "0", "--far-only", "--workers", "1",
            "--corners", str(tmp_path / "corners.toml"), "--build", str(tmp_path / "build"),
            "--libs", str(tmp_path / "libs"), "--reports", str(tmp_path / "reports"), "--run-id", "r5", *extra]


def status(tmp_path):
    return json.loads((tmp_path / "build" / NAME / "status.json").read_text())


@pytest.mark.parametrize("passes", [False, True])
def test_corner_without_a_clock_recomputes_its_void_at_the_longest_phase(tmp_path, monkeypatch, capsys, passes):
    plan(tmp_path, clock=False)
    phases = []

    def verdict(bit, corner, slew, load, timing, folder, lines=None, options=None):
        phases.append(timing.high)
        return passes, None if passes else "dout after the read of 1 is 0.000 V at 900 ns, expected 1.8 V", 1.0
    monkeypatch.setattr(cycle, "read_verdict", verdict)
    code = cli.main(argv(tmp_path, "--committed-clock"))
    assert phases == [256.0]
    if passes:
        assert code == 2
        assert "has no clock, yet its read passes at 256 ns" in capsys.readouterr().err
    else:
        assert code == 0
        assert (status(tmp_path)["miss"], status(tmp_path)["written"]) == (True, False)
        assert "fails at the longest high phase, 256 ns" in capsys.readouterr().out


def test_garbled_clock_stops_the_corner(tmp_path, capsys):
    (tmp_path / "corners.toml").write_text(f'[[corner]]\nname = "{NAME}"\nclock = {{ high = 3.45 }}\n')
    assert cli.main(argv(tmp_path, "--committed-clock")) == 2
    assert "clock" in capsys.readouterr().err


def measured_clock(void=None):
    scans = {port: cycle.Scan(f"p{port}", NAME, {1.0: True}, {}, time4=time4, trials=[(0.5, True)])
             for port, time4 in ((0, 0.43), (1, 0.47))}
    clock = cycle.Clock(NAME, scans, void=void, runs=5, core_seconds=50.0)
    if void is None:
        clock.rule = cycle.Rule({"Time1": 2.5, "Time2": 2.0, "Time3 port 0": 2.4, "Time3 port 1": 2.8,
                                 "Time4 port 0": 0.43, "Time4 port 1": 0.47})
        clock.phase = clock.rule.phase
        clock.rounds = [{"phase": clock.phase, "times": clock.rule.times, "rule_phase": clock.phase}]
    return clock


def test_measured_clock_is_committed_and_used_by_the_tables(tmp_path, monkeypatch):
    plan(tmp_path, clock=False)
    taken = {}
    monkeypatch.setattr(cycle, "measure_clock", lambda corner, folder, header, workers=None: measured_clock())

    def tables(corner, folder, **options):
        taken.update(options)
        raise chz.DeckFailure(folder / "p0", "stop here")
    monkeypatch.setattr(chz, "characterise", tables)
    assert cli.main(argv(tmp_path)) == 1
    text = (tmp_path / "corners.toml").read_text()
    assert text.startswith("# kept\n")
    assert 'clock = { high = 3.4, low = 3.4, time4 = 0.47, time4_port = 1, run = "r5" }' in text
    assert (taken["timing"].high, taken["timing"].low, taken["timing"].first_low) == (3.4, 3.4, cycle.LONG_LOW)
    report = (tmp_path / "reports" / f"clock_{NAME}.txt").read_text()
    assert "limiting: Time3 port 1" in report and "committed clock: high 3.4 ns, low 3.4 ns" in report


def test_void_clock_voids_the_corner_and_commits_nothing(tmp_path, monkeypatch, capsys):
    plan(tmp_path, clock=False)
    monkeypatch.setattr(cycle, "measure_clock",
                        lambda corner, folder, header, workers=None: measured_clock("port 0: fails at 256 ns"))
    assert cli.main(argv(tmp_path)) == 0
    assert "clock =" not in (tmp_path / "corners.toml").read_text()
    assert status(tmp_path)["reasons"] == ["void: port 0: fails at 256 ns"]
    assert capsys.readouterr().out.strip().endswith(f"{NAME}: not written (void: port 0: fails at 256 ns)")


@pytest.mark.parametrize("problems, code", [([], 0), (["a fresh Time3 exceeds the committed phase"], 1)])
def test_clock_check_fails_on_any_problem(tmp_path, monkeypatch, problems, code):
    plan(tmp_path)
    seen = {}

    def check(corner, committed, folder, header, workers=None, results=None):
        seen.update(committed)
        return cycle.ClockCheck(NAME, committed, around={"above": (True, None), "below": (False, "wrong")},
                                problems=list(problems), runs=9, core_seconds=90.0)
    monkeypatch.setattr(cycle, "check_clock", check)
    # an empty pending list, so that no listed finding is missing from the check
    pending = tmp_path / "pending"
    pending.write_text("")
    assert cli.main(["clock", NAME, "--corners", str(tmp_path / "corners.toml"), "--build", str(tmp_path / "build"),
                     "--reports", str(tmp_path / "reports"), "--pending", str(pending)]) == code
    assert seen["time4_port"] == 1 and seen["high"] == 3.4
    figures = json.loads((tmp_path / "build" / NAME / "clock_check.json").read_text())
    assert (figures["runs"], figures["problems"]) == (9, problems)


def test_clock_check_without_a_clock_fails(tmp_path, capsys):
    plan(tmp_path, clock=False)
    assert cli.main(["clock", NAME, "--corners", str(tmp_path / "corners.toml"),
                     "--build", str(tmp_path / "build")]) == 2
    assert "has no clock" in capsys.readouterr().err


CASES = Path(__file__).parent / "cases"
OUTSIDE = "TT_1p5V_n40C"
GOOD = (CASES / f"outside_ci_{OUTSIDE}.lib").read_text()


def check_outside_ci(tmp_path, liberty_text):
    """ixcor check on a corner outside CI whose committed Liberty holds `liberty_text`, or none when None."""
    corners = tmp_path / "corners.toml"
    corners.write_text(f'[[corner]]\nname = "{OUTSIDE}"\nsample = "none"\n')
    libs = tmp_path / "libs"
    libs.mkdir()
    written = liberty_text is not None
    if written:
        (libs / f"{decks.MACRO}_{OUTSIDE}.lib").write_text(liberty_text)
    pending = tmp_path / "pending"
    pending.write_text("" if written else f"corner:{OUTSIDE}/present  left out\n")
    config = tmp_path / "ixcor.toml"
    lib = '\nlib = ["libs/x.lib"]' if written else ""
    config.write_text(f'[[corner]]\nname = "{OUTSIDE}"\nvdd = 1.5\ntemp = -40{lib}\n\n[library]\ncells = []\n')
    return cli.main(["check", "--build", str(tmp_path / "build"), "--corners", str(corners), "--libs", str(libs),
                     "--pending", str(pending), "--config", str(config)])


@pytest.mark.parametrize("written", [True, False])
def test_corner_outside_ci_is_judged_by_its_committed_liberty(tmp_path, written, capsys):
    code = check_outside_ci(tmp_path, GOOD if written else None)
    out = capsys.readouterr().out
    assert (f"{OUTSIDE}: written, outside CI\n" in out) == written
    assert (f"{OUTSIDE}: left out, outside CI\n" in out) == (not written)
    assert code == 0, out


def edited(text, old, new=""):
    assert text.count(old) == 1, old
    return text.replace(old, new)


CELL = "cell (sky130_sram_1kbyte_1rw1r_32x256_8)"
REFUSED = {
    "bare library": ("library (x) {}\n", "missing library.time_unit"),
    "empty": ("", "garbled (ExceptionWithLineNum) Liberty syntax"),
    "garbled": (GOOD[:len(GOOD) // 2], "garbled (ExceptionWithLineNum) Liberty syntax"),
    "other cell": (edited(GOOD, CELL, "cell (sky130_sram_2kbyte_1rw1r_32x512_8)"),
                   "holds cell sky130_sram_2kbyte_1rw1r_32x512_8, not sky130_sram_1kbyte_1rw1r_32x256_8"),
    "other macro": ((CASES / "tiny_macro.lib").read_text(),
                    "holds cell tiny_macro_2x4, not sky130_sram_1kbyte_1rw1r_32x256_8"),
    "no csb1": (edited(GOOD, "    pin (csb1) {\n      direction : input;\n    }\n"), "has no pin csb1"),
    "supply": (edited(GOOD, "\n    voltage : 1.5;", "\n    voltage : 1.6;"),
               "operating_conditions(TT_1p5V_n40C).voltage is 1.6 V, not the supply of TT_1p5V_n40C, 1.5 V"),
    "temperature": (edited(GOOD, "\n    temperature : -40;", "\n    temperature : -39;"),
                    "operating_conditions(TT_1p5V_n40C).temperature is -39 C, not the temperature of "
                    "TT_1p5V_n40C, -40 C"),
    "another corner's Liberty": (
        (Path(__file__).parent.parent / "libs" / f"{decks.MACRO}_TT_1p8V_100C.lib").read_text(),
        "nom_temperature is 100 C, not the temperature of TT_1p5V_n40C, -40 C"),
}


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_committed_liberty_that_is_not_the_corners_fails_with_its_name(tmp_path, capsys, case):
    text, words = REFUSED[case]
    code = check_outside_ci(tmp_path, text)
    out = capsys.readouterr().out
    path = tmp_path / "libs" / f"{decks.MACRO}_{OUTSIDE}.lib"
    assert f"ixcor check: {path}: {words}" in out
    assert f"{OUTSIDE}: written, outside CI, its committed Liberty refused\n" in out
    assert code == 1

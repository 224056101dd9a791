import json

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
    assert cli.main(["clock", NAME, "--corners", str(tmp_path / "corners.toml"), "--build", str(tmp_path / "build"),
                     "--reports", str(tmp_path / "reports")]) == code
    assert seen["time4_port"] == 1 and seen["high"] == 3.4
    figures = json.loads((tmp_path / "build" / NAME / "clock_check.json").read_text())
    assert (figures["runs"], figures["problems"]) == (9, problems)


def test_clock_check_without_a_clock_fails(tmp_path, capsys):
    plan(tmp_path, clock=False)
    assert cli.main(["clock", NAME, "--corners", str(tmp_path / "corners.toml"),
                     "--build", str(tmp_path / "build")]) == 2
    assert "has no clock" in capsys.readouterr().err


@pytest.mark.parametrize("written", [True, False])
def test_corner_outside_ci_is_judged_by_its_committed_liberty(tmp_path, written, capsys):
    corners = tmp_path / "corners.toml"
    corners.write_text('[[corner]]\nname = "TT_1p5V_n40C"\nsample = "none"\n')
    libs = tmp_path / "libs"
    libs.mkdir()
    if written:
        (libs / f"{decks.MACRO}_TT_1p5V_n40C.lib").write_text("library (x) {}\n")
    pending = tmp_path / "pending"
    pending.write_text("" if written else "corner:TT_1p5V_n40C/present  left out\n")
    config = tmp_path / "ixcor.toml"
    lib = ',\nlib = ["libs/x.lib"]' if written else ""
    config.write_text(f'[[corner]]\nname = "TT_1p5V_n40C"\nvdd = 1.5\ntemp = -40{lib.replace(",", "")}\n\n'
                      '[library]\ncells = []\n')
    code = cli.main(["check", "--build", str(tmp_path / "build"), "--corners", str(corners), "--libs", str(libs),
                     "--pending", str(pending), "--config", str(config)])
    out = capsys.readouterr().out
    assert ("TT_1p5V_n40C: written, outside CI" in out) == written
    assert code == 0, out

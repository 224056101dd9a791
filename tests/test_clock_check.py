import pytest

from ixcor import characterise as chz
from ixcor import cycle, write
from ixcor.corners import Corner
from ixcor.header import read_header
from ixcor.run import Run

CORNER = Corner("TT", 1.8, 100)
COMMITTED = {"high": 3.4, "low": 3.4, "time4": 0.43, "time4_port": 1, "run": "r"}


@pytest.fixture(scope="module")
def header():
    return read_header(chz.shipped_liberty())


def fake_runs(monkeypatch, tmp_path, time4=0.43, time3=(2.48, 2.77), access=(2.0, 1.9), writes=(2.5, 2.0),
              functional=True):
    """Stand-in decks: the read passes at a high phase of at least `time4`, Time3 and access per port
    (access of port 0 after the committed high phase, then after a long one)."""
    outcome = Run(tmp_path, tmp_path / "deck.raw", 10.0, 100.0, 10.0)
    monkeypatch.setattr(cycle, "deck_lines", lambda ports=(0, 1): {("read", 0): [], ("read", 1): [],
                                                                   ("write", 0): []})

    def verdict(bit, corner, slew, load, timing, folder, lines=None, options=None):
        if folder.name.startswith("functional"):
            return functional, None if functional else "dout after the read of 1 is 0.000 V", 10.0
        return timing.high >= time4, None if timing.high >= time4 else "dout after the read of 1 is 0 V", 10.0

    def read(bit, corner, slew, load, timing, header, folder, lines=None):
        port = bit.port
        if folder.name == "long_high_p0":
            return {"time3": time3[0], "access": access[1]}, None, outcome
        return {"time3": time3[port], "access": access[0] if port == 0 else 2.2}, None, outcome

    def writing(bit, corner, slew, timing, folder, lines=None):
        return {"time1": writes[0], "time2": writes[1]}, None, outcome
    monkeypatch.setattr(cycle, "read_verdict", verdict)
    monkeypatch.setattr(chz, "run_read", read)
    monkeypatch.setattr(write, "run_write", writing)


def checked(tmp_path, header):
    return cycle.check_clock(CORNER, COMMITTED, tmp_path / "check", header, workers=1)


def test_committed_clock_that_holds(monkeypatch, tmp_path, header):
    fake_runs(monkeypatch, tmp_path)
    result = checked(tmp_path, header)
    assert result.problems == []
    assert result.rule.limiting == "Time3 port 1"
    assert result.runs == 9
    assert "no problem" in cycle.check_report(result, "ci")


def test_time4_moved_up_fails_above(monkeypatch, tmp_path, header):
    fake_runs(monkeypatch, tmp_path, time4=0.44)
    assert any("plus 1%" in problem for problem in checked(tmp_path, header).problems)


def test_time4_moved_down_passes_below(monkeypatch, tmp_path, header):
    fake_runs(monkeypatch, tmp_path, time4=0.42)
    assert any("less 1%" in problem for problem in checked(tmp_path, header).problems)


@pytest.mark.parametrize("time3, ok", [((2.48, 2.833), True), ((2.48, 2.834), False), ((2.834, 2.48), False)])
def test_fresh_time3_just_past_the_committed_phase_fails(monkeypatch, tmp_path, header, time3, ok):
    fake_runs(monkeypatch, tmp_path, time3=time3)
    problems = checked(tmp_path, header).problems
    assert (not any("exceeds the committed phase" in problem for problem in problems)) == ok


@pytest.mark.parametrize("writes", [(2.834, 2.0), (2.0, 2.834)])
def test_fresh_write_time_past_the_committed_phase_fails(monkeypatch, tmp_path, header, writes):
    fake_runs(monkeypatch, tmp_path, writes=writes)
    assert any("exceeds the committed phase" in problem for problem in checked(tmp_path, header).problems)


@pytest.mark.parametrize("access, ok", [((2.0, 2.0), True), ((2.0, 2.001), False), ((2.001, 2.0), True)])
def test_read_after_a_long_high_phase_must_not_be_slower(monkeypatch, tmp_path, header, access, ok):
    fake_runs(monkeypatch, tmp_path, access=access)
    problems = checked(tmp_path, header).problems
    assert (not any("long high phase is slower" in problem for problem in problems)) == ok


def test_functional_run_that_fails_is_a_problem(monkeypatch, tmp_path, header):
    fake_runs(monkeypatch, tmp_path, functional=False)
    result = checked(tmp_path, header)
    assert sum("functional run" in problem for problem in result.problems) == 2


def test_deck_failure_stops_the_check(monkeypatch, tmp_path, header):
    fake_runs(monkeypatch, tmp_path)

    def broken(*args, **options):
        raise chz.DeckFailure(tmp_path / "x", "ngspice exited with 1")
    monkeypatch.setattr(write, "run_write", broken)
    with pytest.raises(chz.DeckFailure):
        checked(tmp_path, header)


def sample_results(reads):
    return chz.CornerResult("TT_1p8V_100C", 1.8, 100.0, "r", [0.04], [0.02756], ["p0_r127_c63", "p1_r0_c0"],
                            reads=reads)


def test_time3_from_the_corner_results_is_taken_without_rerunning(monkeypatch, tmp_path, header):
    fake_runs(monkeypatch, tmp_path)
    slew, load = header.templates["CELL_TABLE"].index_1[-1], header.templates["CELL_TABLE"].index_2[-1]
    reads = [dict(bit="p0_r127_c63", slew=slew, load=load, time3=2.5, access=2.0),
             dict(bit="p1_r0_c0", slew=slew, load=load, time3=2.9, access=2.3)]
    result = cycle.check_clock(CORNER, COMMITTED, tmp_path / "check", header, workers=1,
                               results=sample_results(reads))
    assert result.runs == 7
    assert result.times["Time3 port 1"] == 2.9
    assert any("exceeds the committed phase" in problem for problem in result.problems)


def test_results_without_the_far_read_fail(monkeypatch, tmp_path, header):
    fake_runs(monkeypatch, tmp_path)
    slew, load = header.templates["CELL_TABLE"].index_1[-1], header.templates["CELL_TABLE"].index_2[-1]
    reads = [dict(bit="p0_r127_c63", slew=slew, load=load, time3=2.5, access=2.0)]
    with pytest.raises(cycle.CycleError, match="p1_r0_c0"):
        cycle.check_clock(CORNER, COMMITTED, tmp_path / "check", header, workers=1, results=sample_results(reads))


@pytest.mark.parametrize("access, slower", [((2.0, 2.001), 1.0), ((2.001, 2.0), None), ((2.0, 2.0), None)])
def test_the_slower_long_high_phase_is_measured_in_ps(monkeypatch, tmp_path, header, access, slower):
    fake_runs(monkeypatch, tmp_path, access=access)
    result = checked(tmp_path, header)
    assert result.slower_start == (None if slower is None else pytest.approx(slower))
    assert (result.start_problem in result.problems) == (slower is not None)


@pytest.mark.parametrize("listed, status", [(True, 0), (False, 1)])
def test_the_command_passes_a_slower_long_high_phase_only_when_listed(monkeypatch, tmp_path, listed, status):
    from ixcor import cli

    def check(corner, committed, folder, header, workers=None, results=None):
        slower = "the read after a long high phase is slower (3.682 ns) than the table's start (3.681 ns)"
        return cycle.ClockCheck(corner.name, committed, problems=[slower], slower_start=0.52, start_problem=slower)

    monkeypatch.setattr(cycle, "check_clock", check)
    monkeypatch.setattr(cycle, "check_report", lambda result, run: "report\n")
    pending = tmp_path / "pending"
    pending.write_text("start:TT_1p8V_100C  the long high phase reads 0.52 ps slower\n" if listed else "")
    argv = ["clock", "TT_1p8V_100C", "--build", str(tmp_path / "build"), "--reports", str(tmp_path / "reports"),
            "--pending", str(pending)]
    assert cli.main(argv) == status


def test_a_listed_slower_start_leaves_every_other_problem_failing(monkeypatch, tmp_path):
    from ixcor import cli

    def check(corner, committed, folder, header, workers=None, results=None):
        slower = "the read after a long high phase is slower (3.682 ns) than the table's start (3.681 ns)"
        return cycle.ClockCheck(corner.name, committed, problems=[slower, "the functional run at 4.9 ns fails: x"],
                                slower_start=0.52, start_problem=slower)

    monkeypatch.setattr(cycle, "check_clock", check)
    monkeypatch.setattr(cycle, "check_report", lambda result, run: "report\n")
    pending = tmp_path / "pending"
    pending.write_text("start:TT_1p8V_100C  the long high phase reads 0.52 ps slower\n")
    argv = ["clock", "TT_1p8V_100C", "--build", str(tmp_path / "build"), "--reports", str(tmp_path / "reports"),
            "--pending", str(pending)]
    assert cli.main(argv) == 1

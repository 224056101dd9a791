import json
import re

import pytest

import synthetic
from ixcor import decks, characterise as chz
from ixcor import cli, cycle, span
from ixcor.decks import Bit
from ixcor.run import Run, SimulationError

FAR = {0: Bit(127, 63, 0), 1: Bit(0, 0, 1)}
QUARTER = cycle.SCAN_STEP / 4


class Verdicts:
    """A stand-in for read_verdict: a point passes from its first passing phase, or as its rule says."""

    def __init__(self, rules=None, moves=(), first_pass=2.0):
        self.rules = dict(rules or {})
        self.moves = set(moves)
        self.first_pass = first_pass
        self.calls = []

    def __call__(self, bit, corner, slew, load, timing, folder, lines=None):
        key = (bit.port, corner.vdd, corner.temp)
        phase = timing.high
        self.calls.append((key, phase, timing.max_step))
        rule = self.rules.get(key, self.first_pass)
        passed = rule(phase) if callable(rule) else phase >= rule
        if timing.max_step != cycle.SCAN_STEP and (key, phase) in self.moves:
            passed = not passed
        return passed, None if passed else "dout after the read of 1 is 0.000 V", 2.0

    def quarter(self):
        return sorted((key, phase) for key, phase, step in self.calls if step == QUARTER)


class Clocks:
    """A stand-in for clock_point: Time4 of each (supply, temperature), with Time1 to Time3 below it."""

    def __init__(self, time4=None, default=2.0):
        self.time4 = dict(time4 or {})
        self.default = default
        self.calls = []

    def __call__(self, corner, scan, setup, folder, workers=None, stop=None):
        self.calls.append((corner.vdd, corner.temp))
        scan.time4 = self.time4.get((corner.vdd, corner.temp), self.default)
        scan.trials = [(scan.bracket[1] / 2, False)]
        rule = cycle.Rule({"Time1": 0.5, "Time2": 0.4, "Time3": 1.0, "Time4 port 0": scan.time4})
        clock = cycle.Clock(corner.name, {0: scan}, rounds=[{"phase": rule.phase}], rule=rule, phase=rule.phase)
        clock.runs, clock.core_seconds = 3, 10.0
        return clock


@pytest.fixture
def parts(monkeypatch):
    found = span.Setup(dict(FAR), {("read", 0): decks.Reduced([], []), ("read", 1): decks.Reduced([], [])}, None,
                       0.04, 0.02756)
    monkeypatch.setattr(span, "setup", lambda: found)
    monkeypatch.setattr(span, "write_lines", lambda bit: decks.Reduced([], []))
    return found


def run(tmp_path, monkeypatch, verdicts, clocks, supplies, temps, phases=(1, 2, 4)):
    monkeypatch.setattr(cycle, "read_verdict", verdicts)
    monkeypatch.setattr(span, "clock_point", clocks)
    argv = ["span", "--supplies", *map(str, supplies), "--temps", *map(str, temps), "--phases", *map(str, phases),
            "--workers", "2", "--build", str(tmp_path / "build"), "--reports", str(tmp_path / "reports"),
            "--run-id", "span-test"]
    status = cli.main(argv)
    path = tmp_path / "reports" / "span_TT.txt"
    return status, path.read_text() if path.exists() else None


def table_row(text, supply):
    lines = text.splitlines()
    start = lines.index("supply V | worst cycle time | constant clock | interior check | limiting time")
    for line in lines[start + 1:]:
        if line.startswith(f"{supply:g} | "):
            return line.split(" | ")[1:]
    raise AssertionError(f"no cycle-time row for {supply} V")


def never(phase):
    return False


def not_monotonic(phase):
    return phase in (2.0, 8.0)


# map

def test_map_of_a_small_grid(tmp_path, monkeypatch, parts):
    verdicts = Verdicts({(0, 1.8, -40.0): 2.0, (0, 1.7, -40.0): never, (0, 1.8, 25.0): 1.0, (0, 1.7, 25.0): 4.0})
    clocks = Clocks()
    status, text = run(tmp_path, monkeypatch, verdicts, clocks, [1.7, 1.8], [-40, 25])
    assert status == 0
    lines = text.splitlines()
    assert lines[0] == "Read clock of the port 0 far cell over supply and temperature, run span-test"
    cold = lines.index("-40 C")
    assert lines[cold + 1:cold + 7] == [
        "supply V | 1 | 2 | 4 | void | bracket ns",
        "1.8 | F | P | P | no | 1 / 2",
        "1.7 | F | F | F | void, fails at 4 ns | -",
        "lowest supply at which every longer phase passes: 1.8 V",
        "port 1 far cell (p1_r0_c0) at 1.8 V:",
        "1.8 | F | P | P | no | 1 / 2"]
    warm = lines.index("25 C")
    assert lines[warm + 1:warm + 7] == [
        "supply V | 1 | 2 | 4 | void | bracket ns",
        "1.8 | P | P | P | no | none / 1",
        "1.7 | F | F | P | no | 2 / 4",
        "lowest supply at which every longer phase passes: 1.7 V",
        "port 1 far cell (p1_r0_c0) at 1.7 V:",
        "1.7 | F | P | P | no | 1 / 2"]
    assert "p0_r127_c63" in text and "slew of 0.04 ns" in text and "load of 0.02756 pF" in text
    assert "low phase of 64 ns at a step limit of 0.05 ns" in text and "step limit of 0.0125 ns" in text

    # the quarter step runs exactly the phases next to a change of verdict, port 1's included
    assert verdicts.quarter() == [((0, 1.7, 25.0), 2.0), ((0, 1.7, 25.0), 4.0), ((0, 1.8, -40.0), 1.0),
                                  ((0, 1.8, -40.0), 2.0), ((1, 1.7, 25.0), 1.0), ((1, 1.7, 25.0), 2.0),
                                  ((1, 1.8, -40.0), 1.0), ((1, 1.8, -40.0), 2.0)]
    assert "8 runs next to a change of verdict give the same verdicts" in text
    assert sorted(clocks.calls) == [(1.8, -40.0), (1.8, 25.0)]


def test_report_ends_with_the_runs_and_their_cost(tmp_path, monkeypatch, parts):
    verdicts = Verdicts({(0, 1.7, 25.0): 4.0})
    status, text = run(tmp_path, monkeypatch, verdicts, Clocks(), [1.7, 1.8], [-40, 25])
    assert status == 0
    assert text.splitlines()[-7:-1] == ["stage | runs | core-seconds", "map | 12 | 24", "quarter step | 12 | 24",
                                        "port 1 rows | 6 | 12", "cycle-time measurements | 12 | 40",
                                        "total | 42 | 100"]
    saved = json.loads((tmp_path / "build" / "span" / "span_TT.json").read_text())
    assert saved["run"] == "span-test"
    assert saved["counts"]["map"] == {"runs": 12, "core_seconds": 24.0}
    row = next(r for r in saved["rows"] if (r["port"], r["vdd"], r["temp"]) == (0, 1.7, 25.0))
    assert row["verdicts"] == {"1": False, "2": False, "4": True} and row["bracket"] == [2.0, 4.0]
    assert row["quarter_step"] == {"2": False, "4": True}
    assert len(saved["clocks"]) == 4 and len(saved["columns"]) == 2


def test_lowest_supply_stops_at_a_void_in_the_middle(tmp_path, monkeypatch, parts):
    verdicts = Verdicts({(0, 1.7, 25.0): not_monotonic})
    clocks = Clocks()
    status, text = run(tmp_path, monkeypatch, verdicts, clocks, [1.6, 1.7, 1.8], [25], phases=(1, 2, 4, 8))
    assert status == 0
    assert "1.7 | F | P | F | P | void, not monotonic | -" in text
    assert "1.6 | F | P | P | P | no | 1 / 2" in text
    assert "lowest supply at which every longer phase passes: 1.8 V" in text
    assert {key for key, _, _ in verdicts.calls if key[0] == 1} == {(1, 1.8, 25.0)}
    assert sorted(clocks.calls) == [(1.6, 25.0), (1.8, 25.0)]
    assert table_row(text, 1.7) == ["none, void at 25 C"] * 4


def test_void_top_supply_leaves_no_lowest_supply_and_no_port_1_row(tmp_path, monkeypatch, parts):
    verdicts = Verdicts({(0, 1.8, 25.0): never})
    status, text = run(tmp_path, monkeypatch, verdicts, Clocks(), [1.7, 1.8], [25])
    assert status == 0
    assert "lowest supply at which every longer phase passes: none on the grid" in text
    assert "port 1 far cell" not in text.split("25 C\n", 1)[1].split("\n\n", 1)[0]
    assert not [key for key, _, _ in verdicts.calls if key[0] == 1]


# columns of a supply with a void temperature

@pytest.mark.parametrize("temps", [[-40, 25, 125], [125, 25, -40]])
@pytest.mark.parametrize("void", [-40.0, 125.0, 25.0])
def test_void_temperature_gives_no_figure(tmp_path, monkeypatch, parts, void, temps):
    verdicts = Verdicts({(0, 1.7, void): never})
    clocks = Clocks({(1.7, t): 2.0 + t / 100 for t in (-40.0, 25.0, 125.0)})
    status, text = run(tmp_path, monkeypatch, verdicts, clocks, [1.7, 1.8], temps)
    assert status == 0
    assert table_row(text, 1.7) == [f"none, void at {void:g} C"] * 4
    assert not [call for call in clocks.calls if call[0] == 1.7]
    assert "MHz" in " | ".join(table_row(text, 1.8))


@pytest.mark.parametrize("temps", [[-40, 25, 125], [125, 25, -40]])
def test_every_void_temperature_is_named(tmp_path, monkeypatch, parts, temps):
    verdicts = Verdicts({(0, 1.8, -40.0): never, (0, 1.8, 125.0): not_monotonic})
    status, text = run(tmp_path, monkeypatch, verdicts, Clocks(), [1.8], temps, phases=(1, 2, 4, 8))
    assert status == 0
    assert table_row(text, 1.8) == ["none, void at -40 C and 125 C"] * 4
    saved = json.loads((tmp_path / "build" / "span" / "span_TT.json").read_text())
    assert saved["columns"][0]["figures"] is None and saved["clocks"] == []


def test_map_without_a_change_of_verdict_runs_no_quarter_step(tmp_path, monkeypatch, parts):
    verdicts = Verdicts(first_pass=1.0)
    status, text = run(tmp_path, monkeypatch, verdicts, Clocks(), [1.8], [25])
    assert status == 0 and verdicts.quarter() == []
    assert "No phase is next to a change of verdict, so nothing is run at a step limit of 0.0125 ns." in text


# worst cycle time and constant clock

@pytest.mark.parametrize("temps", [[-40, 25, 125], [125, 25, -40]])
@pytest.mark.parametrize("slow", [-40.0, 125.0])
def test_unequal_f_max_in_both_orders(tmp_path, monkeypatch, parts, slow, temps):
    fast = 165.0 - slow - 40.0
    time4 = {(1.8, slow): 3.0, (1.8, fast): 2.0, (1.8, 25.0): 2.5}
    status, text = run(tmp_path, monkeypatch, Verdicts(), Clocks(time4), [1.8], temps)
    assert status == 0
    worst, constant, interior, limiting = table_row(text, 1.8)
    assert worst == f"7.2 ns at {slow:g} C"
    assert constant == f"{1e3 / 7.2:.4g} MHz, set at {slow:g} C"
    assert interior == "none lower than both extremes"
    assert limiting == f"Time4 port 0 at {slow:g} C, thesis figure {1e3 / 2.4:.4g} MHz limited by Time3"


@pytest.mark.parametrize("temps", [[-40, 25, 125], [125, 25, -40]])
def test_worst_cycle_time_inside_the_range_fires_the_interior_check(tmp_path, monkeypatch, parts, temps):
    time4 = {(1.8, -40.0): 2.0, (1.8, 25.0): 3.0, (1.8, 125.0): 2.5}
    status, text = run(tmp_path, monkeypatch, Verdicts(), Clocks(time4), [1.8], temps)
    worst, constant, interior, _ = table_row(text, 1.8)
    assert worst == "7.2 ns at 25 C"
    assert constant == f"{1e3 / 6.0:.4g} MHz, set at 125 C"
    assert interior == f"lower f_max at 25 C ({1e3 / 7.2:.4g} MHz)"


@pytest.mark.parametrize("inside, fires", [(2.5, False), (3.0, False), (3.0001, True)])
def test_interior_check_just_past_the_slower_extreme(tmp_path, monkeypatch, parts, inside, fires):
    time4 = {(1.8, -40.0): 3.0, (1.8, 25.0): inside, (1.8, 125.0): 2.0}
    status, text = run(tmp_path, monkeypatch, Verdicts(), Clocks(time4), [1.8], [-40, 25, 125])
    interior = table_row(text, 1.8)[2]
    assert interior.startswith("lower f_max at 25 C") if fires else interior == "none lower than both extremes"


def test_two_temperatures_have_no_interior(tmp_path, monkeypatch, parts):
    status, text = run(tmp_path, monkeypatch, Verdicts(), Clocks(), [1.8], [25, 125])
    assert table_row(text, 1.8)[2] == "no temperature inside the range"


def test_equal_extremes_are_both_named(tmp_path, monkeypatch, parts):
    status, text = run(tmp_path, monkeypatch, Verdicts(), Clocks(default=2.0), [1.8], [125, -40])
    worst, constant, _, _ = table_row(text, 1.8)
    assert worst == "4.8 ns at -40 C and 125 C"
    assert constant.endswith("set at -40 C and 125 C")


# quarter step and failures

@pytest.mark.parametrize("moved", [((0, 1.8, 25.0), 2.0), ((1, 1.8, 25.0), 1.0)])
def test_verdict_that_moves_at_the_quarter_step_fails_the_command(tmp_path, monkeypatch, parts, capsys, moved):
    clocks = Clocks()
    status, text = run(tmp_path, monkeypatch, Verdicts(moves=[moved]), clocks, [1.8], [25])
    assert status == 1
    (port, supply, temperature), phase = moved
    verdicts = "pass at 0.05 ns, fail at 0.0125 ns" if phase == 2.0 else "fail at 0.05 ns, pass at 0.0125 ns"
    assert f"  {supply:g} V {temperature:g} C port {port}, {phase:g} ns: {verdicts}" in text
    assert "the cycle times are not measured" in text
    assert "worst cycle time" not in text and clocks.calls == []
    assert "span: a four times smaller step limit moves 1 verdict of the map" in capsys.readouterr().err


@pytest.mark.parametrize("first_pass", [1.0, 2.0, 8.0])
def test_the_map_and_a_corners_scan_run_the_same_phases_again(tmp_path, monkeypatch, parts, first_pass):
    verdicts = Verdicts(first_pass=first_pass)
    status, _ = run(tmp_path, monkeypatch, verdicts, Clocks(), [1.8], [25], phases=cycle.PHASES)
    assert status == 0
    mapped = [phase for key, phase in verdicts.quarter() if key[0] == 0]
    alone = Verdicts(first_pass=first_pass)
    monkeypatch.setattr(cycle, "read_verdict", alone)
    scan = cycle.scan(FAR[0], span.Corner("TT", 1.8, 25.0), 0.04, 0.02756, tmp_path / "scan", workers=1)
    assert mapped == [phase for _, phase in alone.quarter()] == sorted(scan.fine)
    assert scan.bracket == span.load(tmp_path / "build" / "span" / span.OUTCOMES).row(1.8, 25.0).bracket


def failing_deck(at):
    def verdict(bit, corner, slew, load, timing, folder, lines=None):
        if (bit.port, corner.vdd, corner.temp, timing.high) == at:
            raise chz.DeckFailure(folder, SimulationError(f"{folder}/deck.sp: ngspice exited with 1"))
        return True, None, 1.0
    return verdict


def test_deck_failure_in_the_map_stops_the_command(tmp_path, monkeypatch, parts, capsys):
    status, text = run(tmp_path, monkeypatch, failing_deck((0, 1.8, 25.0, 2.0)), Clocks(), [1.7, 1.8], [25])
    assert status == 1 and text is None
    err = capsys.readouterr().err.rstrip("\n").splitlines()[-1]
    assert err == (f"span: stopped, deck {tmp_path}/build/span/TT_1p8V_25C/p0_r127_c63_h2 failed: "
                   "ngspice exited with 1")


def test_deck_failure_in_a_clock_stops_the_command(tmp_path, monkeypatch, parts, capsys):
    clocks = Clocks()

    def clock_point(corner, scan, setup, folder, workers=None, stop=None):
        if corner.vdd == 1.7:
            raise chz.DeckFailure(folder / "p0_r127_c63_bisect_h1.5", SimulationError("ngspice exited with 1"))
        return clocks(corner, scan, setup, folder, workers, stop)
    status, text = run(tmp_path, monkeypatch, Verdicts(), clock_point, [1.7, 1.8], [25])
    assert status == 1 and text is None
    assert capsys.readouterr().err.rstrip("\n").splitlines()[-1] == (
        f"span: stopped, deck {tmp_path}/build/span/TT_1p7V_25C/p0_r127_c63_bisect_h1.5 failed: "
        "ngspice exited with 1")


@pytest.mark.parametrize("option, values", [("--supplies", ["1.8", "1.8"]), ("--phases", ["1", "0"]),
                                            ("--phases", ["2", "-4"]), ("--temps", ["25", "nan"])])
def test_garbled_grid_fails(tmp_path, monkeypatch, parts, capsys, option, values):
    monkeypatch.setattr(cycle, "read_verdict", Verdicts())
    argv = ["span", "--supplies", "1.8", "--temps", "25", "--build", str(tmp_path), "--reports", str(tmp_path),
            option, *values]
    assert cli.main(argv) == 2
    assert capsys.readouterr().err.startswith("ixcor: span: ")
    assert not (tmp_path / "span_TT.txt").exists()


def test_wrong_data_is_a_fail_of_the_map(tmp_path, monkeypatch, parts):
    # read_verdict itself on a raw file whose dout never rises
    def stuck(text, folder, name="deck"):
        timing = cycle.scan_timing(float(re.search(r"_h([\d.]+)$", folder.name).group(1)))
        folder.mkdir(parents=True, exist_ok=True)
        stop = timing.edges(0.04)[-1]
        raw = synthetic.write_read_raw(folder / f"{name}.raw", FAR[0], timing, 0.04, 1.2, synthetic.level(0.0, stop))
        return Run(folder, raw, 1.0, 10.0, 1.0)
    monkeypatch.setattr(chz, "run_deck", stuck)
    monkeypatch.setattr(span, "clock_point", Clocks())
    argv = ["span", "--supplies", "1.2", "--temps", "-40", "--phases", "1", "2", "--workers", "1",
            "--build", str(tmp_path / "build"), "--reports", str(tmp_path / "reports")]
    assert cli.main(argv) == 0
    text = (tmp_path / "reports" / "span_TT.txt").read_text()
    assert "1.2 | F | F | void, fails at 2 ns | -" in text
    assert table_row(text, 1.2) == ["none, void at -40 C"] * 4
    saved = json.loads((tmp_path / "build" / "span" / "span_TT.json").read_text())
    assert "dout after the read of 1 is 0.000 V" in saved["rows"][0]["failures"]["2"]


# clock of one point

def test_clock_point_bisects_inside_the_bracket_then_settles(tmp_path, monkeypatch, parts):
    judged, measured = [], []

    def verdict(bit, corner, slew, load, timing, folder, lines=None):
        judged.append(timing.high)
        assert timing.max_step == cycle.SCAN_STEP and bit == FAR[0]
        return timing.high >= 2.6, None, 1.0

    def times(corner, high, low, folder, header, slew, load, lines, workers=None, ports=(0, 1)):
        measured.append((high, low, ports))
        return {"Time1": 0.5, "Time2": 0.4, "Time3": 1.0}, [], 2, 4.0
    monkeypatch.setattr(cycle, "read_verdict", verdict)
    monkeypatch.setattr(cycle, "cycle_times", times)
    scan = cycle.Scan("p0_r127_c63", "TT_1p5V_25C", {1.0: False, 2.0: False, 4.0: True}, {}, bracket=(2.0, 4.0))
    corner = span.Corner("TT", 1.5, 25.0)
    clock = span.clock_point(corner, scan, parts, tmp_path)
    assert all(2.0 < phase < 4.0 for phase in judged)
    assert 2.6 <= scan.time4 <= 2.6 / 0.99
    assert measured[0] == (10.0, 10.0, (0,))
    start = cycle.round_up(1.2 * scan.time4)
    assert measured[1] == (start, start, (0,))
    assert clock.rule.times["Time4 port 0"] == scan.time4 and clock.rule.limiting == "Time4 port 0"
    assert clock.phase == start
    assert clock.runs == len(judged) + 2 * len(measured)


def test_clock_point_bisects_from_zero_and_settles_from_the_long_low_phase(tmp_path, monkeypatch, parts):
    judged, measured = [], []

    def verdict(bit, corner, slew, load, timing, folder, lines=None):
        judged.append(timing.high)
        return timing.high >= 0.3, None, 1.0

    def times(corner, high, low, folder, header, slew, load, lines, workers=None, ports=(0, 1)):
        measured.append(high)
        if high < 1.5:
            return {}, ["p0_r127_c63: dout after the read of 1 is 0.000 V"], 2, 4.0
        return {"Time1": 0.5, "Time2": 0.4, "Time3": 0.9}, [], 2, 4.0
    monkeypatch.setattr(cycle, "read_verdict", verdict)
    monkeypatch.setattr(cycle, "cycle_times", times)
    scan = cycle.Scan("p0_r127_c63", "TT_1p8V_25C", {1.0: True, 2.0: True}, {}, bracket=(None, 1.0))
    clock = span.clock_point(span.Corner("TT", 1.8, 25.0), scan, parts, tmp_path)
    assert judged[0] == 0.5 and all(0.0 < phase < 1.0 for phase in judged)
    # 10 ns gives 1.1 ns, whose reads do not finish; doubled, 2.2 ns allows itself and is kept
    assert measured == [cycle.first_phase(scan.time4), 1.1, 2.2] and measured[0] == 10.0
    assert clock.rounds[1]["failures"] and clock.rule.limiting == "Time3" and clock.phase == 2.2


def test_saved_map_is_reported_without_its_cycle_times(tmp_path, monkeypatch, parts):
    verdicts = Verdicts({(0, 1.2, -40.0): never})
    status, text = run(tmp_path, monkeypatch, verdicts, Clocks(), [1.2, 1.8], [-40, 125])
    assert status == 0
    saved = tmp_path / "build" / "span" / span.OUTCOMES
    argv = ["span", "--from-outcomes", str(saved), "--reports", str(tmp_path / "again"), "--run-id", "span-test"]
    assert cli.main(argv) == 0
    again = (tmp_path / "again" / "span_TT.txt").read_text()
    assert table_row(again, 1.2) == table_row(text, 1.2)
    assert "not measured at -40 C and 125 C" in table_row(again, 1.8)
    map_part = text.split("Cycle time")[0]
    assert again.split("Cycle time")[0] == map_part


def test_garbled_saved_map_fails(tmp_path, capsys):
    saved = tmp_path / "span_TT.json"
    saved.write_text('{"supplies": [1.8], "temperatures": [25]')
    argv = ["span", "--from-outcomes", str(saved), "--reports", str(tmp_path / "again")]
    assert cli.main(argv) == 2
    assert "cannot read the span's outcomes" in capsys.readouterr().err

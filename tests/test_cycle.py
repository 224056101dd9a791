import itertools

import pytest

from ixcor import cycle
from ixcor.corners import Corner
from ixcor.kit import Bit

BIT = Bit(127, 63)
CORNER = Corner("TT", 1.8, 25)


def verdicts(first_pass):
    return {phase: phase >= first_pass for phase in cycle.PHASES}


# rule

@pytest.mark.parametrize("order", list(itertools.permutations([1.1, 2.3, 0.7, 1.9])))
def test_rule_takes_the_longest_time_in_every_order(order):
    times = dict(zip(cycle.TIMES, order))
    rule = cycle.Rule(times)
    longest = max(times, key=times.get)
    assert rule.limiting == longest
    assert rule.minimum_period == pytest.approx(2 * 1.2 * 2.3)
    assert rule.min_pulse_width == pytest.approx(1.2 * 2.3)
    assert rule.f_max == pytest.approx(1 / (2.4 * 2.3))


@pytest.mark.parametrize("order", list(itertools.permutations([1.1, 2.3, 0.7])))
def test_thesis_figure_leaves_out_time4(order):
    times = dict(zip(cycle.TIMES[:3], order))
    times["Time4"] = 5.0
    rule = cycle.Rule(times)
    assert rule.limiting == "Time4"
    assert rule.thesis_limiting == max(cycle.TIMES[:3], key=times.get)
    assert rule.thesis_f_max == pytest.approx(1 / (2.4 * 2.3))
    assert rule.minimum_period == pytest.approx(12.0)


def test_margin_is_one_parameter():
    rule = cycle.Rule({"Time1": 1.0, "Time2": 2.0, "Time3": 3.0, "Time4": 4.0}, margin=0.5)
    assert rule.minimum_period == pytest.approx(12.0)
    assert cycle.FMAX_MARGIN == 0.2


@pytest.mark.parametrize("bad", [None, 0.0, -1.0, float("nan"), float("inf")])
def test_rule_refuses_a_time_that_was_not_measured(bad):
    with pytest.raises(cycle.CycleError, match="Time2"):
        cycle.Rule({"Time1": 1.0, "Time2": bad, "Time3": 3.0, "Time4": 4.0})


def test_rule_refuses_no_times_and_a_bad_margin():
    with pytest.raises(cycle.CycleError):
        cycle.Rule({})
    with pytest.raises(cycle.CycleError, match="FMAX_MARGIN"):
        cycle.Rule({"Time1": 1.0}, margin=-0.1)


def test_rule_report_names_both_figures():
    rule = cycle.Rule({"Time1": 0.5, "Time2": 0.4, "Time3": 2.0, "Time4": 0.9})
    text = "\n".join(rule.lines())
    assert "limiting: Time3" in text and "limited by Time3" in text
    assert "committed phase 2.4 ns" in text


# phase rounding

@pytest.mark.parametrize("value, phase", [(2.4, 2.4), (2.4000001, 2.5), (2.399, 2.4), (0.01, 0.1),
                                          (1.2 * 2.0, 2.4), (3 * 0.1, 0.3)])
def test_phase_rounds_up_to_a_tenth(value, phase):
    assert cycle.round_up(value) == pytest.approx(phase, abs=1e-12)


@pytest.mark.parametrize("bad", [0.0, -0.2, float("nan")])
def test_phase_rounding_refuses_nonsense(bad):
    with pytest.raises(cycle.CycleError):
        cycle.round_up(bad)


# scan

def test_scan_bracket():
    assert cycle.judge_scan(verdicts(8.0)) == (4.0, 8.0)
    assert cycle.judge_scan(verdicts(1.0)) == (None, 1.0)


def test_scan_passing_only_at_256_ns_gives_a_bracket():
    assert cycle.judge_scan(verdicts(256.0)) == (128.0, 256.0)


def test_scan_failing_at_256_ns_is_void_with_the_phases():
    with pytest.raises(cycle.VoidClock, match="longest high phase, 256 ns") as error:
        cycle.judge_scan(verdicts(512.0))
    assert "1 ns fail" in str(error.value) and "256 ns fail" in str(error.value)
    assert error.value.verdicts == verdicts(512.0)


def test_scan_that_is_not_monotonic_raises():
    pattern = verdicts(4.0)
    pattern[32.0] = False
    with pytest.raises(cycle.VoidClock, match="not monotonic.*4 ns.*32 ns"):
        cycle.judge_scan(pattern)


def test_empty_scan_raises():
    with pytest.raises(cycle.CycleError):
        cycle.judge_scan({})


@pytest.mark.parametrize("times", [(1.4, 0.9), (0.9, 1.4)])
@pytest.mark.parametrize("ports", [(0, 1), (1, 0)])
def test_clock_takes_the_longer_time4_of_either_port(times, ports):
    scans = {port: cycle.Scan(f"p{port}", "TT_1p8V_25C", verdicts(1.0), {}, time4=value)
             for port, value in zip(ports, times)}
    assert cycle.Clock("TT_1p8V_25C", scans).time4 == (1.4, ports[times.index(1.4)])


def test_boundary_phases():
    result = cycle.Scan("p0", "TT_1p8V_25C", verdicts(16.0), {})
    assert result.boundary() == [8.0, 16.0]
    result = cycle.Scan("p0", "TT_1p8V_25C", verdicts(1.0), {})
    assert result.boundary() == []


# pieces of the scan that the span shares

def outcome(passed, cost=2.0):
    return passed, None if passed else "dout after the read of 1 is 0.000 V", cost


def threshold_verdict(threshold, seen, cost=1.5):
    def verdict(bit, corner, slew, load, timing, folder, lines=None):
        seen.append((folder.name, timing.high, timing.low, timing.max_step))
        return outcome(timing.high >= threshold, cost)
    return verdict


def test_record_keeps_verdicts_failures_and_cost():
    result = cycle.Scan("p0", "TT_1p8V_25C", {}, {})
    result.record([1.0, 2.0], [outcome(False), outcome(True, 3.0)])
    assert result.verdicts == {1.0: False, 2.0: True}
    assert result.failures == {1.0: "dout after the read of 1 is 0.000 V"}
    assert (result.runs, result.core_seconds) == (2, 5.0)


@pytest.mark.parametrize("coarse, fine, moved", [(False, True, [4.0]), (True, False, [4.0]), (True, True, []),
                                                 (False, False, [])])
def test_record_fine_names_a_verdict_that_moves_either_way(coarse, fine, moved):
    result = cycle.Scan("p0", "TT_1p8V_25C", {4.0: coarse, 8.0: not coarse}, {})
    assert result.record_fine([4.0, 8.0], [outcome(fine), outcome(not coarse)]) == moved
    assert result.fine == {4.0: fine, 8.0: not coarse}
    assert (result.runs, result.core_seconds) == (2, 4.0)


def test_verdict_jobs_name_their_folders_by_phase_and_step(tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(cycle, "read_verdict", threshold_verdict(2.0, seen))
    jobs = cycle.verdict_jobs(BIT, CORNER, 0.04, 0.02756, [1.0, 2.5], tmp_path)
    jobs += cycle.verdict_jobs(BIT, CORNER, 0.04, 0.02756, [4.0], tmp_path, step=cycle.SCAN_STEP / 4, prefix="p0_")
    assert [job() for job in jobs] == [outcome(False, 1.5), outcome(True, 1.5), outcome(True, 1.5)]
    assert seen == [("h1", 1.0, cycle.SCAN_LOW, 0.05), ("h2.5", 2.5, cycle.SCAN_LOW, 0.05),
                    ("p0_h4_step0.0125", 4.0, cycle.SCAN_LOW, 0.0125)]


def test_quarter_step_runs_the_phases_next_to_a_change(tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(cycle, "read_verdict", threshold_verdict(16.0, seen))
    near, jobs = cycle.quarter_step_jobs(cycle.Scan("p0", "TT_1p8V_25C", verdicts(16.0), {}), BIT, CORNER, 0.04,
                                         0.02756, tmp_path)
    assert near == [8.0, 16.0]
    assert [job()[0] for job in jobs] == [False, True]
    assert [(name, step) for name, _, _, step in seen] == [("h8_step0.0125", 0.0125), ("h16_step0.0125", 0.0125)]


def test_scan_refuses_a_verdict_that_moves_at_the_quarter_step(tmp_path, monkeypatch):
    def verdict(bit, corner, slew, load, timing, folder, lines=None):
        passed = timing.high >= 16.0
        return outcome(not passed if timing.high == 16.0 and timing.max_step < cycle.SCAN_STEP else passed)
    monkeypatch.setattr(cycle, "read_verdict", verdict)
    with pytest.raises(cycle.CycleError, match=r"changes the verdict at 16 ns \(pass at 0.05 ns, fail at 0.0125 ns\)"):
        cycle.scan(BIT, CORNER, 0.04, 0.02756, tmp_path, workers=1)


def test_bisection_of_a_scan_counts_its_runs_and_checks_before_each(tmp_path, monkeypatch):
    seen, checks = [], []
    monkeypatch.setattr(cycle, "read_verdict", threshold_verdict(2.6, seen))
    result = cycle.Scan("p0", "TT_1p8V_25C", {}, {}, bracket=(2.0, 4.0), runs=11, core_seconds=20.0)
    runs, cost = cycle.bisect_time4(result, BIT, CORNER, 0.04, 0.02756, tmp_path, prefix="p0_",
                                    before=lambda: checks.append(len(seen)))
    assert runs == len(result.trials) == len(seen) > 0 and cost == pytest.approx(1.5 * runs)
    assert checks == list(range(runs))
    assert all(name.startswith("p0_bisect_h") and 2.0 < high < 4.0 for name, high, _, _ in seen)
    assert 2.6 <= result.time4 <= 2.6 / 0.99
    assert (result.runs, result.core_seconds) == (11, 20.0)


def test_a_check_that_raises_stops_the_bisection_before_its_run(tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(cycle, "read_verdict", threshold_verdict(2.6, seen))
    result = cycle.Scan("p0", "TT_1p8V_25C", {}, {}, bracket=(2.0, 4.0))

    def stop():
        raise KeyboardInterrupt
    with pytest.raises(KeyboardInterrupt):
        cycle.bisect_time4(result, BIT, CORNER, 0.04, 0.02756, tmp_path, before=stop)
    assert seen == [] and result.time4 is None


def test_time4_adds_its_bisection_to_the_scan(tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(cycle, "read_verdict", threshold_verdict(2.6, seen))
    result = cycle.time4(BIT, CORNER, 0.04, 0.02756, tmp_path, workers=1)
    assert result.bracket == (2.0, 4.0) and sorted(result.fine) == [2.0, 4.0]
    assert result.runs == len(seen) == len(cycle.PHASES) + 2 + len(result.trials)
    assert result.core_seconds == pytest.approx(1.5 * result.runs)
    assert 2.6 <= result.time4 <= 2.6 / 0.99


# bisection

def threshold_judge(threshold, calls):
    def judge(phase):
        calls.append(phase)
        return phase >= threshold
    return judge


def test_bisection_stops_at_one_percent():
    calls = []
    passing, trials = cycle.bisect(threshold_judge(5.3, calls), 4.0, 8.0)
    assert passing >= 5.3
    assert passing - max(p for p, ok in trials if not ok) <= 0.01 * passing
    assert len(trials) == len(calls) < cycle.BISECTION_LIMIT


def test_bisection_bracket_just_inside_one_percent_runs_nothing():
    passing, trials = cycle.bisect(threshold_judge(0.0, []), 0.991, 1.0)
    assert (passing, trials) == (1.0, [])


def test_bisection_bracket_just_past_one_percent_runs_once():
    passing, trials = cycle.bisect(threshold_judge(0.0, []), 0.989, 1.0)
    assert len(trials) == 1


def test_bisection_stops_after_twelve_trials():
    calls = []
    passing, trials = cycle.bisect(threshold_judge(5.3, calls), 4.0, 8.0, tolerance=1e-9)
    assert len(calls) == len(trials) == 12
    calls = []
    cycle.bisect(threshold_judge(5.3, calls), 4.0, 8.0, tolerance=1e-9, limit=11)
    assert len(calls) == 11


def test_bisection_from_zero_when_the_shortest_phase_passes():
    passing, trials = cycle.bisect(threshold_judge(0.37, []), 0.0, 1.0)
    assert 0.37 <= passing <= 0.37 / 0.99


@pytest.mark.parametrize("failing, passing", [(8.0, 4.0), (4.0, 4.0), (-1.0, 4.0)])
def test_bisection_needs_a_proper_bracket(failing, passing):
    with pytest.raises(cycle.CycleError):
        cycle.bisect(threshold_judge(1.0, []), failing, passing)


# settling the phase

def fake_measure(needs, slowest, calls):
    """Times at a phase: a read needs `needs` ns of low phase, and its time grows as the phase shortens."""
    def measure(phase):
        calls.append(phase)
        if phase < needs:
            return None
        return cycle.Rule({"Time3": slowest + 0.1 / phase, "Time4": 0.3})
    return measure


def test_settle_doubles_a_phase_that_is_too_short_then_takes_the_rule():
    calls = []
    phase, rule = cycle.settle(fake_measure(1.5, 2.0, calls), 0.4, "TT")
    assert calls[:3] == [0.4, 0.8, 1.6]
    assert rule.phase == phase == calls[-1]
    assert phase == cycle.round_up(1.2 * (2.0 + 0.1 / phase))


def test_settle_keeps_a_phase_its_own_times_allow():
    calls = []
    phase, rule = cycle.settle(fake_measure(0.1, 1.0, calls), 4.0, "TT")
    assert calls[0] == 4.0
    assert rule.phase <= phase
    assert phase in calls


def test_settle_gives_up_after_its_rounds():
    def never(phase):
        return None
    with pytest.raises(cycle.CycleError, match="did not settle in 3 rounds: 0.4 ns fails, 0.8 ns fails"):
        cycle.settle(never, 0.4, "TT", rounds=3)


def test_settle_returns_a_verified_phase_when_a_shorter_one_fails():
    # the rule at 2.4 ns asks for 1.9 ns, whose read does not finish; 2.4 ns is kept
    def measure(phase):
        if phase < 2.0:
            return None
        return cycle.Rule({"Time3": 1.55, "Time4": 0.3})
    phase, rule = cycle.settle(measure, 2.4, "TT")
    assert phase == 2.4 and rule.phase == 1.9


@pytest.mark.parametrize("time4, phase", [(0.43, 10.0), (8.3, 10.0), (8.4, 10.1), (20.0, 24.0)])
def test_rounds_start_at_the_long_low_phase_or_what_time4_asks(time4, phase):
    assert cycle.first_phase(time4) == pytest.approx(phase)


def test_failure_is_named_by_its_run_folder(tmp_path):
    failure = f"{tmp_path}/round0/write_p0/deck.raw: cell p0_r127_c63 after the write of 1 is 0.000 V"
    assert cycle._short(failure, tmp_path / "round0") == "write_p0: cell p0_r127_c63 after the write of 1 is 0.000 V"
    assert cycle._short("no path here", tmp_path) == "no path here"

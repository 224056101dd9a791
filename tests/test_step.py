from types import SimpleNamespace

import numpy as np
import pytest

from ixcor import step
from ixcor.raw import RawError
from ixcor.step import Policy, StepError, Window
from synthetic import write_raw

THRESHOLDS = {"input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
              "slew_lower_threshold_pct_rise": 10.0, "slew_upper_threshold_pct_rise": 90.0,
              "slew_lower_threshold_pct_fall": 10.0, "slew_upper_threshold_pct_fall": 90.0}
WINDOWS = [Window("rise", 10.0, 14.0), Window("reset", 15.0, 17.0)]


def spread(counts, windows=WINDOWS, stop=20.0):
    """Time points in ns with exactly `counts` points in each window and a few outside them."""
    points = [0.0, 5.0, stop]
    for window, count in zip(windows, counts):
        # inside the window, so that the round trip through seconds cannot move a point out of it
        points += list(np.linspace(window.start + 1e-3, window.end - 1e-3, count))
    return np.unique(points)


def raw_with(path, time_ns):
    return write_raw(path, {"time": np.asarray(time_ns) * 1e-9, "v(x)": np.zeros(len(time_ns))})


# the finer run's policy

def test_a_finer_run_takes_a_quarter_of_the_limit_and_lowers_each_tolerance():
    policy = Policy("method=trap reltol=5e-5 chgtol=1e-16", 0.1)
    assert policy.finer(0) == Policy("method=trap reltol=5e-05 chgtol=1e-16", 0.025)
    assert policy.finer(2) == Policy("method=trap reltol=3.125e-06 chgtol=6.25e-18", 0.025)


def test_a_finer_run_lowers_ngspice_defaults_where_the_policy_sets_none():
    assert Policy("method=gear", 0.01).finer(1) == Policy("method=gear reltol=0.00025 chgtol=2.5e-15", 0.0025)


@pytest.mark.parametrize("lowerings", [-1, 1.5, True, "2"])
def test_a_finer_run_takes_a_whole_count_of_lowerings(lowerings):
    with pytest.raises(StepError, match="whole number"):
        Policy("method=trap", 0.1).finer(lowerings)


def test_a_garbled_tolerance_fails():
    with pytest.raises(StepError, match="reltol=fine"):
        Policy("method=trap reltol=fine", 0.1).finer(1)


# counts of time points

def test_both_ends_of_a_window_count():
    assert step.counts([9.0, 10.0, 12.0, 14.0, 14.5, 15.0, 17.0, 18.0], WINDOWS) == [3, 2]


@pytest.mark.parametrize("index", [0, -1])
def test_the_count_just_past_a_quarter_in_the_first_and_the_last_window(index):
    policy = [30, 20]
    enough = [4 * count for count in policy]
    assert step.short(WINDOWS, policy, enough) == []
    fewer = list(enough)
    fewer[index] -= 1
    missing = step.short(WINDOWS, policy, fewer)
    assert [(window.name, first, second) for window, first, second in missing] == \
        [(WINDOWS[index].name, policy[index], fewer[index])]


@pytest.mark.parametrize("index", [0, -1])
def test_the_count_is_read_from_both_raw_files(tmp_path, index):
    policy = [30, 20]
    found = step.raw_counts(raw_with(tmp_path / "policy.raw", spread(policy)), WINDOWS)
    assert found == policy
    finer = [4 * count for count in policy]
    assert step.short(WINDOWS, found, step.raw_counts(raw_with(tmp_path / "enough.raw", spread(finer)), WINDOWS)) == []
    finer[index] -= 1
    second = step.raw_counts(raw_with(tmp_path / "short.raw", spread(finer)), WINDOWS)
    assert [window.name for window, _, _ in step.short(WINDOWS, found, second)] == [WINDOWS[index].name]


def test_the_count_is_asked_of_the_finer_run_in_either_order():
    # the rule asks the finer run for more points, not the policy run
    assert [window.name for window, _, _ in step.short(WINDOWS, [120, 80], [30, 20])] == ["rise", "reset"]
    assert step.short(WINDOWS, [30, 20], [120, 80]) == []


def test_a_window_without_a_point_of_the_policy_run_fails():
    with pytest.raises(StepError, match="window reset .* holds no time point"):
        step.short(WINDOWS, [30, 0], [120, 40])


def test_counts_of_another_length_fail():
    with pytest.raises(StepError, match="2 windows, 2 and 1 counts"):
        step.short(WINDOWS, [30, 20], [120])


def test_a_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_bytes(b"Title: x\nDate: y\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: two\n")
    with pytest.raises(RawError):
        step.raw_counts(path, WINDOWS)


def test_a_truncated_raw_file_fails(tmp_path):
    path = raw_with(tmp_path / "whole.raw", spread([30, 20]))
    path.write_bytes(path.read_bytes()[:-12])
    with pytest.raises(RawError, match="short file"):
        step.raw_counts(path, WINDOWS)


def test_a_raw_file_whose_time_runs_back_fails(tmp_path):
    path = raw_with(tmp_path / "back.raw", [0.0, 11.0, 10.5, 16.0, 20.0])
    with pytest.raises(StepError, match="back.raw: the run.s time is not an increasing"):
        step.raw_counts(path, WINDOWS)


def test_a_raw_file_with_nan_time_fails(tmp_path):
    path = raw_with(tmp_path / "nan.raw", [0.0, 11.0, float("nan"), 16.0, 20.0])
    with pytest.raises(StepError, match="not an increasing row of finite numbers"):
        step.raw_counts(path, WINDOWS)


# the finer run's lowerings

def finer_runs(tmp_path, counts_by_lowering):
    calls = []

    def run(policy, lowerings):
        calls.append((policy, lowerings))
        return SimpleNamespace(raw=raw_with(tmp_path / f"finer{lowerings}.raw", spread(counts_by_lowering[lowerings])))
    return run, calls


def test_the_tolerances_are_lowered_until_every_window_holds_its_count(tmp_path):
    run, calls = finer_runs(tmp_path, {1: [100, 90], 2: [120, 79], 3: [120, 80]})
    policy = Policy("method=trap reltol=5e-5 chgtol=1e-16", 0.1)
    found = step.finer_run(run, policy, WINDOWS, [30, 20], first=1)
    assert [lowerings for _, lowerings in calls] == [1, 2, 3]
    assert found.lowerings == 3 and found.counts == [120, 80] and found.policy == policy.finer(3)
    assert found.tried == [(1, [100, 90]), (2, [120, 79]), (3, [120, 80])]


def test_the_lowering_stops_at_the_first_run_that_holds(tmp_path):
    run, calls = finer_runs(tmp_path, {0: [120, 80], 1: [400, 400]})
    found = step.finer_run(run, Policy("method=gear", 0.1), WINDOWS, [30, 20])
    assert found.lowerings == 0 and len(calls) == 1


def test_a_finer_run_fails_after_the_lowering_limit_with_the_window_and_its_counts(tmp_path):
    run, calls = finer_runs(tmp_path, {0: [50, 50], 1: [90, 70], 2: [119, 90]})
    with pytest.raises(StepError, match=r"after 2 lowerings: rise \(10.0000 to 14.0000 ns\) 119 points against 30, "
                                        r"short of 120$"):
        step.finer_run(run, Policy("method=trap", 0.1), WINDOWS, [30, 20], limit=2)
    assert [lowerings for _, lowerings in calls] == [0, 1, 2]


def test_the_default_lowering_limit_runs_at_most_its_count(tmp_path):
    run, calls = finer_runs(tmp_path, {k: [10, 10] for k in range(step.LOWERINGS + 1)})
    with pytest.raises(StepError, match=f"after {step.LOWERINGS} lowerings"):
        step.finer_run(run, Policy("method=trap", 0.1), WINDOWS, [30, 20])
    assert len(calls) == step.LOWERINGS + 1


def test_a_first_lowering_past_the_limit_fails():
    with pytest.raises(StepError, match="lowerings from 4 to 3"):
        step.finer_run(None, Policy("method=trap", 0.1), WINDOWS, [30, 20], first=4, limit=3)


# windows

def wave(points, time):
    at, values = zip(*points)
    return np.interp(time, at, values)


TIME = np.linspace(0.0, 30.0, 30001)
CLOCK = wave([(0, 0), (5, 0), (5.1, 1.8), (10, 1.8), (10.1, 0), (15, 0), (15.1, 1.8), (20, 1.8), (20.1, 0),
              (30, 0)], TIME)


def test_the_read_windows_run_from_each_clock_edge_to_the_end_of_its_edge_of_dout():
    # dout drifts past 90 percent, dips back and rises for good, then falls after the rising edge
    dout = wave([(0, 0), (12, 0), (12.5, 1.65), (12.8, 1.55), (13.2, 1.8), (15.5, 1.8), (15.9, 0), (30, 0)], TIME)
    rise, reset = step.read_windows(TIME, CLOCK, dout, 1.8, THRESHOLDS, 6.0, "port 0 ")
    assert rise.name == "port 0 rise" and reset.name == "port 0 reset"
    assert rise.start == pytest.approx(10.05) and rise.end == pytest.approx(12.8 + 0.4 * (1.62 - 1.55) / 0.25, abs=1e-3)
    assert reset.start == pytest.approx(15.05) and reset.end == pytest.approx(15.5 + 0.4 * 0.9, abs=1e-3)


def test_the_rise_window_ends_at_the_later_of_the_slew_level_and_ninety_percent():
    # a shipped header whose upper slew level is 80 percent still counts the points up to Time3's 90
    dout = wave([(0, 0), (12, 0), (13, 1.8), (15.5, 1.8), (15.9, 0), (30, 0)], TIME)
    eighty = dict(THRESHOLDS, slew_upper_threshold_pct_rise=80.0)
    rise, _ = step.read_windows(TIME, CLOCK, dout, 1.8, eighty, 6.0)
    assert rise.end == pytest.approx(12.9, abs=1e-3)


def test_a_read_without_its_reset_fall_places_no_window():
    dout = wave([(0, 0), (12, 0), (13, 1.8), (30, 1.8)], TIME)
    with pytest.raises(StepError, match="read windows of port 1 cannot be placed"):
        step.read_windows(TIME, CLOCK, dout, 1.8, THRESHOLDS, 6.0, "port 1 ")


def test_the_write_windows_are_those_of_time1_and_time2():
    cell = wave([(0, 0), (11, 0), (11.5, 1.8), (21, 1.8), (21.5, 0), (30, 0)], TIME)
    first, second = step.write_windows(TIME, CLOCK, cell, 1.8, 5.0, 15.0)
    assert (first.name, second.name) == ("Time1", "Time2")
    assert first.start == pytest.approx(10.01) and first.end == pytest.approx(11.45, abs=1e-3)
    assert second.start == pytest.approx(20.01) and second.end == pytest.approx(21.45, abs=1e-3)


def test_a_write_that_does_not_flip_places_no_window():
    with pytest.raises(StepError, match="write windows cannot be placed"):
        step.write_windows(TIME, CLOCK, np.zeros_like(TIME), 1.8, 5.0, 15.0)


# moves

@pytest.mark.parametrize("shift, kept", [(0.00019, True), (0.00021, False), (-0.00019, True), (-0.00021, False)])
def test_the_rule_fails_just_past_its_bound_in_both_directions(shift, kept):
    first = {"access": 3.1, "time3": 3.7}
    second = dict(first, time3=3.7 + shift)
    assert step.holds(step.moves(first, second, ("access", "time3"))) is kept
    assert step.holds(step.moves(second, first, ("access", "time3"))) is kept


def test_the_largest_move_decides_in_either_order():
    first = {"time1": 2.4, "time2": 2.2}
    second = {"time1": 2.40005, "time2": 2.20025}
    assert not step.holds(step.moves(first, second, ("time1", "time2")))
    assert not step.holds(step.moves(second, first, ("time2", "time1")))


@pytest.mark.parametrize("garbled", [None, "fast", float("nan"), float("inf")])
def test_a_garbled_figure_fails(garbled):
    with pytest.raises(StepError, match="access"):
        step.moves({"access": 3.1}, {"access": garbled}, ("access",))


def test_a_missing_figure_fails():
    with pytest.raises(StepError, match="time3"):
        step.moves({"access": 3.1}, {"access": 3.1}, ("access", "time3"))


def test_no_move_is_no_verdict():
    with pytest.raises(StepError, match="no move"):
        step.holds({})

import importlib.util
from pathlib import Path

import pytest

from ixcor.step import StepError

SCRIPT = Path(__file__).parent / "cases" / "step_policy.py"
spec = importlib.util.spec_from_file_location("step_policy", SCRIPT)
step_policy = importlib.util.module_from_spec(spec)
spec.loader.exec_module(step_policy)

WRITE = next(deck for deck in step_policy.DECKS if deck.family == "write")
POLICY = step_policy.POLICY["write"]
FINER = POLICY.finer(1)


def _records(first, second, verdicts=(True, True), wrong=None):
    policy, finer = step_policy.key(WRITE, POLICY), step_policy.key(WRITE, FINER)
    return {
        policy: dict(figures=dict(time1=first[0], time2=first[1]), verdicts={"function": verdicts[0]},
                     wrong=None, core_seconds=100.0, counts=[10, 10]),
        finer: dict(figures=dict(time1=second[0], time2=second[1]), verdicts={"function": verdicts[1]},
                    wrong=wrong, core_seconds=400.0),
        "finer of " + policy: dict(lowerings=1, run=finer, counts=[40, 40], tried=[finer]),
    }


# the rule at its 0.2 ps bound, in both directions

def test_a_move_at_the_bound_holds_and_just_past_it_fails():
    judged = step_policy.judge(_records((2.0, 2.0), (2.0002, 2.0)), WRITE, POLICY)
    assert judged["holds"] and judged["largest"] == pytest.approx(0.2)
    judged = step_policy.judge(_records((2.0, 2.0), (2.0, 2.0 - 0.000201)), WRITE, POLICY)
    assert not judged["holds"] and judged["reason"] == "a figure moves by 0.201 ps"


def test_the_largest_move_is_found_in_either_figure():
    first = step_policy.judge(_records((2.0, 2.0), (2.0003, 2.0001)), WRITE, POLICY)
    second = step_policy.judge(_records((2.0, 2.0), (2.0001, 1.9997)), WRITE, POLICY)
    assert first["largest"] == pytest.approx(0.3) and second["largest"] == pytest.approx(0.3)
    assert first["moves"]["time1"] == pytest.approx(0.3) and second["moves"]["time2"] == pytest.approx(-0.3)


def test_a_changed_verdict_or_wrong_data_fails():
    judged = step_policy.judge(_records((2.0, 2.0), (2.0, 2.0), verdicts=(True, False)), WRITE, POLICY)
    assert not judged["holds"] and judged["reason"] == "a verdict changes"
    judged = step_policy.judge(_records((2.0, 2.0), (2.0, 2.0), wrong="the cell kept 0"), WRITE, POLICY)
    assert not judged["holds"] and "wrong data: the cell kept 0" in judged["reason"]


def test_a_finer_run_that_did_not_reach_its_count_fails_with_its_reason():
    records = _records((2.0, 2.0), (2.0, 2.0))
    records["finer of " + step_policy.key(WRITE, POLICY)] = dict(error="Time1 39 points against 10", tried=[])
    judged = step_policy.judge(records, WRITE, POLICY)
    assert not judged["holds"] and judged["reason"] == "Time1 39 points against 10"


def test_a_figure_missing_from_a_run_fails():
    records = _records((2.0, 2.0), (2.0, 2.0))
    del records[step_policy.key(WRITE, FINER)]["figures"]["time2"]
    with pytest.raises(StepError, match="time2"):
        step_policy.judge(records, WRITE, POLICY)


def test_only_policies_run_on_every_deck_of_a_family_are_tried():
    records = _records((2.0, 2.0), (2.0, 2.0))
    assert step_policy.tried(records, "write") == [POLICY]
    assert step_policy.tried(records, "read") == []
    read = [deck for deck in step_policy.DECKS if deck.family == "read"]
    records["finer of " + step_policy.key(read[0], step_policy.POLICY["read"])] = dict(error="x", tried=[])
    assert step_policy.tried(records, "read") == []


def test_the_bench_needs_its_netlist_and_header(tmp_path):
    study = step_policy.Study.__new__(step_policy.Study)
    study.netlist, study.header_file = tmp_path / "macro.sp", None
    with pytest.raises(StepError, match="netlist"):
        study.bench_files()
    (tmp_path / "macro.sp").write_text("* macro\n")
    with pytest.raises(StepError, match="header"):
        study.bench_files()

import json
from types import SimpleNamespace

import pytest

from ixcor import bench
from ixcor.characterise import CharacterisationError, CornerResult

SLEWS = [0.005, 0.04]
LOADS = [0.00689]


def saved(tmp_path, name, core_seconds, errors=()):
    result = CornerResult(name, 1.8, 25.0, f"{name}-run", SLEWS, LOADS, ["p0_r127_c63"], errors=list(errors))
    for slew, seconds in zip(SLEWS, core_seconds):
        result.reads.append(dict(bit="p0_r127_c63", slew=slew, load=LOADS[0], core_seconds=seconds, points=100))
    result.deck_devices = {"p0_r127_c63": {"full": 674, "stubs": 58}}
    result.read_core_seconds = sum(core_seconds) + 90.0 * len(errors)
    result.core_seconds = result.read_core_seconds + 10.0
    result.peak_mb = 448.0
    path = tmp_path / f"{name}.json"
    result.save(path)
    return path


@pytest.mark.parametrize("seconds", [[70.0, 92.0], [92.0, 70.0]])
def test_mean_and_largest_read_in_either_order(tmp_path, seconds):
    row = bench.summary(CornerResult.load(saved(tmp_path, "TT_1p8V_25C", seconds)))
    assert row["mean_read_core_seconds"] == pytest.approx(81.0)
    assert row["largest_read_core_seconds"] == pytest.approx(92.0)
    assert row["total_core_seconds"] == pytest.approx(172.0)


def test_void_corner_prints_that_no_read_passed(tmp_path, capsys):
    void = saved(tmp_path, "TT_1p2V_n40C", [], errors=["a", "b"])
    written = saved(tmp_path, "TT_1p8V_100C", [60.0, 80.0])
    assert bench.main(SimpleNamespace(results=[void, written])) == 0
    text = capsys.readouterr().out
    assert "| TT_1p2V_n40C | TT_1p2V_n40C-run | p0_r127_c63 674 + 58 | 2 | 2 | 90, none passed | 190 | 448 |" in text
    assert "| TT_1p8V_100C | TT_1p8V_100C-run | p0_r127_c63 674 + 58 | 2 | 0 | 70, 80 | 150 | 448 |" in text
    assert "all corners: 340 core-seconds, 2.8 minutes on 2 cores" in text


def test_garbled_results_fail(tmp_path):
    path = tmp_path / "results.json"
    path.write_text("{")
    with pytest.raises(CharacterisationError, match="cannot read corner results"):
        bench.main(SimpleNamespace(results=[path]))


def test_clock_costs_are_printed_and_added(tmp_path, capsys):
    scan = tmp_path / "clock.json"
    scan.write_text(json.dumps({"corner": "TT_1p8V_100C", "run": "TT_1p8V_100C-20261221", "runs": 30,
                                "core_seconds": 2000.0, "scan_runs": 20, "scan_core_seconds": 1500.0}))
    check = tmp_path / "clock_check.json"
    check.write_text(json.dumps({"corner": "TT_1p8V_100C", "run": "TT_1p8V_100C-clock-20261221", "runs": 9,
                                 "core_seconds": 700.0, "problems": []}))
    results = tmp_path / "results.json"
    CornerResult("TT_1p8V_100C", 1.8, 100.0, "r", [0.005], [0.0017], ["p0_r127_c63"],
                 reads=[{"core_seconds": 90.0, "points": 10}], core_seconds=100.0).save(results)
    assert bench.main(SimpleNamespace(results=[results], clocks=[scan, check])) == 0
    text = capsys.readouterr().out
    assert "| TT_1p8V_100C | TT_1p8V_100C-20261221 | clock measurement | 30 | 2000 | 20 runs, 1500 core-s |" in text
    assert "| TT_1p8V_100C | TT_1p8V_100C-clock-20261221 | check of the committed clock | 9 | 700 |  |" in text
    assert "all corners: 2800 core-seconds" in text


def test_garbled_clock_figures_fail(tmp_path):
    results = tmp_path / "results.json"
    CornerResult("TT_1p8V_100C", 1.8, 100.0, "r", [0.005], [0.0017], ["p0_r127_c63"],
                 reads=[{"core_seconds": 90.0, "points": 10}], core_seconds=100.0).save(results)
    garbled = tmp_path / "clock.json"
    garbled.write_text('{"corner": "TT_1p8V_100C", "runs": 3')
    with pytest.raises(CharacterisationError):
        bench.main(SimpleNamespace(results=[results], clocks=[garbled]))


def test_clock_figures_without_their_run_fail(tmp_path):
    results = tmp_path / "results.json"
    CornerResult("TT_1p8V_100C", 1.8, 100.0, "r", [0.005], [0.0017], ["p0_r127_c63"],
                 reads=[{"core_seconds": 90.0, "points": 10}], core_seconds=100.0).save(results)
    unnamed = tmp_path / "clock_check.json"
    unnamed.write_text(json.dumps({"corner": "TT_1p8V_100C", "runs": 9, "core_seconds": 700.0, "problems": []}))
    with pytest.raises(CharacterisationError, match="clock_check.json: cannot read clock figures"):
        bench.main(SimpleNamespace(results=[results], clocks=[unnamed]))


def test_a_clock_measurement_takes_its_run_from_the_corner_beside_it(tmp_path, capsys):
    results = tmp_path / "results.json"
    CornerResult("TT_1p8V_25C", 1.8, 25.0, "TT_1p8V_25C-20261221", [0.005], [0.0017], ["p0_r127_c63"],
                 reads=[{"core_seconds": 90.0, "points": 10}], core_seconds=100.0).save(results)
    scan = tmp_path / "clock.json"
    scan.write_text(json.dumps({"corner": "TT_1p8V_25C", "runs": 30, "core_seconds": 2000.0, "scan_runs": 20,
                                "scan_core_seconds": 1500.0}))
    assert bench.main(SimpleNamespace(results=[results], clocks=[scan])) == 0
    assert "| TT_1p8V_25C | TT_1p8V_25C-20261221 | clock measurement |" in capsys.readouterr().out
    results.unlink()
    with pytest.raises(CharacterisationError, match="results.json"):
        bench.main(SimpleNamespace(results=[], clocks=[scan]))


STEPS = {"corner": "TT_1p8V_100C", "run": "TT_1p8V_100C-step-20261221", "decks": [
    {"deck": "read p0", "before": {"settings": "trap, 5 ps", "core_seconds": 121.6, "points": 8139},
     "policy": {"settings": "trap, 100 ps", "core_seconds": 77.3, "points": 3857},
     "finer": {"core_seconds": 475.5}}]}


def test_step_costs_are_printed_before_and_after_the_policy(tmp_path, capsys):
    results = saved(tmp_path, "TT_1p8V_100C", [60.0, 80.0])
    steps = tmp_path / "steps.json"
    steps.write_text(json.dumps(STEPS))
    assert bench.main(SimpleNamespace(results=[results], steps=[steps])) == 0
    text = capsys.readouterr().out
    assert ("| read p0 | TT_1p8V_100C-step-20261221 | trap, 5 ps | 122 | 8139 | trap, 100 ps | 77 | 3857 | 476 |"
            in text)
    assert text.index("all corners") < text.index("| read p0 |")
    assert "Each deck at TT_1p8V_100C with its fixed step limit before the step policy" in text


@pytest.mark.parametrize("text", ["{", json.dumps({"corner": "c", "run": "r"}), json.dumps({"run": "r", "decks": []}),
                                  json.dumps({"corner": "c", "run": "r", "decks": []}),
                                  json.dumps({"corner": "c", "run": "r", "decks": [{"deck": "read p0", "before": {}}]})])
def test_garbled_step_costs_fail(tmp_path, text):
    results = saved(tmp_path, "TT_1p8V_100C", [60.0, 80.0])
    steps = tmp_path / "steps.json"
    steps.write_text(text)
    with pytest.raises(CharacterisationError, match="steps.json"):
        bench.main(SimpleNamespace(results=[results], steps=[steps]))
